# Design notes

Failures met while designing the readout, each with its cause and the fix that went in. Figures name
the bench and corner that showed them; all are from schematic simulation.

## Sequencer

**Selects stayed unknown in d_cosim.** The sequencer's reset was low from time zero, so its flops never
saw a falling reset edge and stayed X. Verilog takes an asynchronous reset only on its edge, while the
gate-level flop is level sensitive. The convert bench now drives the sequencer's reset high for 0.5 µs
before pulling it low, while the analog supplies are still below 0.2 V.

## Integrator and loop bench

**Loop gain came out conjugated.** The current-injection ratio of the double-injection method had its
sign flipped. It was found by checking the method on a small loop with a known loop gain, where it now
matches to 5e-6.

**ngspice meas lines became figures.** A `meas` prints its own `name = value` line, which the sign-off
reads as a figure, and a failed `meas` voids the run. The loop bench finds the crossover with its own
interpolation, and keeps a sentinel check on every value.

**gm short at ff_hot.** An 800 µm input pair gave 0.393 mS at ff_hot. It was widened to 1200 µm
(L = 0.5 µm), which gives 0.402 mS.

**Folding nodes too high.** The first NMOS cascode bias put the folding nodes at 0.43 V, which cost
low-side swing. Its triode device was resized (W = 2 µm, L = 4 µm), which brings them to 0.29 V.

**CL larger than planned.** A weak-inversion pair that still has 0.38 mS at ff_hot has 0.56 mS at
ss_cold, so the crossover stays under 1 MHz at a feedback factor of 0.8 only with CL = 64 pF, not
30 pF. With 32 pF the margin is still about 90°, but the crossover with the plate on inp rises to 1.6
to 1.8 MHz. We kept 64 pF, which costs 0.043 mm² of MIM.

## Sampler, switch driver and level shifters

**level_up came up high.** With a weak 0.3/5 µm keeper the latch powered up with node a at about
1.27 V and b high, so out sat near 3 V with dvdd absent and the output inverter drew crowbar current.
A 1/0.45 µm keeper and a 54 fF MIM from node a to avdd now set the reset state. out stays under 16 mV
for avdd ramps from 10 ns to 200 µs.

**Sampler bench had no operating point at ss_cold.** With avdd at its full value from time zero the
transient operating point failed, and a DC sweep before the transient left NaN. avdd now ramps up in
the first slot, which is a reset slot, and the Ron sweep runs after the transient on copies of the
gate with their own supply.

## Bias and comparator

**ib_ota came out 18% high.** Its mirror used 4 µm fingers against the 1 µm fingers of the iref diode,
and the narrow-width effect made them unequal. The copy is now 80 fingers of 1 µm.

**Hysteresis of 90 to 115 mV.** The input pair was in moderate inversion and the loads in strong
inversion. The pair is now 80/2 µm (weak inversion), the loads are 8 µm long and the cross-coupled to
diode ratio is 2, which gives 49 to 55 mV over the three corners (comparator bench).

**Pump references took 180 to 270 µs to settle.** About 3000 µm² of gate on vbp_pump was charged by
50 nA. Source followers now drive vbp_pump and vbn_pump, with 3 pF MOS capacitors at their inputs. A
1 pF capacitor made the follower loop oscillate, because the transit frequency of the 140 to 250 µm
devices lies inside it. Halving the reference devices for speed gave 7% source to sink mismatch, so
they keep the pump's own geometry.

**Transients stalled at node iref.** At ss_cold the block benches stopped with "timestep too small" at
node iref when the comparator flipped. The root cause was not found. chgtol=1e-16 in the sign-off
options avoids it.

## Whole oscillator

**Reset released before the loop was ready.** With iref 200 µs late, bias_ok rose 1.4 µs after iref,
while vint still sat at 0.29 V from the unbiased OTA. The reset opened, the comparator saw vint far
below vcm, and osc_hv rose at once. That false edge started a segment, and vint railed at 3.3 V for
500 µs before the oscillation settled. With a 100 µs delay the first edge was a true crossing, but the
first period was still 24 µs long because the pump sink had not settled. bias_ok now charges 6.9 pF
with a 50 nA copy of iref, so it rises about 200 µs after iref. The first period is then within
0.01% of the next (tt, a 2.5 ms copy of the convert deck with more probes).

**The sequencer counted every falling edge twice.** An adc_bridge with in_low below in_high passes X
between 0 and 1, and Verilog takes both 1 to X and X to 0 as falling edges, so segments were two
periods long. The bridge now has equal thresholds.

**Timestep too small at osc edges.** The whole circuit converges only with reltol=1e-4 and
chgtol=1e-16. ngspice cuts trtol to 1 when XSPICE devices are present, which doubled the time steps.
xtrtol=3 restores half of that, while 5 and 7 stop with "timestep too small" at the first osc edge.

**Convert bench CPU time.** A period costs about 3,400 time points (11,000 iterations), most of them
in the 200 ns after each osc edge and in the comparator decision. The whole convert run (11 ms) takes
about 20 minutes of CPU against the 4 minutes planned. This is not solved yet.

**Start-up bench stops.** With every supply and iref ramped together, the transient stops with
"timestep too small" at node iref about 68 µs after power-up, when the pump references close their
follower loops. Neither gear order, rshunt, gmin nor looser tolerances helped. MIM capacitors in place
of the MOS capacitors at d_p and d_n moved the stop later but did not remove it, so they were not
kept. The same stop ends the convert runs at ff_hot and of mismatch sample 2. This is not solved yet.

## Open

**dvdd lost after a logic input was high.** level_up holds its output high when dvdd drops after its
input was high, until dvdd returns with the input low. It powers up low as required, but "rst_n is
taken as low while dvdd is absent" holds only at power-up. A pull-up of a few nA on node a, or a
power-on reset from the bias block, would cover the loss of dvdd.
