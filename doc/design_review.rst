Design review
=============

The plan of the readout was read by reviewers who had no part in it. They worked concrete cases through
it by hand and reported only faults they could show. A second reading of the plan added findings 10 and
11, also worked by hand. Findings 12 to 17 came from the review of the first circuit on transistors.
The changes that followed (filtered pump gates, a sink reference of its own, two-period segments, the
merged extraction) were read once more by a reviewer who had no part in them, with scratch
simulations, which added findings 18 to 20. The split of the sequencer into a segment sequencer and a
period counter, and the model's choice of the segment length, were read by another reviewer with
Icarus probes and scripts, which added findings 21 to 24. The plan of the second charge budget and
power-down was read by one more reviewer with no part in it, by hand and with the model's own
functions, which added findings 25 to 29. The resized integrator, the faster bias_ok and power-down
entry and exit were read by a reviewer who had no part in them, with scratch simulations, which added
findings 30 to 36. Finding 37 came from a transient with slow supply ramps. Every fix below is in the
design, except where the fix column gives the reason for none. The last column names the run that
shows it.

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
       +2·Cs·50 mV/Ich (about +40 µs at tt). ``model``: ``period_error_pct`` (``model_agreement``).
   * - 2
     - An inverting level_down made osc low while the plate was on the input, so a select change moved
       the plate in the middle of a half period and -2 mV read as -2.84 mV.
     - high: conversion
     - level_down is non-inverting. The sequencer changes the selects on falling edges of osc only.
     - ``convert``: ``select_changes_high`` = 0 with the sequencer in d_cosim. ``sequencer``: the
       testbench checks that no select changes while osc is high.
   * - 3
     - The period figures left out the Cint·2h term (12 to 24 µs a half), so 100 ms held about 240
       periods a phase, not 330.
     - medium: noise margin
     - Every period figure carries Cint·2h, and segments are mirrored with P·K ≤ 120.
     - ``convert``: ``period_off_us``. ``model``: ``noise_uv``, with K sized for the slowest period.
   * - 4
     - The model took capacitances at their drawn values while cap_cmim moves ±10% with its corner and
       Ich does not, so the model period was off by -9% and +11% at the extreme corners.
     - high: model agreement
     - The model bench measures every capacitance by simulation at its corner.
     - ``model``: every capacitance from its caps deck at the corner; ``period_error_pct``.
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
     - Device sizes in the charge pump. ``model``: the pump's ``.noise`` through the segment sequence.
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
     - Project rows ``shifter_crossing`` (met) and ``startup_crossing`` (met) at
       ss, -20 C, 3.6 V, 1.08 V.
   * - 11
     - During an analog reset the unbiased comparator can wake high inside its hysteresis when bias
       arrives, and that false edge starts an offset segment 45 µs short, read as valid.
     - high: conversion
     - The reset forces the comparator output high and osc_hv low, so the first rising edge is a true
       crossing. The sequencer is reset whenever rst_n is low.
     - ``convert`` runs with iref 200 µs late and counts its first result, and fails on any osc edge
       while rst_n is low.
   * - 12
     - convert at ff_hot, mismatch sample 2 and startup at tt, ff_hot and the crossing stopped with
       "timestep too small". The node between a 1000 µm² pump reference device and its cut-off cascode
       floated and was pulled to −1.7 V by the channel's drain charge as the device turned on.
     - high: conversion, start-up
     - The reference devices have no cascode, the pump's device-to-cascode nodes carry 1 pF, the sink
       reference has its own feed, and the long transients take a 0.2 µs maximum step, under the
       comparator's 0.6 µs decision.
     - ``convert`` at every corner and its five mismatch samples, ``startup`` at every corner and
       ``startup_crossing``.
   * - 13
     - No run showed the margin of the bias block's local loops. The follower loops had oscillated
       with 1 pF.
     - medium: start-up, Ich
     - Bench ``bias_loops``: operating point first, then double injection at probes in each loop.
       The iref cascode loop stays below −48 dB.
     - Project row ``bias_loop_margin`` (≥ 60°), every corner.
   * - 14
     - The pump copied the noise of its 50 nA reference chain 1:1, so κ was about 1.7 against 0.3, and
       the charge current alone took about 2.1 µV of the noise budget per phase.
     - high: noise
     - The pump gates see the follower outputs through about 1 GΩ and 10 pF, bypassed while bias_ok is
       low, and the pump devices run at gm/Id near 4.5.
     - Project row ``charge_current_kappa`` (≤ 0.3, charge_pump ``.noise``), every corner.
   * - 15
     - Start-up took 2.93 periods at ss_cold against 3, two of them in the 200 µs bias_ok delay.
     - medium: start-up
     - The delay is about 140 µs, and the reference loop capacitors are split between the rails so the
       references settle within 1 mV in 40 to 80 µs.
     - ``startup`` and ``startup_crossing``. Project row ``pump_gate_capture`` (≤ 1 mV).
   * - 16
     - A convert run took 15 to 20 minutes of CPU, most of CI's time, and the extracted core adds
       one transistor per finger.
     - medium: CI time
     - Two-period segments, a stop at the 38th osc rise, one slow node per break-before-make line,
       no buffers in the decode, and the extraction simulated with its fingers merged.
     - ``convert`` CPU time in the README's bench table. The six-minute budget is not met.
   * - 17
     - level_up held its output high when dvdd dropped after its input was high, so rst_n did not
       read as low.
     - high: conversion after a dvdd loss
     - A dvdd-loss detector in level_up pulls the latch to its reset state.
     - ``shifters``: all inputs high, dvdd dropped fast and slowly, every output must fall within 20 µs.
   * - 18
     - At 3.0 V with bcs capacitors bias_ok rose 122 µs after iref, while the sink reference was still
       slewing. The filter then held the sink gate 1.4 mV low (Ich 0.65% low, 2.4% after a 100 µs iref
       dropout), decaying with 12 ms.
     - medium: start-up at a crossing
     - The loop capacitors at d_p and d_n are split between avdd and avss, so the references start
       near their level. The held error is now under 0.01 mV at every corner and at 3.0 V with bcs
       capacitors (scratch transients, together case).
     - Project row ``pump_gate_capture``, and the crossings ``ff_low`` and ``ss_bcs`` in
       ``make crossings``.
   * - 19
     - The startup bench takes its steady period from the last two periods of a 1.5 ms run, so an Ich
       error held by the 12 ms filter would pass unseen.
     - medium: verification
     - The capture itself is measured on the bias bench against the settled reference.
     - Project row ``pump_gate_capture``.
   * - 20
     - The pump's own flicker, weighted by the mirrored segment order, gives 0.6 µV at P = 2 but 3.1 µV
       at P = 20 and 6.3 µV at P = 40, against a 1.46 µV share. The RTL's default segment was 20.
     - medium at P = 20, high at P ≥ 40
     - The benches and the RTL default use P = 2. The model must compute this term from the
       ``.noise`` spectrum weighted by the segment sequence and choose P with it.
     - ``model``: P is chosen at the lowest total noise, pump flicker included (row 21).
   * - 21
     - The plan budgeted the count's quantisation at 0.75 µV a phase. Every boundary between two
       phases rounds into both, and reference to signal boundaries weigh twice at full scale, so with
       two-period segments a 100 ms measurement has about 200 such boundaries, quantisation alone is
       4.45 µV and the total 5.49 µV at ff_hot. The model also kept P fixed while its own table showed
       a lower total at longer segments.
     - high: noise
     - The model counts quantisation boundary by boundary and sweeps P over its legal range (1 to
       16), taking the lowest total within 100 ms. It chooses P = 10 and K = 10. The pump's flicker
       grows with P and is part of that total.
     - ``model``: ``noise_uv`` and ``segment_periods``.
   * - 22
     - Each corner sized K from its own slowest-period estimate, scaling the capacitors but not avdd,
       while the offset dump Coff·avdd is half of each half period. The three corners chose K = 26,
       27 and 29, and at wcs capacitors with avdd 3.6 V K = 29 takes 108.5 ms.
     - medium: measurement time, datasheet
     - Every corner sizes K for one fixed 165 µs mean period and fails if its own estimate of the
       slowest case (every MIM at wcs, avdd 3.6 V, Ich 5% low) is longer.
     - ``model``: ``measurement_slowest_ms`` and the bench's own check; the datasheet build fails
       when the corners disagree on P and K.
   * - 23
     - The period counter followed the segments on its own. A first osc rise within about 250 ns of
       reset release fell inside the counter's reset synchroniser, so the counter ran one period
       behind the selects until the next reset, and 25 mV read as 50 mV (P = 2, K = 1).
     - low: conversion after a reset released close to an osc edge
     - The counter takes each period's phase from sel_ref and sel_x, and each cycle's start from
       the segment sequencer's cycle_start, synchronised into clk.
     - ``sequencer``: nine cases with the first rise 20 to 300 ns after release.
   * - 24
     - P was taken by the segment sequencer at the first osc rise and by the counter two or three
       clocks later, so a P written in between split the two.
     - low: a register write right after release
     - Both parts hold P and K in latches that close at reset release.
     - ``sequencer``: three cases that change P or K right after the first rise.
   * - 25
     - Start-up counts steady periods, 1 + t_ready/Toff, with t_ready 140 to 147 µs from the bias_ok
       delay. Shortening Toff to about 70 µs for noise gave 3.04 to 3.14 periods.
     - high: start-up and wake
     - bias_ok comes about 95 µs after iref, the references being within 0.4 mV by then, and the
       scan holds 1 + t_ready/Toff ≤ 2.5 with Toff about 80 µs.
     - ``startup``: ``periods`` and ``wake_periods`` at every corner and in ``make crossings``;
       ``bias``: ``capture_mv``.
   * - 26
     - pd through a level_up reads as run when dvdd is lost, because the shifter's output falls, so the
       readout would sit in reset fully biased, about 87 µA.
     - high: power-down current
     - A dvdd inverter (pd_input) gives run = not pd, and the level_up carries run, whose fail-safe low
       is power-down.
     - ``power_down``: ``dvdd_loss_na`` and ``state_failures`` with dvdd removed while running.
   * - 27
     - Sizing the period for 12 τs at ff_hot gave 10.9 τs at ss_cold and 10.5 to 10.8 at the ff,
       3.0 V, 85 C, bcs crossing. The vint step is largest at 3.6 V, and the OTA term grows with the
       noise gain as Cint falls.
     - high: settling and swing
     - The scan holds settling at ss_cold and at the crossing, the step at 3.6 V against the ss_cold
       swing and scales the OTA term with 1/β. It chose Coff 0.51 pF, Cint 4.5 pF, Cs 22 pF and 55 nA;
       Coff is 0.53 pF after finding 30.
     - ``convert``: ``half_period_taus`` at every corner and in ``make crossings``; ``model``:
       ``noise_uv``.
   * - 28
     - Parked at the rails that keep them off, the 50 nA units slew 3 pF by about 1.5 V at wake (about
       90 µs), and a delay capacitor left charged releases the integrator onto railed references.
     - high: wake and pump capture
     - The bias parks whenever iref is absent (pd clamps iref), clears the delay capacitor and kicks
       d_p and d_n to mid-rail in the direction their followers drive. A late iref at power-up takes
       the same path.
     - ``startup``: wake case; ``bias``: ``capture_mv`` in its wake case; ``convert`` (iref 200 µs
       late).
   * - 29
     - P taken at the first osc edge, which comes about 145 µs after a wake release, so a host writing
       P = 0 in that window leaves the measurement hung with no flag.
     - medium: the sequencer's contract
     - P and K are held by latches that close at reset release, and reset_n is a clock of the flow.
     - ``sequencer``: P and K changed after release and a first rise 150 µs after it; ``flow``:
       ``unclocked_pins`` and ``unconstrained_endpoints`` at 0.
   * - 30
     - With Coff 0.51 pF the shortest half period was 11.92 τs at the ff, 3.0 V, 85 C, bcs crossing. The
       scan held vg's share g of the plate's distance at its tt value, and at ff_hot it is 0.41, not
       0.31, which lengthens τs.
     - high: settling
     - Coff is 0.53 pF and the period budget of P and K 135 µs; the crossing reads 12.25 τs. The scan
       still holds g; its 3% margin is what g's rise took.
     - ``convert``: ``half_period_taus`` (``sampler_settling``) at every corner and, in ``make
       crossings``, at the ff, 3.0 V and the ss, 85 C crossings.
   * - 31
     - After each dump the OTA slews vint with about 5 µA, the current of its folding branches, so vg
       needs about 10 µs to come back within 1 mV. The model took half the OTA's supply, a slew rate 5 to
       6 times too fast, and the notes gave the kick left on the plate as 25 to 31 mV where the resized
       circuit leaves 99 to 148 mV.
     - medium: model agreement, nonlinearity
     - The model reads the OTA's largest output current from its loop deck (vint held 0.2 V off vcm) and
       the kick left from the plate. No circuit change: the slew ends within about 6 µs of a half
       period of at least 39 µs, and the nonlinearity stays near 1 ppm against 150.
     - ``model``: ``slew_sink_ua``, ``slew_source_ua``, ``kick_left_mv``, ``nonlinearity_ppm``.
   * - 32
     - Figures of the design notes came from the model's prediction (nonlinearity under 0.4 ppm, 14.3 τs
       at ff_hot) and were not those of the resized circuit.
     - low: records
     - The design notes give the resized circuit's figures with the runs that made them, beside the
       scan's prediction.
     - ``model`` and ``convert`` at tt, ss_cold and ff_hot.
   * - 33
     - Each corner chose its own P, 6 at ss_cold and 8 at tt and ff_hot once Coff was 0.53 pF, so the
       datasheet had no one P and K to state, and a host cannot know its corner.
     - low: the host's settings
     - P = 8 and K = 15 are set for every corner. The model bench fails when the set P is more than 2%
       noisier than the corner's best (0.1% at ss_cold).
     - ``model``: ``segment_periods``, ``best_segment_periods``; the datasheet build fails when the
       corners disagree.
   * - 34
     - The datasheet had no pd pin, no rule for the host around power-down and no energy of a
       measurement.
     - low: records
     - The datasheet gives the pd pin, that the host holds the sequencer in reset while pd is high, the
       power-down current, the wake time and the energy of one 100 ms measurement with its wake.
     - datasheet build (``make datasheet``) and its tests.
   * - 35
     - At pd entry d_p reaches 3.49 V and d_n -0.13 V for a moment, because the kick plates move before
       the park switches have pulled the nodes to their rails.
     - low: junction stress
     - None: 0.19 V past avdd and 0.13 V below avss forward a junction far below its turn-on, for a
       moment, and the nodes end at their rails.
     - ``power_down``: ``state_failures`` and ``avdd_na`` after the nodes settle.
   * - 36
     - vg and vint float in power-down with Cint shorted, and no wake case held power-down long enough for
       them to drift on their leakage.
     - low: wake
     - The wake case of the startup bench holds pd high for 2 ms before it falls.
     - ``startup``: ``wake_periods`` (``wake``) at every corner and in ``make crossings``.
   * - 37
     - A 1 ms ramp, pd low, misses the start-up limit: bias_ok follows iref alone.
     - medium: start-up
     - None: the datasheet sets 10 µs ramps, else pd high.
     - ``startup`` and ``wake`` at 10 µs ramps; no slow ramp run.
