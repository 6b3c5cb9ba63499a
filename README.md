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

RESULTS_TABLE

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
