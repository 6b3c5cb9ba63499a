# Model of errors and noise

The model predicts what a measurement of the readout gives from parameters that block simulations
measure at the corner. `python3 -m model.bench` is the command bench `model` of
`signoff/readout.toml`. It runs the decks in `decks/` through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, evaluates the model and prints its figures, and it ends with a short transistor
run of the whole readout that checks the model's period.

| Deck | What it gives the model |
|---|---|
| `caps.sp` | Cs, the plate's own capacitance, Cint, Coff, the load on vint, the top-level couplings to vg, Ron, the input switch's gate capacitances and the leakage into vg and the plate (.ac and .op) |
| `pump.sp` | sink and source currents, the charge that each osc_hv edge dumps into vg, and the charge-current .noise from 1 Hz to 1 MHz |
| `comparator.sp` | thresholds on a ramp at the integrator's own rate and at half of it, which give h and the delay, and the input noise from .noise |
| `loop.sp` | vint's response to a dump, against an ideal integrator, and the OTA's share of vint's .noise, with the plate on vcm and on inp |
| `readout.sp` | the whole readout from power-up: three offset periods, then three periods of the signal at 50 mV |

Every half period is `t_half = (Coff*avdd + Cs*V + Cint*2h)/Ich + td`, with the error terms of
`errors.py` added to its charge. The converted value is `Vx = Vref*(Tx - Toff)/(Tref - Toff)`. The
noise terms of `noise.py` are variances of the phase sums through the segment sequence (offset,
reference, signal, signal, reference, offset), and the noise figures are estimates built from .noise,
kT/C and quantisation.

## model.json

The bench writes `model.json` into its run folder.

| Key | Content |
|---|---|
| `corner`, `generated_by` | where and by what it was made |
| `parameters` | every parameter of the model, SI units |
| `measured` | the raw results of each deck, with the comparator's ramp rate, h, the two delays and the integrator's time constants |
| `segment_periods`, `cycles` | P and K |
| `measurement_s`, `measurement_slowest_s` | length of one measurement here, and scaled to the slowest corner (wcs MIM, 5% less charge current) |
| `noise_uv` | every noise term and the total, µV rms at the worse end of the input range, `noise_worst_input_v` |
| `noise_per_phase_uv` | the same divided by √2, the per-phase figure of the plan's combination |
| `noise_by_measurement_time_uv` | the terms for measurements of 10 ms to 1 s with the same P |
| `noise_by_segment_periods` | K and the terms for P = 1 to 40 within 100 ms |
| `inputs_v`, `readings_v`, `deviation_ppm`, `nonlinearity_ppm` | the 53 inputs, the converted values before calibration and the deviation after two-point calibration at -2 and 50 mV |
| `model_period_s` | the model's signal period at each of the 53 inputs |
| `transistor_period_s`, `model_period_check_s`, `period_error_pct` | offset and 50 mV periods of the transistor run and of the model, and their difference |
| `cpu_s` | CPU seconds of each deck |
