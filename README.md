# Thermopile period interface

This is a thermopile readout IP for IHP SG13G2. A modified Martin relaxation oscillator on sg13_hv
devices (avdd 3.0 to 3.6 V, -20 to 85 C) turns a -2 mV to 50 mV thermopile voltage into the period of
a square wave. An inverting integrator sums three charges at its virtual ground: a switched 55 nA
charge current, the offset charge Coff·avdd (Coff 0.53 pF) and the charge Cs·V of a 22 pF sampling
capacitor whose plate moves between vcm and the selected input, into Cint of 4.5 pF. A comparator with
hysteresis closes the loop. A SystemVerilog sequencer steps the sampler through offset,
reference and signal segments and counts each period on both edges of its 10 MHz clock, so that the
three-signal ratio Vx = Vref·(Tx − Toff)/(Tref − Toff) cancels gain and offset. A pin pd (dvdd, high =
power-down) turns every current off.

The datasheet, with every row by corner and the main curves, is `doc/datasheet.md`. `make datasheet`
writes it from the last sign-off run.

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
    iref ─► iref_clamp ─► bias (mirrors, filtered pump references, bias_ok, parking) ─► ota, comparator,
                                                                                      charge_pump
    pd (dvdd) ─► pd_input ─ run ─► level_up ─► iref_clamp, switch_driver   sequencer (SV, dvdd)

| File | Block |
|---|---|
| `spice/bias.sp` | cascode mirrors from iref, pump references with their gate filters, delayed bias_ok, parking while iref is absent |
| `spice/pd_input.sp` | dvdd inverter that turns pd into run, so that a lost dvdd reads as power-down |
| `spice/iref_clamp.sp` | takes iref from the bias while run is low |
| `spice/ota.sp` | PMOS-input folded-cascode OTA (drawn, `layout/ota.tcl`) |
| `spice/integrator.sp` | OTA with Cint, Coff, output load and reset switch (level above) |
| `spice/comparator.sp` | two-stage comparator with cross-coupled hysteresis and reset (drawn, `layout/comparator.tcl`) |
| `spice/charge_pump.sp` | osc_hv driver and the steered 55 nA source and sink |
| `spice/sampler.sp` | Cs and its three transmission gates |
| `spice/switch_driver.sp` | phase decode, break-before-make, reset |
| `spice/level_up.sp`, `spice/level_down.sp` | dvdd to avdd and back, with the dvdd-loss reset in level_up |
| `spice/readout.sp` | the top level (level above) |
| `rtl/segment_sequencer.sv` | segment sequencer on osc, run in the analog benches through d_cosim with Icarus |
| `rtl/period_counter.sv` | period counter on both edges of the 10 MHz clock with the three 24-bit phase counts |
| `rtl/sequencer.sv` | top of the logic, wrapping both |
| `benches/sequencer_tb.sv`, `benches/sequencer_reset_tb.sv` | Icarus testbench against a reference model, and the reset test |
| `benches/power_down.sp` | the avdd current in power-down and after dvdd is lost, read from a transient |
| `benches/junctions.py` | checks that every MOS device in the simulated netlists carries its junction areas |
| `flow/` | the kit's stock OpenROAD flow on the sequencer, and its timing at the slow and fast corners |
| `model/` | the model of errors and noise, with its block simulations (`model/README.md`) |
| `doc/datasheet.py` | writes `doc/datasheet.md` and its curves from the last sign-off run |
| `layout/*.tcl` | Magic scripts of the drawn core, from the kit's device generators |
| `layout/rules.py` | our own measurement of LU.b and the wide-metal spacing on the drawn GDS |
| `layout/merge_fingers.py` | merges the extracted fingers into multi-finger devices for the whole-circuit benches |

The pump gates see their reference followers through a weak-inversion device of about 1 GΩ and 10 pF,
so the reference chain's own noise is filtered above about 10 Hz. A switch bypasses the filter while
bias_ok is low, which is the first 89 to 94 µs after iref arrives, so the pump is biased quickly at
power-up and at wake.

## Drawn core

The OTA and the comparator are drawn by `layout/ota.tcl` and `layout/comparator.tcl` from the kit's
device generators and wired by hand. The OTA's input pair is one common-centroid row with dummies at
its ends, and its sinks, mirror and cascodes are interdigitated. The comparator's input pair and
cross-coupled pair are common-centroid. `make pictures` draws the two pictures below from the built
GDS.

![OTA layout](doc/ota_layout.png)

![Comparator layout](doc/comparator_layout.png)

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| ota | 6270 µm² (96.2 × 65.2 µm) | 782 fF | 0 errors | match |
| comparator | 5526 µm² (92.9 × 59.5 µm) | 317 fF | 0 errors | match |

The largest parts of the OTA's wiring capacitance sit on the gate nets of its sinks and input pair:
vbn to avss (149 fF) and inm and inp to tail (91 fF each). The input pair's well is tied to its source
(tail), as in the schematic, and every other well to avdd. The figures in the table come from
`signoff run signoff/core.toml` in the clean-clone `.ci/run` named under Results, which ended in
SIGNOFF PASS. Our own script (`layout/rules.py`) finds no LU.b or wide-metal spacing violation in
either cell.

Phase margin of the integrator OTA, lower of the two plate positions:

| Corner | Schematic, whole integrator (loop) | Extracted OTA alone (ota_loop) | Extracted OTA, whole integrator (loop) |
|---|---|---|---|
| tt | 89.9° | 89.99° | 89.94° |
| ss_cold | 90.05° | 90.06° | 90.09° |
| ff_hot | 89.83° | 89.91° | 89.87° |

The schematic column is `signoff sim signoff/readout.toml loop --schematic` at the three corners. The
other two come from the clean-clone `.ci/run`.

## Results

Unless a row says otherwise, the figures come from the sign-off that `.ci/run` made on a clean clone of
commit 5b0d42f with an empty HOME, which ended in SIGNOFF PASS for both configurations, and `doc/datasheet.md`, which `make datasheet` wrote from that run,
holds them by corner with their curves. The OTA and comparator in the readout's benches are their
Magic extraction with the parallel fingers merged (`make extracted`), and every other block is
schematic. signoff marks those readout rows "on the schematic", because the benches hold schematic
blocks too. The model's rows come from the model with parameters from block simulations at each
corner, the sequencer's from Icarus, and the flow's from the routed sequencer.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| conversion_typical | ≤ 1.5% of full scale | 0.030% | tt |
| conversion | ≤ 1.5% | 0.030% (tt), 0.022% (ss_cold), 0.029% (ff_hot) | every corner |
| conversion_mismatch | ≤ 1.5% | 0.028% to 0.044% | tt, 5 samples |
| nonlinearity | ≤ 150 ppm | below 0.00001 ppm (model) | every corner |
| noise | ≤ 5 µVrms | 3.73 (tt), 3.31 (ss_cold), 4.23 (ff_hot), model estimate at P = 10, K = 10 | every corner |
| noise_stretch | ≤ 2 µVrms, printed only | not met, 4.23 at ff_hot | every corner |
| model_agreement | ≤ 2% | 0.149% (tt), 0.144% (ss_cold), 0.104% (ff_hot) | every corner |
| supply_current | ≤ 300 µA | 88.3 µA | tt |
| phase_margin | ≥ 55° | 89.87° to 90.09°, table above | every corner |
| startup | ≤ 3 periods | 2.35 to 2.38 | every corner, three power-up cases |
| sequencer_bench | 0 failures | 0 of 5272 checks | Icarus |
| sequencer_reset | 0 unknown outputs | 0 | Icarus |
| flow_routing | 0 violations | 0 | routed sequencer |
| flow_setup, flow_hold | ≥ 0 ns | 59.62 ns and 0.188 ns | slow and fast, 5% derate |
| latchup_tie_distance, wide_metal_spacing | 0 | 0 and 0 | drawn core |
| startup_crossing (own) | ≤ 3 periods | 2.41 | ss, -20 C, 3.6 V, dvdd 1.08 V |
| shifter_crossing (own) | 0 failures | 0, including the dvdd-loss cases | ss, -20 C, 3.6 V, dvdd 1.08 V |
| ota_gm (own) | ≥ 0.38 mS | 0.402 mS | ff_hot |
| bias_loop_margin (own) | ≥ 60° | 67.5° (tt), 70.1° (ss_cold), 64.2° (ff_hot) | every corner |
| pump_gate_capture (own) | ≤ 1 mV | 0.23 (tt), 0.15 (ss_cold), 0.32 (ff_hot) | every corner |
| charge_current_kappa (own) | ≤ 0.3 | 0.227 (tt), 0.207 (ss_cold), 0.247 (ff_hot) | every corner, from `.noise` |
| comparator_hysteresis (own) | ≥ 30 mV | 52.8 (tt), 49.8 (ss_cold), 56.0 (ff_hot); extracted alone 52.7, 49.8, 56.0 | every corner |
| sampler_settling (own) | ≥ 12 τs | 20.6 (tt), 19.0 (ss_cold), 21.1 (ff_hot) | every corner |
| sampler_on_resistance (own) | ≤ 2 kΩ | 0.61 (tt), 0.69 (ss_cold), 0.59 (ff_hot) | every corner |
| break_before_make (own) | ≥ 10 ns | 34.3 (tt), 38.1 (ss_cold), 32.0 (ff_hot) | every corner |

The four planted faults are caught in the sign-off: crossed cross-coupled gates in the comparator's layout (LVS),
swapped pull-ups in level_up (shifter_crossing), the fourth Cs unit tied to vcm (noise, 5.38 µV at
ff_hot in a scratch run of the model bench) and the period counter detecting falling osc edges (sequencer_bench).

At tt the convert bench reads -2.015, 24.991 and 49.998 mV for inputs of -2, 25 and 50 mV. The offset period is
about 107 µs and the full-scale period about 147 µs. No select changed while osc was high. The first
of the three results comes right after a power-up with iref 200 µs late. The convert bench runs
segments of two periods to keep its transient short, while the model chooses P = 10 and K = 10 for a
100 ms measurement.

The crossings that no corner holds (ss at 85 C, ff at 3.0 V and 85 C, ss transistors with bcs passives
and the reverse, and avdd 3.6 V with dvdd 1.08 V) were run once with `make crossings` before the
sequencer was split, and every row of each block's shortest bench was met there. `doc/crossings.md`
holds the tables.

| Bench | CPU | Note |
|---|---|---|
| whole `.ci/run` | 21.7 minutes on 8 cores, 109 minutes of CPU | clean clone of commit 5b0d42f, empty HOME; the run before, on f817ab4, took 25.9 minutes and 141 minutes of CPU with the same figures |
| convert | 402 s at tt, alone (`rusage time`, 325,000 iterations); 442 to 635 s inside the loaded sign-off | against a budget of 360 s, not met. About 5 ms of simulated time, to the 37th osc rise |
| model | 146 to 191 s a corner in the sign-off of 5b0d42f (ngspice; 190 to 247 s in the run before), plus about 7 s of Python | most of it is the transistor run |
| startup | about 3.5 minutes at each corner | three power-up cases |
| sequencer | about 26 s, alone | Icarus, 5272 checks and the reset test |
| flow | about 4.4 minutes, alone | OpenROAD flow on 2 cores and the timing at two corners |
| loop, ota_loop, bias_loops | a few seconds each | |
| comparator, charge_pump, bias, sampler, shifters | under a minute each | |

## Running

The sign-off needs `signoff`, which judges every figure against the locked limits of the
specification, with ngspice 45 (d_cosim with Icarus), Icarus Verilog, Magic, Netgen, KLayout with
its Python module, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python with
NumPy and Matplotlib, and the IHP SG13G2 kit under `$PDK_ROOT`. Only SIGNOFF PASS, the last line of
`signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in
`signoff/pending`.

The main job converts the three inputs once at the typical corner and prints the converted values and
periods in three lines:

    make convert

The tests (unit tests of our own measurements and scripts, then `signoff run` whole on every
configuration in `signoff/`, then the datasheet from that run):

    make test

`make datasheet` alone writes `doc/datasheet.md` and its curves again from the runs that the last
`make signoff` left in `build/signoff`, and fails if any of them is missing.

Other benches run one at a time with `make BENCH CORNER=tt` (startup, loop, comparator, charge_pump,
bias, bias_loops, sampler, shifters, rules), and so do `make model CORNER=tt` (the block
simulations, the model and its transistor check), `make sequencer` (the Icarus testbench and reset
test) and `make flow` (the OpenROAD flow and its timing). `make layout` builds the GDS of the drawn core,
`make extracted` its merged extraction, `make pictures` the layout pictures, and `make crossings` the
crossing runs and `doc/crossings.md`, in about 12 minutes on five cores.
