# Design notes

Failures met while designing the readout, each with its cause and the fix that went in. Figures name
the bench and corner that showed them; all are from schematic simulation.

## Sequencer

**Selects stayed unknown in d_cosim.** The sequencer's reset was low from time zero, so its flops never
saw a falling reset edge and stayed X. Verilog takes an asynchronous reset only on its edge, while the
gate-level flop is level sensitive. The convert bench now drives the sequencer's reset high for 0.5 µs
before pulling it low, while the analog supplies are still below 0.2 V.

**An osc already high at reset release would have counted as a rise.** The period counter's
synchroniser was first reset low, so an osc that was high at release looked like a rise, while the
segment sequencer waits for a real one, and the two would have disagreed about the segments. The
synchroniser stages now reset high. A copy of the counter with the stages reset low fails 9 checks in
the testbench's "osc high at release" run.

**The timing script missed endpoints.** Asking for the worst paths to the clock clk left out the output
ports, so the worst setup slack read 79.6 ns instead of 59.6 ns (the reset_n to rst_n path).
flow/sta.tcl now takes each endpoint's worst path and groups it by its capturing clock.

**The first testbench had model errors and was slow.** It checked outputs before the first reset, put
a reset edge on a clock edge, and did not wrap the segment index after six segments, so its expected
counts were wrong for K > 1. Checks now start at the first reset, every stimulus edge sits 0.25 ns off
the clock grid, and the index wraps. It also took 78 s of CPU, because it formatted a message on every
check and compared outputs on every clock. Messages are now built only on a failure and outputs are
judged when they change and at the expected valid edge, which brings it to about 13 s. Icarus 13 has
no queues of unpacked structs, so the testbench keeps parallel queues.

**The counter kept its own copy of the segments.** The period counter first counted segments itself
from the synchronised osc rises. A first rise that came while the counter was still inside its reset
synchroniser, about 120 ns after release, was seen by the segment sequencer but not by the counter,
and the two stayed a period apart until the next reset. With P = 2 and K = 1 a 25 mV input then read
50 mV (Icarus probe). The counter now takes each period's phase from sel_ref and sel_x and each
cycle's start from a cycle_start output of the segment sequencer, all synchronised into clk. They
change only on falling osc edges, tens of microseconds before the next rise. A rise that the counter
misses now only delays its first valid by one cycle. The testbench has nine cases with the first rise
20 to 300 ns after release.

**P and K were taken at two moments.** The segment sequencer took P at the first osc rise, the counter
two or three clocks later, so a P written right after that rise split the two. Both now hold P and K
in latches that follow the inputs while reset_n is low and close at its release.

**The P and K latches were not timed.** With reset_n only a data input, the flow reported the 13 latch
enables as unclocked register pins and their D inputs as unconstrained endpoints, so nothing checked
that P and K are steady when the latches close. reset_n is now a clock in flow/constraint.sdc,
asynchronous to clk and osc, and the input delays of P and K ask for them to be steady from 80 ns
before the release to 20 ns after it. The flow prints both counts, and the routed sequencer has 0 of
each at the slow and fast corners (flow bench). Note that the clock tree builder skips reset_n,
because the rst_n output buffer already sits on it, so the latch enables are buffered by the
resizer instead. The testbench now moves P and K between the release and the first osc rise, which
after a wake comes about 145 µs late. A segment sequencer that takes P at its first osc rise fails
those cases (Icarus probe), and so does a counter that takes K on clk until it starts.

**A counter on one clock edge wasted half the quantisation.** The period counter counted only rising
clock edges, a 100 ns step. It now adds two for every rising edge and splits the edge at which a rise
is detected between the two periods that meet there, using a falling-edge copy of the osc
synchroniser to tell whether osc rose before or after the falling clock edge. The testbench counts
both kinds of edge in its model and runs at 45, 50 and 55 ns of high time. A counter that drops the
half step (after_fall held low) fails 84 of 5771 checks at 50/50, with counts one or two steps off
(Icarus probe).

**The bench printed its figures more than once.** With the log of each duty cycle copied to stderr,
the sign-off read checks as 5771 to 17313. benches/sequencer.sh now copies the logs without their
figure lines and prints the sums once.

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

**The pump copied its reference's noise.** The followers drove the pump gates directly, so the noise of
the reference chain (the 50 nA units in weak inversion, the reference device and its feed) reached Ich
1:1, and the charge current's white noise was about κ = 1.7 times its shot noise. The pump gates now
see the follower outputs through a weak-inversion device of about 1 GΩ with 10 pF, a corner near
10 Hz, and a switch bypasses that filter while bias_ok is low so that start-up stays fast. That left
κ = 0.28 at tt, of which the pump device itself gave 0.25 at gm/Id 6.8. The pump devices now run at
gm/Id near 4.5 (4.8/210 µm and 2.6/385 µm, the same gate area), and their cascode biases were raised to
keep 0.25 V above saturation. κ reads 0.21 to 0.25 (charge_pump bench, three corners).

**The sink reference was still slewing at release.** At 3.0 V with bcs capacitors bias_ok rose 122 µs
after iref, while d_n was still being pulled up from 0 V by its 50 nA unit. The filter then held the
sink gate 1.4 mV low, 0.65% of Ich, and let it go only with its 12 ms time constant. The 3 pF at d_p
and at d_n is now split between avdd and avss, so avdd's ramp leaves both nodes near avdd/2, within
0.2 V of their level. The references settle within 1 mV in 40 to 80 µs, and the held error at release
is under 0.01 mV at the three corners and at 3.0 V with bcs capacitors (scratch transients, all
supplies together). The bias bench now measures it as pump_gate_capture.

**A 10 GΩ filter left no operating point.** With the filter device at 1/20000 of its bias diode every
operating point failed gmin and source stepping and fell back to a transient op, which left bias_ok
low. At 1/2000 (PMOS) and 1/6000 (NMOS), about 1 GΩ, the operating point converges at every corner.

**.noise stopped with "too many iterations".** The noise input source had no AC value. With `ac 1` on
iref the analysis runs. Closed hv switches were checked first: a 0.5/0.5 µm switch gives 1.73 pA/√Hz
against the 1.72 pA/√Hz of 4kT/Ron.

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
0.01% of the next (tt, a 2.5 ms copy of the convert deck with more probes). With the filtered pump gates the
references settle within 1 mV by about 125 µs at every corner, so xc_dly is now 4.9 pF and bias_ok
rises about 140 µs after iref. Start-up reads 2.36 to 2.42 periods at the three corners and the
shifter crossing (startup bench).

**The sequencer counted every falling edge twice.** An adc_bridge with in_low below in_high passes X
between 0 and 1, and Verilog takes both 1 to X and X to 0 as falling edges, so segments were two
periods long. The bridge now has equal thresholds.

**Timestep too small at osc edges.** The whole circuit converges only with reltol=1e-4 and
chgtol=1e-16. ngspice cuts trtol to 1 when XSPICE devices are present, which doubled the time steps.
xtrtol=3 restores half of that, while 5 and 7 stop with "timestep too small" at the first osc edge.

**Start-up and convert runs stopped with "timestep too small".** The stop came while the pump gates were
still slewing. Between the 1000 µm² reference device and its cascode the node floated while the device
was off, because the cascode had cut off. When the channel formed, its quasi-static drain charge of
about 0.5 pC came out of that node, which went to −1.7 V, and the solver failed. The node between each
pump device and its cascode did the same. The reference devices lost their cascodes (at L = 210 and
385 µm the drain voltage moves the current by well under 0.1%), the pump's two nodes carry about 1 pF
each, and the sink reference is fed from the utility mirror, so that it conducts as soon as iref
arrives. The runs then stopped later, at a comparator decision taken in a single 1 µs step, and with a
0.5 µs or 0.2 µs maximum step they finish. We did not find the device whose evaluation fails in that
step. The long transients (convert and startup) now take a 0.2 µs maximum step, under the comparator's
0.6 µs decision, and the block benches already used 200 ns or less.

**Convert bench CPU time.** The time points were traced to the nodes that set the step. An offset
period costs about 1000 points, mostly in the comparator decision and the chain from o2 through the
NOR to osc_hv and osc. A period that moves the plate cost 3000, because each break-before-make line had
four long-L inverters with slow edges, about 1800 points a period. Each line is now one long inverter
ramping a MIM capacitor and one short inverter (2300 points), and the decode lost its buffers (about
10% more). The extracted core had one transistor per finger, 225 in all, which made every iteration
1.75 times slower than the schematic. layout/merge_fingers.py merges the parallel fingers, and the
readout's benches simulate that netlist. With segments of two periods and a stop at the 37th osc rise
the run simulates about 5 ms instead of 11 ms. One run at tt now takes 402 s of CPU alone (ngspice's
`rusage time`, 325,000 iterations), against a budget of 360 s. The three changes above were the
attempts, and the budget is still missed by about 10%. What remains is about 1000 points for each
period in the comparator decision and the osc chain, and 1300 more in the switch driver when the
plate moves, at about 1.2 ms an iteration for 260 transistors.

## Level shifters, continued

**level_up held its output high when dvdd was lost.** It powered up low, but once its input had been
high, losing dvdd left the latch high, so rst_n did not read as low. A PMOS gated from dvdd alone never
turns off, because avdd − dvdd is at least 1.7 V, and a long enough one for a few nA needed about a
millimetre of gate. Two long diode-connected PMOS now sit above the dvdd-gated PMOS, and the node they
charge drives an NMOS that pulls b low. While dvdd is up the stack sits below threshold (3 nA at ff,
85 C). When dvdd is lost, every output is low within 0.25 µs after a fast drop and within 9.6 µs after a
10 µs ramp (shifters bench, every corner).

## Power-down

**References parked at the rails overshot at wake.** The first power-down parked d_p at avss and d_n
at avdd, where each follower loop starts with its reference device fully on. The loops did start
fast, but each follower can pull its output only one way with more than its 0.5 µA bias, and at wake
that output also charges the 10 pF of the pump gate through the bypass. At tt d_n fell from avdd past
its 1.79 V level to 0.14 V within 30 µs while vbn_ref was still slewing down, and then waited for its
50 nA unit. The bias bench's wake case held the sink gate 95 mV low at release (pump_gate_capture at
tt).

**A kick from those rails still overshot.** Moving the rail-side plates of the split capacitors at
wake, so that d_p and d_n step to about avdd/2 as at power-up, met pump_gate_capture, but the
followers were reconnected a few hundred nanoseconds before the kick with their gates still at the
rails that turn them on. vbn_ref went to 1.43 V, d_n dipped to 1.21 V, and the references took about
130 µs to come within 1 mV (a scratch copy of the bias bench's wake case at tt). The model's ramp deck, which releases the integrator 20 µs after iref,
then missed its upper threshold at tt. d_p now parks at avdd and d_n at avss, where the followers
are off and need no drain switches, and the kick moves each one toward avdd/2 in the direction that
its follower drives hard. The references are within 1 mV about 50 µs after the wake in the same scratch run, and
pump_gate_capture reads 0.22 mV at tt, 0.14 mV at ss_cold and 0.32 mV at ff_hot, worst of the
late-iref and wake cases (bias bench), as before power-down was added.

**A bias without iref now parks itself.** The bias block takes its park signal from its own iref
detector (ok_n) instead of a new pin, so every bench that instantiates it keeps its ports. A late
iref at power-up therefore starts from the same parked state as a wake.

**dvdd late now costs the whole bias_ok delay.** The run shifter holds the readout in power-down until
dvdd is up, so the bias starts only then. The dvdd_late case of the startup bench went from 1.02 to
2.37 periods at tt, in line with the other power-up cases.

**A dead dvdd left osc at 0.1 V.** With dvdd gone, the level_down's output floats a little above
ground (0.107 V at ss_cold), which nearly tripped the bench's osc check at 10% of dvdd. The power-down
bench now checks osc_hv for both copies and osc only where dvdd is still up.

**ngspice read `$x.bias_ok` as the variable x.bias_ok.** A node name built from a loop variable and
a suffix lost the variable, so each node name now comes whole from its own list.

## Model

**The model's period was 5.6% short.** The model's pump and comparator decks fed iref through 100 MΩ
to avdd, while the whole-circuit runs have it to ground, and Ich differed by about 3%. Both decks now
feed iref as the transistor run does, which left the model 2.5 to 2.9% short at the three corners.
Two more attempts did not close that gap: measuring the comparator's thresholds on a ramp at the
integrator's own rate instead of 10 mV/µs, and measuring the charge that each osc_hv edge dumps into vg
with the pump's steering switches instead of taking the drawn Coff.

**The missing 1.4 µs a half was the virtual ground's own swing.** A probe of the transistor run first
read vint 12.4 mV inside the comparator's thresholds, which pointed at the comparator. That reading was
taken halfway through the osc_hv edge, when vint already jumps with the dump. Read at the comparator's
output edge, vint is within 0.3 mV of the comparator deck's thresholds, but vg sits about +1.3 mV from
vcm at one crossing and −1.2 mV at the other, because the OTA needs that input to slew the 64 pF load.
Every capacitance on vg (about 27 pF) takes C_vg·2.5 mV, about 65 fC, from the pump each half. A new
deck (model/decks/ramp.sp) runs the real pump, integrator and sampler and reads vg at each crossing,
and the model adds Q = C_vg·(e_bottom − e_top) to every half. The ratio cancels it. The model now
agrees with the transistors to 0.10 to 0.15% (model bench, three corners).

**Noise of 5.49 µV at ff_hot with two-period segments.** The plan budgeted the count's quantisation at
0.75 µV a phase, which holds for long segments only. Every boundary between two phases rounds into
both, reference to signal boundaries weigh twice at full scale, and a 100 ms measurement of
two-period segments has some 200 boundaries, so quantisation alone was 4.45 µV at ff_hot. Longer
segments chop the pump's flicker less, so the model now sweeps P over its legal range and takes the
lowest total. It chooses P = 10 and K = 10 (4.23 µV at ff_hot).

**K differed between corners.** Each corner first sized K from its own estimate of the slowest
period, and the estimates spread 1.5%, enough to move K by one. Every corner now sizes K for a fixed
165 µs mean period at full scale, and fails if its own estimate of the slowest case (every MIM at wcs,
avdd 3.6 V, Ich 5% low) is longer. It gives 159 to 162 µs.

**The ramp deck had no operating point at ss_cold.** Gmin and source stepping failed with the
supplies at their full value from time zero. The supplies, iref and vcm now rise from zero, as in the
transistor run. The switch driver's bias_ok input is tied high in that deck, because bias_ok rises only
after about 160 µs at ss_cold and held the integrator in reset through the first ramp.

**A NumPy matrix product started BLAS threads.** The sweep over P used a matrix product, which pulled
in OpenBLAS threads against the one-thread rule and took 24 s. The phasor table is now built by a
running product along the frequency grid, with the same totals to 1e-13 in 6.6 s.

**ngspice traps in the model's decks.** A `let` made in one analysis's plot is gone after the next
analysis, so each deck prints its result right after computing it. A `save` list stops `.noise` with
"no data saved", so the decks add `save all` first. The loop deck's slew transient stopped at node
iref at ss_cold, so the slew rate is estimated as half the OTA's supply current over the vint load;
the settling term it feeds is negligible by many orders of magnitude either way.

**The plate's time constant was 20% short in the model.** The model took τs = (Rsource + Ron)(Cs + Cp),
2.03 µs at tt, where the convert bench fits 2.55 µs on the plate. The plate settles against vg, and vg
is not held still while it does: the OTA needs an input to follow the plate's current, so vg carries a
share g of the plate's distance and τs = R·(Cs + Cp + g·Cs). The readout deck now writes the plate, vg
and vint, and the model fits τs on its signal halves. The same halves through the convert bench's own
fit give the same value to 1e-5 (`tau_fit_ratio`), and both match the convert bench's 2.55, 2.72 and
2.39 µs. The crossing also misses g·C_vg·u on top of Cs·u, since vg is still off by g·u.

| Corner | τs fitted (µs) | over RC | g | kick at a rising and falling edge (mV) | from capacitances (mV) | kick left at the edge (mV) | wrong-way step of vint (mV) |
|---|---|---|---|---|---|---|---|
| tt | 2.546 | 1.256 | 0.26 | +258, −288 | 289 | 28.4 | 24.0 |
| ss_cold | 2.717 | 1.218 | 0.22 | +237, −263 | 263 | 25.1 | 21.8 |
| ff_hot | 2.386 | 1.307 | 0.31 | +279, −311 | 315 | 30.9 | 26.0 |

**The plate's kick mostly comes back.** At each osc edge Coff·avdd lands on vg while the plate floats
in the break-before-make gap, and the plate jumps with vg by the amounts above. Once the switch closes,
the OTA pulls vg back within about a microsecond, and the plate follows it back through Cs, because
100 kΩ cannot hold it. Only what the source draws during vg's excursion stays, so the tail toward the
input starts from the step plus 28 mV at tt and not from the 258 mV kick. The settling term now starts
there, in the signal phase with the fitted τs. On the 1 kΩ paths the step is gone within the switching
and the fit (0.62 to 0.70 µs) sees vg's recovery, which leaves nothing at the crossing. At 12.4 τs the
residual at full scale is about 0.3 µV and the nonlinearity stays under 0.4 ppm, not the 10 ppm that a
start at the whole kick gives.

**Both clock edges.** With the counter on both edges the count step is 50 ns, and the model takes the
45/55 duty cycle (3% more quantisation variance than 50/50). Shorter steps move the best segment length
from P = 10 to P = 5 (K = 20). Model bench, schematic with the drawn OTA and comparator, commit of this
change against 40c157b:

| Corner | before: total (quantisation, flicker) µV | after: total (quantisation, flicker) µV |
|---|---|---|
| tt | 3.73 (1.82, 1.51) | 3.27 (1.31, 0.95) |
| ss_cold | 3.31 (1.65, 1.41) | 2.86 (1.18, 0.85) |
| ff_hot | 4.23 (2.03, 1.60) | 3.76 (1.46, 1.07) |

Periods agree with the transistors to 0.10 to 0.15% as before.

**The nonlinearity row was not measured.** With the plate settling for 19 to 21 τs the model's
nonlinearity is 1e-4 to 7e-4 ppm, which signoff takes for a figure in the wrong unit. The model bench
now declares `nonlinearity_ppm` as printed.

### Second charge budget

`make scan` (`python3 -m model.scan` on the three corners' model.json and today's start-up runs) scales
the signed-off parameters lever by lever: Coff, Cint (with the OTA's vint noise times (β0/β)² and its
response time times β0/β), the hysteresis, Cs with Ich and the pump's widths, and the pump devices' W·L.
Each point must hold at every corner:

| Bound | How it is checked |
|---|---|
| sampler settling | shortest high half ≥ 12 τs with 3% margin, at ss_cold and at ff, 3.0 V, 85 C, bcs (ff_hot's parameters at 3.0 V), τs following Cs + Cp |
| swing | h + (Coff·3.6 V + Cs·50 mV)/Cint + the wrong-way step at 3.6 V ≤ 0.75 V at ss_cold |
| hysteresis | 2h ≥ 1.25 times the wrong-way step, and the model's h ≥ 30 mV, at every corner |
| start-up | 1 + t_ready/Toff ≤ 2.5 at every corner and the crossing |
| measurement | K from the slowest case (every MIM at wcs, 3.6 V, Ich 5% low), K ≤ 255, P 1 to 16 |
| κ | ≤ 0.3; the OTA's tail and gm stay as they are |

Today's t_ready comes from the startup bench, the worst of its cases and supply pairings: 2.38 periods
at tt (146 µs), 2.41 at ss_cold (150 µs), 2.35 at ff_hot (140 µs) and 2.30 at the crossing (118 µs).
With the references as today, Toff cannot fall below about 100 µs and the best point reaches 3.37 µV at
ff_hot. The budget therefore needs references that have the loop running within 100 µs of iref at
every corner and the crossing. With that the chosen point is:

| Size | Today | Chosen |
|---|---|---|
| Coff | 0.60 pF | 0.51 pF (× 0.85) |
| Cint | 6.00 pF | 4.50 pF (× 0.75) |
| Cs | 20.0 pF | 22.0 pF (× 1.1) |
| Ich | 50.5 nA | 55.5 nA (× 1.1, pump widths with it) |
| h (model, tt) | 43.8 mV | 39.4 mV (× 0.9) |
| CL | 64 pF | 64 pF |
| P, K | 5, 20 | 7, 18 |
| t_ready | 118 to 150 µs | ≤ 100 µs at every corner and the crossing |

CL stays because it holds the crossover at β = 0.8 in reset, which Cint does not move. The budget for
the slowest mean period (`SLOWEST_PERIOD`) becomes 132 µs at this point, from an estimate of 129.2 µs.
It is 132 µs in the bench now that the circuit has these sizes.

| Corner | kT/C | OTA | comparator | pump white | pump flicker | quantisation | total (µV) | shortest half (τs) | Toff (µs) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.68 | 0.91 | 0.73 | 0.96 | 0.83 | 0.98 | 2.60 | 13.7 | 79.5 |
| ss_cold | 1.48 | 0.78 | 0.62 | 0.84 | 0.74 | 0.89 | 2.28 | 12.95 | 80.0 |
| ff_hot | 1.94 | 1.08 | 0.87 | 1.09 | 0.92 | 1.10 | 2.99 | 14.3 | 77.7 |

The binding bound is settling at the crossing, 12.42 τs against the 12.36 asked (Toff is 67.8 µs there),
with start-up at the crossing close behind (2.47 periods at t_ready = 100 µs, 2.5 allowed) and the swing
at 0.711 of its 0.75 V. The nonlinearity stays under 0.4 ppm, and a measurement lasts 77 to 83 ms at the
corners and 99.8 ms at the slowest case. These are model figures from the runs above, not a simulation of
the resized circuit. Doubling the pump devices' W·L at the same W/L (`--pump-area 1 2`) gives 2.94 µV at
ff_hot (P = 9, K = 14), but its larger gates slow the pump's references, which the 100 µs of t_ready
cannot spare, so the chosen point keeps the pump devices. A settling margin of 5% instead of 3% moves
the best point to 3.06 µV at ff_hot.

## Second charge budget, circuit

The OTA's supply fell from 76 to 50 µA with a 1 µA bias input, 1 to 1.5 µA legs and 2.5 µA folding
branches, and the comparator's from 10.6 to 5.9 µA with a 4 µA tail. The first tail ratio gave 38.8 µA,
because the 2 µm wide diode xmb0 sits at a different threshold from the 8 µm tail fingers, and ota_gm
read 0.386 mS at ff_hot. The tail fingers are now 8.4 µm (0.398 mS). At ff_hot the PMOS cascodes of
the output mirror had 0.13 V across them with a 0.5 µm xmcp2, so xmcp2 is 0.9 µm wide.

**Loop bench at ss_cold.** With the smaller folding currents the operating point with the plate on inp
found no solution, and the transient operating point that replaced it left vint 0.3 V off vcm. The
comparator on vint was the cause: with vint at vcm its latch sits inside its hysteresis band, which has
three solutions. The bench now holds the comparator in reset on a line of its own, and every position
converges.

**OTA layout.** The narrow devices (xmb0, xmpa, xmpb, and the one-finger xmnr and xmnc1) first sat in the
rows of their wide neighbours, sharing contact columns. A narrow finger's poly end then lies against
the wider neighbour's diffusion, which breaks the gate to active spacing, so each narrow device is an
island of its own. Pulling the cascodes in after the shorter sink rows left a gap of about 0.4 µm to the
ring, and the thick-oxide strip between that gap and the ring's top edge was 0.84 µm against TGO.f's
0.86. The cascodes and the bias row start where they did before, which closes the gap.

**A late iref with bias_ok at 95 µs.** With the delay cut from 140 to 95 µs and nothing else changed, the
convert bench (iref 200 µs after the supplies) read -2 mV as -23.9 mV. The periods fell from 115 to
93 µs over 4 ms: the references had drifted while iref was absent, were still slewing when bias_ok rose,
and the pump gate filter then held the wrong value for milliseconds. A start with iref together with
the supplies was steady at 81.2 µs. The bias now parks every reference while iref is absent and kicks
it to mid-rail when iref comes (see power-down below), and the same run reads 0.038%.

**Ramp deck.** The model's ramp deck read vg 59 mV off vcm on the falling ramp. Its first half is 10 µs
longer to wait for a slow pump, and with the faster 55 nA pump and the smaller Cint vint ran 0.12 V
past the planned point, more than the 0.1 V overshoot. The second half then ended before vint reached
the lower threshold, and the crossing was read in the dump. The later halves now run on by the same
distance, and the deck fails if a crossing comes after its half has ended.

**Convert CPU.** The convert bench took 438 s of CPU at tt in a loaded run with two-period segments and
a stop at the 37th osc rise. With one-period segments and a stop at the 19th rise it takes 302 s, also
loaded, and reads 0.029% at tt against 0.038% before.


**Settling at the ff, 3.0 V, 85 C, bcs crossing.** With Coff 0.51 pF the shortest half period there was
11.92 τs (ss at 85 C: 12.03). The scan had held g, vg's share of the plate's distance, at its tt value,
and at ff_hot g is 0.41 and not 0.31, which lengthens τs by about 6%. Coff is now 0.53 pF (18.75 µm
square), which lengthens every half period by about 4%: the convert bench reads 12.25 τs at that
crossing. The model's estimate of the slowest mean period rose to 131.5 to 134 µs, so P and K are sized
for 135 µs.

**The model's loop deck at ss_cold.** The sign-off of the resized circuit failed at ss_cold with a model
noise of 5.9 µV and a nonlinearity of 45,727 ppm. The model's loop deck had the same fault as the loop
bench before it: the running comparator on vint sits inside its hysteresis band, Newton found no
operating point, and the transient fallback left vint 0.43 V below vcm with the integrator's time
constant at 110 µs. The deck now holds the comparator in reset as the loop bench does, and each
operating point converges on Newton.

**One P for every corner.** With Coff 0.53 pF the corners chose different segment lengths, P = 6 at
ss_cold and 8 at tt and ff_hot, and the datasheet build stopped on the disagreement. Noise is flat from
P = 6 to 8 (2.303 and 2.306 µV at ss_cold), and a host cannot know its corner, so P = 8 with K = 15 is
set for every corner and the bench checks it against the corner's own best.

**The OTA slews after each dump.** The folded cascode's largest output current is that of its folding
branches, about 5 µA (4.8 µA sourcing and 5.0 µA sinking at tt, with vint held 0.2 V off vcm). Into the
64 pF on vint and Cint that is 0.069 V/µs, so the 0.39 V step of a dump takes about 6 µs, and vg is
back within 1 mV after about 10 µs. The model had taken half the OTA's supply current for the slew, 5 to
6 times too fast. It now reads the current from its loop deck. The settling term does not move, since
a half period lasts at least 39 µs, and the nonlinearity stays at about 1 ppm.

**A long power-down.** vg and vint float in power-down, joined by the shorted Cint. The wake case of the
startup bench now holds pd high for 2 ms from power-up. At ff_hot vint rests at 0.32 V through it, and
after pd falls the OTA has it back at vcm within 30 µs, long before bias_ok; the wake takes 2.20 periods
there, as with the 100 µs of power-down before (startup bench at ff_hot, schematic with the drawn OTA and
comparator). The longer case adds about 2 ms of simulated time to the bench, whose time limit is now 20
minutes.

**The resized circuit's figures.** From the clean-clone sign-off of commit 2913c96 (model bench and
convert bench, schematic with the drawn OTA and comparator). The scan's predictions for the same sizes
are in the section Model; they differ because the scan held g and the kick left on the plate at their
first-budget values.

| Corner | noise (µV) | nonlinearity (ppm) | τs (µs) | g | kick left at the edge (mV) | OTA slew current, source and sink (µA) | shortest half (τs) |
|---|---|---|---|---|---|---|---|
| tt | 2.62 | 1.05 | 2.98 | 0.34 | 122 | 4.76, 4.97 | 13.45 |
| ss_cold | 2.31 | 1.72 | 3.16 | 0.29 | 99 | 5.10, 5.32 | 12.77 |
| ff_hot | 2.94 | 0.77 | 2.82 | 0.41 | 148 | 4.40, 4.59 | 13.93 |

## Drawn blocks

### Bias block, iref clamp and charge pump

Each block is one Magic script (layout/bias.tcl, layout/iref_clamp.tcl, layout/charge_pump.tcl) in the
comparator's manner: the kit's device cells stand in rows, sources and drains drop on Metal1 to the
Metal2 tracks of the channel below, gates rise to the channel above, and every net that leaves its
channel has a Metal3 column. Mirror fingers stand in units of at most three 10 µm fingers between
ties, so that no diffusion is more than about 17 µm from a tie. The long devices are straight strips
with tie rows beside them, and the MIM units of the bias block lie over its NMOS mirror rows, each plate
on a Metal4 line of its own.

**How the pump sits on the bias block.** The pump's long devices run along its bottom edge and the
bias block's reference devices along its top edge, all with the source on the left, the drain on the
right and the gate contacts on top. The pump is placed directly on the bias block with the same x
origin, its bottom edge on the bias block's top edge. xmn_snk then lies over xmn_rn with 0.64 µm
between the two diffusions, and xmp_src lies about 12.8 µm over xmp_rp, with the two NMOS strips and
their tie rows between them. Both pairs start at x = 0.85 µm, so each copy lies along the whole length
of its reference.

| Block | Bounding box (µm) | Area (µm²) | Wiring as extracted (fF) |
|---|---|---|---|
| bias | 386.8 × 114.6 | 44,335 | 2,923 |
| charge_pump | 386.8 × 41.5 | 16,044 | 509 |
| iref_clamp | 9.9 × 11.6 | 115 | 7 |

In the bias block most of the wiring sits on quiet nodes: 315 fF from iref to avss (the gate straps
and tracks of the 85 mirror fingers), about 130 to 190 fF on each of vbp_ref, vbn_ref, vbp_pump and
vbn_pump (the straps of the long devices and of the MOS capacitors). bias_ok and ok_2 couple less than
0.11 fF to vbp_pump or vbn_pump. In the pump, the largest coupling of a switched net to vg is 0.075 fF
from osc_hv; cmp, rst and osc_b couple none that Magic reports.

**The loop probes could not be drawn.** The bias schematic held the bias_loops bench's probes, a 0 V
source and a 0 A source in each of three loops, and LVS refuses ideal elements. They left the
schematic, which joins rp_gate to vbp_ref, rn_gate to vbn_ref and inc_gate to vcn. The bias_loops
bench now puts the same probes into a copy of whatever bias netlist it is given, at the gate of the one
device that the driving net feeds and whose drain closes the loop (benches/bias_loops.py). On the
schematic at tt it reads exactly what the old probes read: 67.52° and 73.02°.

**The power-down fault patched only the schematic.** With the bias block simulated from its
extraction, a bug in spice/bias.sp alone changes nothing in the benches. The patch now puts the same
bug into the layout script, and the fault builds the extraction before pd_current is run.

**Layout failures met while drawing.**
- The first pump put its logic rows over the long devices and measured 398 × 80 µm. The rest of the
  pump now stands in one row beside the source strip, PMOS then NMOS, at 386.8 × 41.5 µm.
- NW.e1 in the pump: the N-well started 0.35 µm before the first well tie; it now reaches 0.8 µm past
  the outer ties.
- M2.d: a track that is only a via landing (vg) had 0.09 µm² of Metal2. Such tracks are stretched to
  0.6 µm.
- LVS in the pump: cmp was shorted to rst and vg to vcm. The port landings were vertical Metal3 bars
  0.7 µm tall on tracks 0.7 µm apart, and touched. They are horizontal now.
- M2.b in the pump: the vertical landing where the n_src column meets the source strip's drain came
  0.19 µm from n_src's own track. Landings of columns are horizontal.
- LVS in the bias block: vbp_ref was shorted to avdd. xmp_fol's own well, on vbp_ref, merged with
  the avdd well of its row, because the gap between them was not kept in the row and one N-well was
  drawn over both. Gaps are kept, and each ends a well.
- The first bias block had its MIM units and MOS capacitors in a zone of their own under the rows
  (386.8 × 164 µm). The MIM units now lie over the mirror rows and the MOS capacitors beside the
  cascode row, where no track runs.

**Benches from the extraction.** Each bench ran at tt, ss_cold and ff_hot on the schematic
(`--schematic`) and with the drawn bias block, charge pump, iref clamp, OTA and comparator simulated
from their merged extractions (the other blocks are still schematic).

| Figure | tt schematic | tt drawn | ss_cold schematic | ss_cold drawn | ff_hot schematic | ff_hot drawn |
|---|---|---|---|---|---|---|
| charge_pump: κ | 0.225 | 0.226 | 0.206 | 0.207 | 0.245 | 0.246 |
| charge_pump: sink / source (nA) | 58.7 / 56.4 | 58.7 / 56.4 | 58.2 / 56.1 | 58.2 / 56.1 | 59.4 / 56.6 | 59.4 / 56.6 |
| charge_pump: osc_hv rise / fall (ns) | 3.2 / 2.2 | 3.3 / 2.3 | 4.2 / 2.4 | 4.4 / 2.7 | 2.5 / 1.9 | 2.8 / 2.1 |
| bias: pump_gate_capture (mV) | 0.216 | 0.093 | 0.242 | 0.322 | 0.309 | 0.410 |
| bias: bias_ok delay (µs) | 91.8 | 92.7 | 93.6 | 94.9 | 88.8 | 90.9 |
| bias: supply (µA) | 1.699 | 1.699 | 1.656 | 1.656 | 1.735 | 1.735 |
| bias_loops: lowest margin (°) | 67.5 | 68.5 | 70.2 | 70.9 | 64.2 | 65.4 |
| power_down: avdd in power-down (nA) | 17.8 | 19.8 | 14.2 | 15.9 | 37.1 | 38.9 |
| power_down: after dvdd loss (nA) | 19.3 | 21.4 | 16.3 | 18.2 | 27.3 | 30.5 |

The drawn junctions add about 2 nA to the power-down current. The extra 0.3 pF on iref and the wiring
on the pump gates delay bias_ok by 1 to 2 µs. The pump's κ row holds on the extracted pump in
signoff/core.toml as pump_kappa, from its own extraction and the bias block's: 0.226 at tt, 0.207 at
ss_cold and 0.246 at ff_hot (core sign-off, every check passed).

The startup bench, which holds the wake row, did not finish within its 20 minutes at tt on either
netlist, schematic or drawn, in a run on a loaded machine, so start-up and wake are not yet shown from
the extraction.

### Sampler and integrator network

**Sampler.** Cs is four 60.5 µm MIM units in a 2 × 2 array. Their Metal5 bottom plates are joined by
10 µm Metal5 links into the plate node, and their top plates by TopMetal1 bridges, which are all of vg
in the cell. The three transmission gates sit in one row below the array, the NMOS on the left and the
PMOS in one N-well on the right, with the plate, inp, refp and vcm tracks on Metal2 above them and the
gates taken down to the lower edge on Metal2. Two Metal4 straps carry the plate track up into the two
lower units. The cell is 124.2 × 135.7 µm (16,854 µm²), and its extraction puts about 2 aF from each
of the six selects on vg, against the 0.3 fF that the readout schematic assumes for s_in and s_ref. Its wire loads xw_bottom and xw_route are gone from the schematic, and the extraction
carries the plate's 124 fF to avss instead of their 125 fF.

Three things failed on the way. The Metal3 landings of the plate straps' stacked vias were 0.3 µm
squares, 0.09 µm² against the 0.144 µm² of M3.d, and are now 0.42 µm squares as in the OTA. The vg label
first fell on empty space, because the top plates belong to the unit cells and a port must be labelled
on metal of the top cell, so it now sits on a TopMetal1 bridge. The planted fault with a unit of Cs on
vcm patched only the schematic, which no bench simulates once the sampler runs from its extraction. The
units' plates are now joined by links, so the fault leaves out the links of one unit and lands its strap
on the vcm track, in the layout as well as in the schematic.

**Integrator network.** The eight 73 µm CL units form a 4 × 2 array on one avss Metal5 plate, with their
top plates (vint) bridged on TopMetal1. Cint stands to the right of the array, with a 3.3 µm tab on its
vint plate that takes TopVia1 from the CL top plates. Coff sits above Cint, their top plates joined by a
2 µm TopMetal1 bridge, and the reset gate sits below Cint. vg leaves the top plates only there, through
a TopMetal1 tab, one TopVia1 and a Metal4 strap onto the gate's vg track. rst and rst_b leave the gate
downwards, away from that strap. The cell is 357.9 × 149.2 µm (53,399 µm²). The extraction puts 1.57 fF
of osc_hv on vg, mostly the fringe of Coff's own bottom plate, and 0.11 fF each of rst and rst_b. The
estimated wire loads xw_vg (50 fF) and xw_vint (80 fF) are gone. The extraction gives vg 9.2 fF to avss
and 8.6 fF to vint, and vint 131 fF to avss.

**Loop bench at ss_cold.** With the extracted network the loop bench found no operating point with the
plate on inp at ss_cold. Dynamic and true gmin stepping and source stepping failed, and the transient
fallback stopped in the middle of the bias block's start-up (bias_ok still low) with vint 0.44 V below
vcm. The schematic of the whole circuit had failed in the same way before the network was drawn, and
the extracted network without its parasitic capacitors converged, so the point is found or missed on
the matrix's ordering alone. Without the comparator or without the sampler Newton converged, and a
nodeset of the comparator's reset state helped the extracted netlist but not the schematic. The loop
bench now sets a nodeset of vg and vint at vcm, where the closed loop holds them. Newton then converges
for the schematic, for the extraction and for every mixture of the two that was tried, and the
figures at tt and ff_hot did not move.

### Switch driver, shifters and pd input

**Switch driver, shifters and pd input.** The four blocks are drawn the same way. An NMOS row sits
over the avss tie row and a PMOS row under the tie row of its well, and each column holds the NMOS and
PMOS of one gate input. Gates leave their contact strap on Metal1 for an M3 lane between the rows,
drains rise to it on Metal2, and a series node between neighbours is bridged on Metal1 outside the
row. The script stops on two nets in one lane or two risers that meet, so a lane table written by hand
is checked when the cell is built. level_up has a dvdd well for its input inverter and an avdd well for
the rest, 2.2 µm apart. The ramp capacitors of the switch driver lie over its delay inverters, and the
keep capacitor of level_up over its first diode.

**Switch driver pins face their loads.** The six select lines leave on the top edge, which faces the
sampler, and rst and rst_b on the left edge, which faces the integrator. The logic inputs enter on the
bottom edge. The estimated loads of these lines (20 fF on each select line, 50 fF on each reset line)
came out of the schematic once the cell was drawn, so the wires from this cell to the sampler and to
the integrator are counted nowhere until the macro draws them. With the estimates gone and the cell's
own wiring extracted, the break-before-make gap grew by 1.5 to 1.8 ns (sampler bench, table below).

**The PMOS row came out half a device high.** The first pd_input failed LVS with pd and run on the
wrong PMOS terminals. Tcl took w / 2 as an integer division for the 1 µm PMOS, so its cell was placed
0.5 µm above its gate link. Every half is now taken as a real number.

**A lone via2 landing broke M3.d.** A gate net with a single tap (pd in pd_input) still got a via2 and
its 0.09 µm² of Metal3, under the 0.144 µm² minimum. A lane now gets a via2 and a track only where it
joins two points or runs to a pin on the side.

**TopMetal1 of the two ramp capacitors 1.3 µm apart.** The strap to the second capacitor's top plate
ran 1.3 µm from the first capacitor's TopMetal1, against 1.64 µm (TM1.b). The capacitors are now 17.2 µm
apart, centre to centre.

**Tap landings stacked at one x broke M2.b in level_up.** Where a column's NMOS and PMOS take different
gates, both taps sit at the same x in neighbouring lanes. Their Metal2 landings were 0.5 µm tall for
Metal2's minimum area and came 0.1 µm apart. They are now 0.42 by 0.36 µm. The dvdd strap from the tie
row down to the sense gates' lane also came 0.2 µm from the via2 landing of the inb riser and moved
0.11 µm out.

**Node a of level_up had 14 fF of wiring.** Its track ran from the latch to the output inverter at the
far end of the row. With the inverter beside the latch it has 10 fF (extraction), against the 54 fF of
its keep capacitor.

**A via box 0.195 µm wide got no cut.** A riser shared by an NMOS and a PMOS sits between their
contact columns, 0.0025 µm off the 5 nm grid. Rounding both ends of its via1 box gave a box 0.195 µm
wide, too small for Magic to write a 0.19 µm cut with its border, so the GDS had no via there and the
output was open. It showed when level_up was built with other pull-ups, and the drawn cells had been
clean by chance. Every via centre is now snapped to the grid before its box is drawn.

**The level_up fault needed the layout too.** Once level_up is simulated from its extraction, a fault
in its schematic alone no longer reaches the shifters bench. The planted fault now draws the strong
pull-ups (3 by 0.4 µm, the kit's shortest hv PMOS, where the first fault had 0.3 µm) in the schematic
and in the layout script, and the fault's build remakes the extractions.

**The falling level_up output is 2 ns slower.** The shifters bench's worst delay went from 12.9 to
15.0 ns at tt (avdd 3.6 V, dvdd 1.08 V). It is the falling output of every level_up (14.9 ns against
12.9 ns, read edge by edge from a copy of the bench), where the weak pull-up charges node a, its 54 fF
keep capacitor and its devices. The extraction adds the 10 fF of node a's wiring. The other edges did
not move, and every output still reaches its rail well inside the bench's 200 ns.

**The startup crossing ran out of time at ss_cold.** The first run of the startup bench at ss_cold on
the extracted blocks stopped at its 20 minute limit in the wake case of the 3.6 V, 1.08 V run. It took
as many time points as the schematic run (16,906 against 16,811 in the first case), while the
machine's load average stood at 7 to 9 on its 8 cores. Run again on a quieter machine, the same case took 10.3 minutes.

The figures before and after drawing, each from one run of the bench at its corner. "Schematic" has
every block as a schematic with its estimated wire loads, "extracted" has these four blocks from
their extraction and the OTA and comparator as before.

| Bench, figure | Corner | Schematic | Extracted |
|---|---|---|---|
| sampler, bbm_ns | tt, ss_cold, ff_hot | 34.3, 38.1, 32.0 | 35.9, 39.9, 33.5 |
| sampler, ron_kohm | tt, ss_cold, ff_hot | 0.608, 0.694, 0.588 | 0.608, 0.694, 0.588 |
| shifters (3.6 V, 1.08 V), failures | tt, ss_cold, ff_hot | 0, 0, 0 | 0, 0, 0 |
| shifters (3.6 V, 1.08 V), delay_ns | tt, ss_cold, ff_hot | 12.9, 13.7, 12.9 | 15.0, 15.9, 15.1 |
| shifters (3.6 V, 1.08 V), dvdd_loss_fall_us | tt, ss_cold, ff_hot | 5.72, 6.08, 6.41 | 5.97, 6.84, 6.53 |
| power_down, avdd_na | tt, ss_cold, ff_hot | 19.70, 15.83, 39.15 | 19.70, 15.81, 38.98 |
| power_down, dvdd_loss_na | tt, ss_cold, ff_hot | 21.54, 18.36, 30.56 | 21.74, 18.96, 30.32 |
| power_down, state_failures | tt, ss_cold, ff_hot | 0, 0, 0 | 0, 0, 0 |
| startup, periods | tt, ss_cold, ff_hot | 2.218, 2.230, 2.204 | 2.218, 2.230, 2.204 |
| startup (3.6 V, 1.08 V), periods | tt, ss_cold, ff_hot | 2.228, 2.248, 2.204 | 2.228, 2.248, 2.204 |
| convert (samples 0), error_pct_fs | tt | 0.0304 | 0.0303 |
| convert (samples 0), supply_ua | tt | 57.12 | 57.12 |
| convert (samples 0), half_period_taus | tt | 13.45 | 13.45 |

### Benches with every block drawn

**The model's pump deck.** With every block from its extraction the pump deck's operating point failed:
at tt the noise runs found none, and at ss_cold not even the transient's first point. Two things made
Newton fragile. The switch driver, which the deck carries only as a load on osc_hv, was running, and
its break-before-make loop is a latch; the deck now holds it in reset with bias_ok low. And from zero
Newton drove iref far above the rails, because the iref source's only other path is its 100 MΩ, so a
nodeset starts iref near its diode voltage and the bias block's logic in its running states. Each operating point then converges on Newton at every
corner. At tt the charge currents and the dumps moved by less than 0.5% against the all-schematic run.

**The OTA's own bench.** `benches/ota_loop.sp`, which gives the phase margin on the extracted OTA under
signoff/core.toml, carried its own copies of Cint (6.0 pF), Coff and Cs (20 pF) from the first budget,
with ideal plate switches. It now takes the drawn integrator network and sampler from the core's
library, so the margin is read with the resized capacitors as extracted: 89.8° at ss_cold.
