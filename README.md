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
| `spice/integrator.sp` | OTA with its network (level above) |
| `spice/integrator_network.sp` | Cint, Coff, the output load and the reset switch |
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
| `layout/*.tcl` | one Magic script a block, from the kit's device generators |
| `layout/rules.py` | our own measurement of LU.b and the wide-metal spacing on every drawn GDS |
| `layout/merge_fingers.py` | merges the extracted fingers into multi-finger devices for the whole-circuit benches |

The pump gates see their reference followers through a weak-inversion device of about 1 GΩ and 10 pF,
so the reference chain's own noise is filtered above about 10 Hz. A switch bypasses the filter while
bias_ok is low, which is the first 89 to 94 µs after iref arrives, so the pump is biased quickly at
power-up and at wake.

## Drawn blocks

Every block is drawn by one Magic Tcl script in `layout/` from the kit's device generators and MIM
cells, and wired by hand in the script. The OTA's input pair is one common-centroid row with dummies at
its ends, and its sinks, mirror and cascodes are interdigitated. The comparator's input pair and
cross-coupled pair are common-centroid. The pump's long source and sink run along the bottom edge of
their cell and the bias block's reference devices along its top edge, in one orientation, so that the
macro can abut the two. Cs is four 60.5 µm MIM units whose top plates carry vg and nothing else. The
switch driver, the shifters and pd_input are rows of hv devices over tied substrate and well strips.
`make pictures` draws the pictures below from the built GDS.

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| bias | 44335 µm² (386.8 × 114.6 µm) | 2923 fF | 0 errors | match |
| charge_pump | 16044 µm² (386.8 × 41.5 µm) | 509 fF | 0 errors | match |
| comparator | 5209 µm² (87.6 × 59.5 µm) | 295 fF | 0 errors | match |
| integrator_network | 53399 µm² (357.9 × 149.2 µm) | 158 fF | 0 errors | match |
| iref_clamp | 115 µm² (9.9 × 11.6 µm) | 7 fF | 0 errors | match |
| level_down | 40 µm² (5.2 × 7.7 µm) | 3 fF | 0 errors | match |
| level_up | 424 µm² (39.5 × 10.7 µm) | 41 fF | 0 errors | match |
| ota | 6270 µm² (96.2 × 65.2 µm) | 760 fF | 0 errors | match |
| pd_input | 20 µm² (3.2 × 6.2 µm) | 2 fF | 0 errors | match |
| sampler | 16854 µm² (124.2 × 135.7 µm) | 185 fF | 0 errors | match |
| switch_driver | 1433 µm² (103.9 × 13.8 µm) | 154 fF | 0 errors | match |
| all cells | 144143 µm² | | | |

The figures come from `signoff run signoff/core.toml` in the clean-clone `.ci/run` named under Results,
which ended in SIGNOFF PASS. Our own script (`layout/rules.py`) finds no LU.b or wide-metal spacing
violation in any cell. The switched nets couple to vg as extracted by at most 1.57 fF (osc_hv, the
fringe of Coff's own plate in the integrator network); the select lines s_in and s_ref couple by
0.002 fF inside the sampler. The wiring between the blocks is not drawn yet, so its loads stay
estimated in `spice/readout.sp`, and the model still takes the select lines' coupling to vg from those
estimates (0.3 fF each), not from the extraction.

![OTA layout](doc/ota_layout.png)

![Comparator layout](doc/comparator_layout.png)

![Bias layout](doc/bias_layout.png)

![Charge pump layout](doc/charge_pump_layout.png)

![Sampler layout](doc/sampler_layout.png)

![Integrator network layout](doc/integrator_network_layout.png)

![Switch driver layout](doc/switch_driver_layout.png)

![level_up layout](doc/level_up_layout.png)

![level_down layout](doc/level_down_layout.png)

![pd_input layout](doc/pd_input_layout.png)

![iref_clamp layout](doc/iref_clamp_layout.png)

Phase margin of the integrator OTA, lower of the two plate positions, from that run:

| Corner | Extracted OTA with the drawn network and sampler, bench bias (ota_loop) | Whole integrator with every block extracted (loop) |
|---|---|---|
| tt | 89.63° | 89.62° |
| ss_cold | 89.81° | 89.80° |
| ff_hot | 89.47° | 89.47° |

## Results

Every block is now drawn, and the readout's benches simulate every block from its Magic extraction with
the parallel fingers merged (`make extracted`); only the wiring between the blocks is estimated. The
last sign-off, `.ci/run` on a clean clone of commit f071e18 with an empty HOME, ended in SIGNOFF PASS for
both configurations, and `doc/datasheet.md`, which `make datasheet` wrote from that run, holds its
figures by corner with their curves. The section "Every block extracted" below sets its figures beside
those of the sign-off before the blocks were drawn, a clean clone of commit 2913c96, where the OTA and
the comparator were extracted and every other block was schematic with estimated wire loads. The table
below gives that earlier run's figures. The model's rows come from the model with parameters from
block simulations at each corner, the sequencer's from Icarus, and the flow's from the routed sequencer.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| conversion_typical | ≤ 1.5% of full scale | 0.030% | tt |
| conversion | ≤ 1.5% | 0.030% (tt), 0.033% (ss_cold), 0.026% (ff_hot) | every corner |
| conversion_mismatch | ≤ 1.5% | 0.028% to 0.033% | tt, 5 samples |
| nonlinearity | ≤ 150 ppm | 1.05 (tt), 1.72 (ss_cold), 0.77 (ff_hot), model | every corner |
| noise | ≤ 5 µVrms | 2.62 (tt), 2.31 (ss_cold), 2.94 (ff_hot), model estimate at P = 8, K = 15 | every corner |
| noise_stretch | ≤ 2 µVrms, printed only | not met, 2.94 at ff_hot | every corner |
| model_agreement | ≤ 2% | 0.234% (tt), 0.253% (ss_cold), 0.198% (ff_hot) | every corner |
| supply_current | ≤ 300 µA | 57.1 µA | tt |
| phase_margin | ≥ 55° | 89.47° to 89.80°, table above | every corner |
| startup | ≤ 3 periods | 2.13 to 2.23, the wake included | every corner, four cases, 10 µs ramps |
| sequencer_bench | 0 failures | 0 | Icarus |
| sequencer_reset | 0 unknown outputs | 0 | Icarus |
| flow_routing | 0 violations | 0 | routed sequencer |
| flow_setup, flow_hold | ≥ 0 ns | 29.87 ns and 0.179 ns | slow and fast, 5% derate, both clock edges |
| latchup_tie_distance, wide_metal_spacing | 0 | 0 and 0 | drawn core |
| noise_budget (own) | ≤ 3.0 µVrms | 2.62 (tt), 2.31 (ss_cold), 2.94 (ff_hot), model | every corner |
| supply_budget (own) | ≤ 60 µA | 57.1 µA | tt |
| pd_current_typical (own) | ≤ 100 nA | 19.7 nA | tt |
| pd_current (own) | ≤ 1000 nA | 19.7 (tt), 15.8 (ss_cold), 39.2 (ff_hot) | every corner |
| dvdd_loss_current (own) | ≤ 1000 nA | 21.5 (tt), 18.4 (ss_cold), 30.6 (ff_hot) | every corner |
| pd_state (own) | 0 states missed | 0 | every corner |
| wake (own) | ≤ 3 periods | 2.22 (tt), 2.23 (ss_cold), 2.20 (ff_hot), after 2 ms of power-down | every corner |
| junction_areas (own) | 0 devices without junction areas | 0 | netlists of the benches |
| flow_unclocked, flow_unconstrained (own) | 0 | 0 and 0 | routed sequencer |
| startup_crossing (own) | ≤ 3 periods | 2.25 | ss, -20 C, 3.6 V, dvdd 1.08 V |
| shifter_crossing (own) | 0 failures | 0, including the dvdd-loss cases | ss, -20 C, 3.6 V, dvdd 1.08 V |
| ota_gm (own) | ≥ 0.38 mS | 0.398 mS | ff_hot |
| bias_loop_margin (own) | ≥ 60° | 67.5° (tt), 70.2° (ss_cold), 64.2° (ff_hot) | every corner |
| pump_gate_capture (own) | ≤ 1 mV | 0.22 (tt), 0.24 (ss_cold), 0.31 (ff_hot) | every corner |
| charge_current_kappa (own) | ≤ 0.3 | 0.225 (tt), 0.206 (ss_cold), 0.245 (ff_hot) | every corner, from `.noise` |
| comparator_hysteresis (own) | ≥ 30 mV | 50.1 (tt), 47.6 (ss_cold), 52.9 (ff_hot); extracted alone 50.1, 47.6, 52.9 | every corner |
| sampler_settling (own) | ≥ 12 τs | 13.45 (tt), 12.77 (ss_cold), 13.93 (ff_hot) | every corner |
| sampler_on_resistance (own) | ≤ 2 kΩ | 0.61 (tt), 0.69 (ss_cold), 0.59 (ff_hot) | every corner |
| break_before_make (own) | ≥ 10 ns | 34.3 (tt), 38.1 (ss_cold), 32.0 (ff_hot) | every corner |

### Every block extracted

Figures of the sign-off of 2913c96 (schematic blocks, OTA and comparator extracted) beside those of
f071e18 (every block extracted), each the worst at its corner.

| Figure | Corner | Schematic blocks | Every block extracted |
|---|---|---|---|
| conversion error | tt, ss_cold, ff_hot | 0.030, 0.033, 0.026% | 0.032, 0.030, 0.036% |
| noise (model) | tt, ss_cold, ff_hot | 2.62, 2.31, 2.94 µV | 2.60, 2.29, 2.92 µV |
| nonlinearity (model) | tt, ss_cold, ff_hot | 1.05, 1.72, 0.77 ppm | 1.03, 1.68, 0.75 ppm |
| model agreement | tt, ss_cold, ff_hot | 0.234, 0.253, 0.198% | 0.175, 0.175, 0.182% |
| κ | tt, ss_cold, ff_hot | 0.225, 0.206, 0.245 | 0.226, 0.207, 0.246 |
| start-up, worst case | tt, ss_cold, ff_hot | 2.22, 2.23, 2.20 periods | 2.23, 2.24, 2.22 periods |
| wake | tt, ss_cold, ff_hot | 2.22, 2.23, 2.20 periods | 2.23, 2.24, 2.22 periods |
| supply | tt | 57.1 µA | 57.1 µA |
| pd_current | tt, ss_cold, ff_hot | 19.7, 15.8, 39.2 nA | 19.8, 15.9, 38.8 nA |
| dvdd_loss_current | tt, ss_cold, ff_hot | 21.5, 18.4, 30.6 nA | 21.6, 18.8, 30.5 nA |
| sampler_settling | tt, ss_cold, ff_hot | 13.45, 12.77, 13.93 τs | 13.48, 12.80, 13.96 τs |
| pump_gate_capture | tt, ss_cold, ff_hot | 0.22, 0.24, 0.31 mV | 0.09, 0.32, 0.41 mV |
| bias_loop_margin | tt, ss_cold, ff_hot | 67.5, 70.2, 64.2° | 68.5, 70.9, 65.4° |
| break_before_make | tt, ss_cold, ff_hot | 34.3, 38.1, 32.0 ns | 35.9, 39.9, 33.5 ns |
| phase_margin (loop) | tt, ss_cold, ff_hot | 89.62, 89.80, 89.47° | 89.62, 89.80, 89.47° |

The core configuration holds rows of our own on the extracted blocks alone: κ of the extracted pump
(0.226, 0.207, 0.246), the extracted sampler's on-resistance (0.61, 0.69, 0.59 kΩ), break-before-make
of the extracted switch driver and sampler (35.9, 39.9, 33.5 ns) and the crossing of the extracted
shifters (0 outputs that miss their rail). The drawn shifters' falling output is about 2 ns slower
than the schematic's, from the wiring of level_up's latch node.

The six planted faults are caught in the sign-off: crossed cross-coupled gates in the comparator's
layout (LVS), a P+ tie in the sampler's PMOS well (LVS), swapped pull-ups in level_up, drawn and in
its schematic (shifter_crossing), the fourth Cs unit tied to vcm in the drawn sampler (noise_budget),
the period counter detecting falling osc edges (sequencer_bench) and d_p parked at avss instead of avdd
in the drawn bias block (pd_current).

### Second charge budget

Counting both clock edges, a smaller offset charge and a smaller Cint, with Cs and the charge current
10% larger, cut the noise of a 100 ms measurement by about 30% at every corner. The OTA's folding
branches and bias legs, and the comparator's tail, were cut at the same time. The sizes and the scan that
chose them are in the design notes (`doc/design_notes.md`, sections Model and Second charge budget,
circuit).

| Size | First budget | Second budget |
|---|---|---|
| Coff | 0.60 pF | 0.53 pF |
| Cint | 6.0 pF | 4.5 pF |
| Cs | 20 pF | 22 pF |
| Ich | 50.5 nA | 55.5 nA |
| count step | 100 ns, rising edges | 50 ns, both edges |
| P, K | 10, 10 | 8, 15 |
| bias_ok after iref | 140 to 147 µs | 89 to 94 µs |

Noise of a 100 ms measurement in µVrms, model estimate, term by term. The first budget's figures come
from the clean-clone sign-off of commit 5b0d42f, the second's from that of 2913c96.

| Term | tt, first | tt, second | ss_cold, first | ss_cold, second | ff_hot, first | ff_hot, second |
|---|---|---|---|---|---|---|
| kT/C sampling, source included | 2.00 | 1.73 | 1.75 | 1.52 | 2.30 | 1.99 |
| OTA | 1.13 | 0.74 | 0.97 | 0.64 | 1.34 | 0.87 |
| comparator | 1.21 | 0.75 | 1.03 | 0.63 | 1.44 | 0.70 |
| charge current, white | 1.24 | 0.99 | 1.08 | 0.87 | 1.42 | 1.13 |
| charge current, flicker | 1.51 | 0.93 | 1.41 | 0.85 | 1.60 | 1.02 |
| count quantisation | 1.82 | 0.95 | 1.65 | 0.86 | 2.03 | 1.06 |
| total | 3.73 | 2.62 | 3.31 | 2.31 | 4.23 | 2.94 |

The avdd current while converting at tt fell from 88.3 µA (5b0d42f) to 57.1 µA (2913c96), most of it in
the OTA (about 76 µA before, about 50 µA now: a 40 µA tail, 2.5 µA folding branches and 1 to 1.5 µA
bias legs). The goals of 2 µV and 50 µA are not reached. kT/C sets about 1.7 to 2.0 µV, and the
settling bound at the ff, 3.0 V crossing leaves no room for a shorter period.

### Power-down

pd is a dvdd input, high for power-down. A dvdd inverter (pd_input) turns it into run, which a level_up
carries to avdd, so a lost dvdd reads as power-down too. With run low the iref clamp takes iref from the
bias, every mirror and bias node is parked at the rail that keeps its devices off, the bias_ok delay
capacitor is cleared, Cint is shorted, the plate rests on vcm and osc is low. Nothing draws DC from inp,
refp or vcm, and iref may keep flowing into its clamp. The host holds the sequencer in reset while pd is
high.

| Corner | avdd current, pd high | avdd current, dvdd lost | Wake |
|---|---|---|---|
| tt | 19.7 nA | 21.5 nA | 2.22 periods |
| ss_cold | 15.8 nA | 18.4 nA | 2.23 periods |
| ff_hot | 39.2 nA | 30.6 nA | 2.20 periods |

The currents are read from a transient after the nodes settle (power_down bench), with the junction
leakage of every device, whose areas `benches/junctions.py` checks in the netlists that the benches
simulate. A wake is a power-up with the supplies steady. bias_ok rises again about 95 µs after pd falls,
and the period is within 1% of steady after 2.20 to 2.23 periods, or about 185 µs at tt (startup bench,
wake case, after 2 ms of power-down). At tt one 100 ms measurement (79.0 ms at P = 8, K = 15) takes
14.9 µJ from 3.3 V, and the wake before it 35 nJ more.

At tt the convert bench reads -2.015, 24.988 and 49.999 mV for inputs of -2, 25 and 50 mV, with vcm and
refp through 1 kΩ from one source and the thermopile returned to that source; before calibration the
readings depend on vcm's source impedance and on where the thermopile returns. The offset
period is about 83 µs and the full-scale period about 123 µs. No select changed while osc was high. The
first of the three results comes right after a power-up with iref 200 µs late. The convert bench runs
segments of one period and stops at the 19th osc rise to keep its transient short, while the host sets
P = 8 and K = 15 for a 100 ms measurement.

The crossings that no corner holds (ss at 85 C, ff at 3.0 V and 85 C, ss transistors with bcs passives
and the reverse, and avdd 3.6 V with dvdd 1.08 V) were run with `make crossings` on the tree of commit 8a079ac,
whose circuit and benches are those of 2913c96, and every row of each block's shortest bench, the convert bench's and the
power-down bench's included, was met there. The shortest half period is 12.25 τs at the ff, 3.0 V, 85 C
crossing and 12.36 τs at ss, 85 C, and the wake takes 2.17 to 2.25 periods. `doc/crossings.md` holds the
tables.

| Bench | Time | Note |
|---|---|---|
| whole `.ci/run` | 28.4 minutes on 8 cores | clean clone of commit f071e18, empty HOME, every block extracted; the clean clone of 2913c96 took 38.1 minutes with other simulations running beside it (load average 10 to 18) |
| convert | 344 s of CPU at tt with every block extracted, 329 s with schematic blocks (`rusage` of `signoff sim ... convert --corner tt --samples 0`, each in a run beside other simulations) | against a budget of 360 s. About 2.2 ms of simulated time, to the 19th osc rise |
| model | 175 to 230 s of ngspice CPU a corner, plus about 7 s of Python | most of it is the transistor run |
| startup | about 14 minutes a corner in the loaded sign-off | three power-up cases and a wake after 2 ms of power-down |
| power_down | about 3 minutes a corner in the loaded sign-off | |
| sequencer | about 2 minutes in the loaded sign-off | Icarus testbench and the reset test |
| flow | about 8 minutes in the loaded sign-off | OpenROAD flow on 2 cores and the timing at two corners |
| loop, ota_loop, bias_loops | seconds each | |
| comparator, charge_pump, bias, sampler, shifters | under 5 minutes each | |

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
bias, bias_loops, sampler, shifters, power_down, junctions, rules), and so do `make model CORNER=tt` (the block
simulations, the model and its transistor check), `make sequencer` (the Icarus testbench and reset
test) and `make flow` (the OpenROAD flow and its timing). `make layout` builds the GDS of the drawn core,
`make extracted` its merged extraction, `make pictures` the layout pictures, and `make crossings` the
crossing runs and `doc/crossings.md`, in about 40 minutes on five cores.
