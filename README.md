# Thermopile period interface

This is a thermopile readout IP for IHP SG13G2. A modified Martin relaxation oscillator on sg13_hv
devices (avdd 3.0 to 3.6 V, -20 to 85 C) turns a -2 mV to 50 mV thermopile voltage into the period of
a square wave. An inverting integrator sums three charges at its virtual ground: a switched 50 nA
charge current, the offset charge Coff·avdd and the charge Cs·V of a 20 pF sampling capacitor whose
plate moves between vcm and the selected input. A comparator with ±50 mV hysteresis closes the loop.
A SystemVerilog sequencer steps the sampler through offset, reference and signal segments, so that
the three-signal ratio Vx = Vref·(Tx − Toff)/(Tref − Toff) cancels gain and offset.

## Block diagram

    inp ──100k (thermopile)      ┌──── Cint ──┬─ reset TG ─┐
    refp ─┐  ┌──────────┐  Cs    │            │            │  ┌──────────┐
    inp ──┼──┤ sampler  ├──||────┼──┤-  ota  ├─┴── vint ────┴──┤comparator├─┐
    vcm ──┘  │ 3 TGs    │        vg ┌┤+      │                 │hysteresis│ │
             └────▲─────┘  Coff  │  │└───────┘                 └──────────┘ │
                  │    ┌──||─────┘  vcm         ┌───────────────┐           │
    sel_ref, sel_x, rst_n          osc_hv ◄─────┤ charge_pump   │◄──────────┘
    (dvdd) ─level_up──► switch_driver ◄─────────┤ NOR, source   │
                  bias_ok ┘                ±Ich ┤ and sink      │
                                                └───────────────┘ osc_hv ─► level_down ─► osc (dvdd)
    iref ─► bias (cascode mirrors, bias_ok) ─► ota, comparator, charge_pump      sequencer (SV, dvdd)

| File | Block |
|---|---|
| `spice/bias.sp` | cascode mirrors from iref, pump references, delayed bias_ok |
| `spice/ota.sp` | PMOS-input folded-cascode OTA |
| `spice/integrator.sp` | OTA with Cint, Coff, output load and reset switch (level above) |
| `spice/comparator.sp` | two-stage comparator with cross-coupled hysteresis and reset |
| `spice/charge_pump.sp` | osc_hv driver and the steered 50 nA source and sink |
| `spice/sampler.sp` | Cs and its three transmission gates |
| `spice/switch_driver.sp` | phase decode, break-before-make, reset |
| `spice/level_up.sp`, `spice/level_down.sp` | dvdd to avdd and back |
| `spice/readout.sp` | the top level (level above) |
| `rtl/sequencer.sv` | segment sequencer, run in the benches through d_cosim with Icarus |

## Results

The figures below come from schematic simulation (no layout is drawn yet) in the sign-off that
`.ci/run` made on a clean clone of the commit before this text was written, with the same circuits
and benches. The model, the sequencer testbench, the flow and the drawn core are not built yet, so
their rows have no figure.

| Row | Limit | Figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| conversion_typical | ≤ 1.5% of full scale | 0.024% | tt | schematic | convert |
| conversion | ≤ 1.5% | 0.024% (tt), 0.023% (ss_cold), ff_hot stops with "timestep too small" | every corner | schematic | convert |
| conversion_mismatch | ≤ 1.5% | 0.017% to 0.029% (samples 1, 3, 4, 5), sample 2 stops with "timestep too small" | tt, 5 samples | schematic | convert |
| supply_current | ≤ 300 µA | 88.3 µA | tt | schematic | convert |
| phase_margin | ≥ 55° | 89.9° (tt), 90.1° (ss_cold), 89.85° (ff_hot) | every corner | schematic, layout not drawn | loop |
| startup | ≤ 3 periods | 2.93, 2.94, 1.06 (ss_cold), tt and ff_hot stop with "timestep too small" | every corner | schematic | startup |
| nonlinearity, noise, noise_stretch, model_agreement | 150 ppm, 5 µV, 2 µV, 2% | not built | | model | model |
| sequencer_bench, sequencer_reset, flow_*, rules rows | | not built | | | |
| shifter_crossing (own) | 0 failures | 0 | ss, -20 C, 3.6 V, dvdd 1.08 V | schematic | shifters |
| comparator_hysteresis (own) | ≥ 30 mV | 51.6 (tt), 48.6 (ss_cold), 54.8 (ff_hot) | every corner | schematic | comparator |
| sampler_on_resistance (own) | ≤ 2 kΩ | 0.61 (tt), 0.69 (ss_cold), 0.59 (ff_hot) | every corner | schematic | sampler |
| break_before_make (own) | ≥ 10 ns | 55.3 (tt), 55.5 (ss_cold), 58 (ff_hot) | every corner | schematic | sampler |

At tt the convert bench reads -2.012, 24.994 and 49.9996 mV for inputs of -2, 25 and 50 mV. The offset
period is 106.68 µs and the full-scale period 146.93 µs, so the 50 mV step adds 40.25 µs against
2·Cs·50 mV/Ich = 38.9 µs from the drawn Cs and the 51.4 nA pump current. No select changed while osc
was high. The first of the three results comes right after a power-up with iref 200 µs late.

The runs that stop do so at node iref, about 60 µs after iref arrives, when the pump references close
their follower loops. They are listed in `signoff/pending` and in the design notes.

| Bench | CPU | Note |
|---|---|---|
| whole `.ci/run` | 21.5 minutes on 8 cores, 121 minutes of CPU | within the 30 minutes planned |
| convert | 797,343 iterations for 11 ms, about 15 to 20 minutes while seven other runs shared the 8 cores | against 4 minutes planned. A 2.5 ms copy of the deck took 4.5 minutes of CPU alone. No 300 µs slice was timed, because the oscillator starts only about 410 µs into the run |
| loop | about 5 s | |
| startup, comparator, sampler, shifters | under 3 minutes each | |


## Running

The sign-off needs `signoff`, which judges every figure against the locked limits of the
specification, with ngspice 45 (d_cosim with Icarus), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

The main job converts the three inputs at the typical corner and prints the converted values and
periods:

    make convert

The tests (unit tests of the measurement code, then `signoff run` whole on every configuration in
`signoff/`):

    make test

Other benches run one at a time with `make BENCH CORNER=tt` (startup, loop, comparator, charge_pump,
bias, sampler, shifters).
