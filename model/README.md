# Model of errors and noise

The model predicts what a measurement of the readout gives from parameters that block simulations
measure at the corner. `python3 -m model.bench` is the command bench `model` of
`signoff/readout.toml`. It runs the decks in `decks/` through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, evaluates the model and prints its figures, and it ends with a short transistor
run of the whole readout that checks the model's period.

| Deck | What it gives the model |
|---|---|
| `caps.sp` | Cs, the plate's own capacitance, Cint, Coff, the load on vint, all that the network and the sampler put on vg, the top-level couplings to vg, Ron, the input switch's gate capacitances and the leakage into vg and the plate (.ac and .op) |
| `pump.sp` | sink and source currents, the charge that each osc_hv edge dumps into vg, and the charge-current .noise from 1 Hz to 1 MHz |
| `comparator.sp` | thresholds on a ramp at the integrator's own rate and at half of it, which give h and the delay, and the input noise from .noise |
| `ramp.sp` | vg against vcm where vint crosses each threshold, with the pump ramping vint through the integrator and a PWL in place of the comparator |
| `loop.sp` | vint's response to a dump, against an ideal integrator, and the OTA's share of vint's .noise, with the plate on vcm and on inp |
| `readout.sp` | the whole readout from power-up: three offset periods, then three periods of the signal at 50 mV, with the plate, vg and vint of every edge (`plate.py`) |

Every half period is `t_half = (Coff*avdd + Cs*V + Cint*2h + C_vg*(e_bottom - e_top))/Ich + td`,
with the error terms of `errors.py` added to its charge. The last term is the virtual-ground error.
While vint ramps, the OTA needs an input to drive Cint and the 64 pF load, so vg sits above vcm on
the falling ramp (e_bottom, 1.3 mV at tt) and below it on the rising one (e_top, -1.2 mV). Each half
runs from one crossing to the other, so every capacitance on vg (C_vg, 26.7 pF with Cs) takes that
step from the pump as well, about 67 fC or 1.3 us a half at tt. It is the same in every phase, so
the ratio cancels it, but the period check needs it. The converted value is
`Vx = Vref*(Tx - Toff)/(Tref - Toff)`. The noise terms of `noise.py` are variances of the phase sums
through the segment sequence (offset, reference, signal, signal, reference, offset), and the noise
figures are estimates built from .noise, kT/C and quantisation.

## The plate in the running loop

The plate's settling is taken from the readout deck, not from (Rsource + Ron)(Cs + Cp). At each osc
edge Coff·avdd lands on vg while the plate floats in the break-before-make gap, so the plate jumps
with vg (the kick, +258 and −288 mV at tt). Once the switch closes, the OTA pulls vg back within
about a microsecond and the plate follows it through Cs, because 100 kΩ cannot hold it. What is left
is a single exponential toward the source, fitted on each signal half from 30% down to 2% of its
largest distance after it last changes sign. At tt it settles with τs = 2.55 µs from 78 mV at the
edge, so the kick leaves 28 mV on top of the 50 mV step and not its full 258 mV. τs is 1.26 times
(Rsource + Ron)(Cs + Cp), because vg carries a share g of the plate's distance while the OTA follows the
plate's current: τs = R·(Cs + Cp + g·Cs). The crossing then misses (Cs + g·C_vg)·u of charge, where u
is the plate's distance at the crossing. The bench prints τs by its own fit and by the convert
bench's fit of the same halves (`tau_fit_ratio`), and the kick against its estimate from the
capacitances (`kick_estimate_mv`).

On the 1 kΩ paths (vcm, and refp, which has the same source and switch) the step settles within the
switching, since R·Cs is about 35 ns. What the fit finds there (0.6 to 0.7 µs from about 10 mV) is
vg's recovery seen through the switch. The offset phase never moves the plate, and its kick
(about 210 mV at tt) comes and goes with vg.

| Term | Starts from | Time constant |
|---|---|---|
| signal phase, plate on inp | the step plus what the kick leaves | τs fitted on inp |
| reference phase, plate on refp | what vg's recovery leaves | fitted on vcm |
| every low half and the offset phase, plate on vcm | what vg's recovery leaves | fitted on vcm |

## Count quantisation

The counter counts both edges of the 10 MHz clock, so the count step is 50 ns. A boundary falls in a
step of d·T or (1 − d)·T with a chance equal to its length, so its error variance is
(d³ + (1 − d)³)·T²/12. That is T²/48 at a 50% duty cycle and 3% more at 45/55, which the model takes.

## Segment length and cycle count

The datasheet gives one P, the periods a segment, and one K, the cycles a measurement, for every
corner, since a host cannot know its corner. K is the largest that fits six segments of P periods K
times into 100 ms when the mean period is `SLOWEST_PERIOD` (135 µs), and never more than 255. The bench
estimates the slowest corner's mean period at full scale from its own parameters, with every MIM at wcs,
avdd at 3.6 V and the charge current 5% low, and fails when the estimate is longer (it gives 131.5 to
134 µs at the three corners). P is the set `SEGMENT_SETTING`, 8, so K is 15. The bench also evaluates
every P of 1 to 16 with its K and finds the one with the lowest noise at the worse end of the input
range (`best_segment_periods`, the smaller P on a tie). It fails when the set P is more than 2% noisier
than that best. Noise is flat from P = 6 to 8: P = 8 is the best at tt and ff_hot, and at ss_cold P = 6
is 0.1% lower. Left to itself, each corner would pick its own P and the datasheet would have none to
state. The convert bench runs P = 1 for its own short measurement, which does not change this choice.

## model.json

The bench writes `model.json` into its run folder.

| Key | Content |
|---|---|
| `corner`, `cap_corner`, `generated_by` | where and by what it was made |
| `parameters` | every parameter of the model, SI units |
| `spectra` | the pump, OTA and comparator noise densities that the noise terms integrate |
| `measured` | the raw results of each deck, with the comparator's ramp rate, h, the two delays, the integrator's time constants and the plate's fits (`plate`) |
| `half_period_min_s`, `half_period_taus` | the shortest high half of a measurement, and in plate time constants |
| `segment_periods`, `cycles`, `best_segment_periods` | the set P and its K, and the P with the lowest noise at this corner |
| `slowest_period_s`, `slowest_period_budget_s` | the slowest corner's mean period as estimated here, and the 135 µs that K is sized for |
| `measurement_s`, `measurement_slowest_s` | length of one measurement here, and at the slowest corner's estimated periods |
| `noise_uv` | every noise term and the total, µV rms at the worse end of the input range, `noise_worst_input_v` |
| `noise_per_phase_uv` | the same divided by √2, the per-phase figure of the plan's combination |
| `noise_by_measurement_time_uv` | the terms for measurements of 10 ms to 1 s with the same P |
| `noise_by_segment_periods` | for P = 1 to 16, K, the worse input and every noise term, against which the set P is checked |
| `stretch_options` | total noise of a few changes toward the 2 µV stretch row (Cs and Cint, the charge current and its noise, the count clock), each at the set P with K at its own slowest period (`stretch.py`) |
| `inputs_v`, `readings_v`, `deviation_ppm`, `nonlinearity_ppm` | the 53 inputs, the converted values before calibration and the deviation after two-point calibration at -2 and 50 mV |
| `model_period_s` | the model's signal period at each of the 53 inputs |
| `transistor_period_s`, `model_period_check_s`, `period_error_pct` | offset and 50 mV periods of the transistor run and of the model, and their difference |
| `cpu_s` | CPU seconds of each deck |

## Scan of the second charge budget

`python3 -m model.scan` (`make scan`) reads the model.json of tt, ss_cold and ff_hot and today's
start-up in periods at each corner and at the ff, 3.0 V, 85 C, bcs crossing, each as a number or as the
values.csv of a startup run. It scales the corners' parameters by factors on Coff, Cint, h, Cs with Ich,
and the pump devices' W·L (`--pump-area`), rejects every point that breaks a bound at any corner, and
sweeps P for the best few. It does this twice, once with t_ready as today (from the start-up periods,
1 + t_ready/Toff) and once with t_ready held to 100 µs, prints a table of the best points of each with
the bound that binds, and prints the figures of the best point overall as `name = number`, with
`slowest_period_budget_us` as the `SLOWEST_PERIOD` that the point needs. The bounds and the chosen
point are described in the design notes, section Model. The start-up runs are made at each of the
three corners and at the crossing, for example:

    signoff sim signoff/readout.toml startup --corner tt --out build/startup/tt -j 1
    signoff sim signoff/readout.toml startup --corner ff_hot --at vdd=3.0 --out build/startup/crossing -j 1
    make scan
