Design review
=============

The plan of the readout was read by reviewers who had no part in it. They worked concrete cases through
it by hand and reported only faults they could show. A second reading of the plan added findings 10 and
11, also worked by hand. Every fix below is in the design. The last column names the run that shows it;
"pending" means the part that will show it is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Coff hung on the complement of osc_hv while the plate moved to the input on the rising edge, so
       the two dumps cancelled in part and the shortest half period fell to 10 sampler time constants
       at ff, 3.0 V, 85 C.
     - high: model agreement, settling
     - osc_hv is the net that drives Coff, and the plate is on the input while osc_hv is high, so both
       dumps push vint the same way.
     - ``convert``: ``period_step_us``, the 50 mV period less the offset period, must be near
       +2·Cs·50 mV/Ich (about +40 µs at tt). ``model_agreement`` pending.
   * - 2
     - An inverting level_down made osc low while the plate was on the input, so a select change moved
       the plate in the middle of a half period and -2 mV read as -2.84 mV.
     - high: conversion
     - level_down is non-inverting. The sequencer changes the selects on falling edges of osc only.
     - ``convert``: ``select_changes_high`` = 0 with the sequencer in d_cosim. Sequencer testbench
       pending.
   * - 3
     - The period figures left out the Cint·2h term (12 to 24 µs a half), so 100 ms held about 240
       periods a phase, not 330.
     - medium: noise margin
     - Every period figure carries Cint·2h, and segments are mirrored with P·K ≤ 120.
     - ``convert``: ``period_off_us``. Model noise row pending.
   * - 4
     - The model took capacitances at their drawn values while cap_cmim moves ±10% with its corner and
       Ich does not, so the model period was off by -9% and +11% at the extreme corners.
     - high: model agreement
     - The model bench measures every capacitance by simulation at its corner.
     - Pending (model bench).
   * - 5
     - The loop bench had no DC operating point, because vg sees only capacitors and the pump, and it
       tested only the plate on vcm. With the plate on inp the feedback factor rises to about 0.76.
     - high: phase margin
     - A bench-only 1 GH inductor across Cint closes DC, the operating point is checked before the
       AC run, and both plate positions are measured.
     - ``loop``: ``phase_margin_deg``, the lower of the two positions.
   * - 6
     - With iref 200 µs late the OTA railed vint and the first edge came 3.9 to 4.5 periods after iref.
     - high: start-up
     - A transmission gate shorts Cint while rst_n or bias_ok is low, and rst_n is taken as low while
       dvdd is absent.
     - ``startup``: cases together, iref late and dvdd late.
   * - 7
     - A 10 MHz clock in the whole-circuit transient cost 0.8 to 0.9 million time steps a run.
     - medium: CI time
     - The sequencer runs in d_cosim on osc edges only, and periods are measured on osc.
     - ``convert`` CPU time, on a 300 µs slice and the whole run, in the README.
   * - 8
     - No simulation gave the charge-current noise, and its flicker is not cancelled by the
       alternating halves.
     - medium: noise
     - Source and sink W·L ≥ 1000 µm² each, and the segments run offset, reference, signal, signal,
       reference, offset.
     - Device sizes in the charge pump. Model noise row pending.
   * - 9
     - gm ≥ 0.5 mS is out of reach with a 40 µA tail in weak inversion at 85 C.
     - low
     - The budget reads gm ≥ 0.38 mS at ff_hot.
     - ``loop`` at ff_hot.
   * - 10
     - Level shifters at avdd 3.6 V with dvdd 1.08 V at ss and -20 C: a thick-oxide NMOS with under
       0.3 V of overdrive must overpower a PMOS driven by the full avdd, and no corner pairs these.
     - high: conversion, start-up
     - The shifters are sized for that crossing.
     - Project rows ``shifter_crossing`` (met) and ``startup_crossing`` (pending, the run stops) at
       ss, -20 C, 3.6 V, 1.08 V.
   * - 11
     - During an analog reset the unbiased comparator can wake high inside its hysteresis when bias
       arrives, and that false edge starts an offset segment 45 µs short, read as valid.
     - high: conversion
     - The reset forces the comparator output high and osc_hv low, so the first rising edge is a true
       crossing. The sequencer is reset whenever rst_n is low.
     - ``convert`` runs with iref 200 µs late and counts its first result, and fails on any osc edge
       while rst_n is low.
