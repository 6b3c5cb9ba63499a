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
| `readout.sp` | the whole readout from power-up: three offset periods, then three periods of the signal at 50 mV |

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

## Segment length and cycle count

The model chooses P, the periods a segment, and K, the cycles a measurement. K is the largest that
fits six segments of P periods K times into 100 ms when the mean period is 165 us, and never more
than 255. The bench estimates the slowest corner's mean period at full scale from its own parameters,
with every MIM at wcs, avdd at 3.6 V and the charge current 5% low, and fails when the estimate is
longer than 165 us (it gives 159 to 162 us at the three corners). P is then the one of 1 to 16 with
the lowest noise at the worse end of the input range, the smaller P on a tie. Because K comes from a
fixed period and not from the corner, every corner evaluates the same table of P and K, and at tt,
ss_cold and ff_hot the model picks P = 10 and K = 10 (P = 9 and P = 11 come within 0.7%). The
convert bench runs P = 2 for its own short measurement, which does not change this choice.

## model.json

The bench writes `model.json` into its run folder.

| Key | Content |
|---|---|
| `corner`, `generated_by` | where and by what it was made |
| `parameters` | every parameter of the model, SI units |
| `measured` | the raw results of each deck, with the comparator's ramp rate, h, the two delays and the integrator's time constants |
| `segment_periods`, `cycles` | P and K as chosen |
| `slowest_period_s`, `slowest_period_budget_s` | the slowest corner's mean period as estimated here, and the 165 us that K is sized for |
| `measurement_s`, `measurement_slowest_s` | length of one measurement here, and at the slowest corner's estimated periods |
| `noise_uv` | every noise term and the total, µV rms at the worse end of the input range, `noise_worst_input_v` |
| `noise_per_phase_uv` | the same divided by √2, the per-phase figure of the plan's combination |
| `noise_by_measurement_time_uv` | the terms for measurements of 10 ms to 1 s with the same P |
| `noise_by_segment_periods` | for P = 1 to 16, K, the worse input and every noise term, from which P is chosen |
| `stretch_options` | total noise of a few changes toward the 2 µV stretch row (Cs and Cint, the charge current and its noise, the count clock), each at the chosen P with K at its own slowest period (`stretch.py`) |
| `inputs_v`, `readings_v`, `deviation_ppm`, `nonlinearity_ppm` | the 53 inputs, the converted values before calibration and the deviation after two-point calibration at -2 and 50 mV |
| `model_period_s` | the model's signal period at each of the 53 inputs |
| `transistor_period_s`, `model_period_check_s`, `period_error_pct` | offset and 50 mV periods of the transistor run and of the model, and their difference |
| `cpu_s` | CPU seconds of each deck |
