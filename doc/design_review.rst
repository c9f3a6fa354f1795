Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Nine findings came out of it. The plan was fixed for each, and the table below
keeps the failing case, the fix and the run that now covers it. A run named here is a bench of
``signoff/luzdriftsar.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start held high, a sample at 1.4 V followed by one at 0.4 V. The top plate jumps by
       0.96 V when the bottom plates return to vin, and a 10 uA second stage needs about
       510 ns to slew it back against 375 ns of auto-zero, so about 250 LSB stay on top at
       sampling.
     - serious
     - Track starts at cycle 14, right after the last decision, which gives five cycles of
       auto-zero. The second stage runs at 24 uA. Top and cref are held at vrefn in power-down.
     - ``levels`` (back to back, start high, low and high levels alternating, vin changed as
       done rises) at every corner, and ``wakeup`` (vin moved across the range while pd is
       high, both ways) at every corner.
   * - 2
     - A capacitor on the first-stage output, meant as compensation, brings the auto-zero
       loop's phase margin from 68 degrees to 35 degrees at 0.2 pF, because top and cref
       already set the dominant pole.
     - serious
     - No capacitor on the first-stage output (15 fF of wire). A 600 kOhm shunt is switched
       across it during auto-zero to lower that stage's gain.
     - ``az_loop``, an .ac return-ratio run with the real DAC array through its switches and
       the 2 kOhm source, at every corner.
   * - 3
     - code loaded and done raised at the same edge, so a receiver clocked by done has no
       set-up time.
     - moderate
     - code is loaded at cycle 14 and done is high in cycle 15.
     - ``make test-logic`` (rtl/tb_sar_ctrl.sv checks the cycle of each output), and the read-out
       of every whole-converter bench, which samples code in the middle of done.
   * - 4
     - The latch evaluates on every falling edge, also in track, so its precharge edge
       coincides with az opening and kicks about 0.35 mV onto top, which is stored as offset.
     - moderate
     - The latch is held in precharge from cycle 14 to cycle 3.
     - ``make test-logic`` checks that latch is low from cycle 14 to cycle 3. ``offset`` keeps the
       latch idle through auto-zero.
   * - 5
     - The preamplifier has no vrefn port, so cref ends on vss. The latch has no power-down
       input, so its clock buffer sits at mid-rail while the logic rail is down.
     - moderate
     - vrefn is a preamp port and cref returns to it. rst is a latch port and clamps its clock
       low.
     - The netlists ``cells/preamp.spice`` and ``cells/latch.spice``. ``powerdown`` at ff_hot.
   * - 6
     - The clamps release with pd while the logic's outputs are still undefined, so a bit can
       close both its vrefp and vrefn switches at ff_hot. Ideal bridges could not show it.
     - moderate
     - Every clamp follows rst, which logic_header holds until vddl is up. Each logic output
       reaches its analog net through a sky130_fd_sc_hd__buf_2 on vddl.
     - ``wakeup`` at every corner, whose power-down and release run through the buffers on
       vddl. ``powerdown`` at ff_hot.
   * - 7
     - With the logic rail down, code and done float, and a sequencer that reads code after
       raising pd loses it.
     - moderate
     - Pull-downs on the vdd domain in logic_header hold code and done low while pd is high.
     - ``wakeup`` prints ``pd_outputs_v``, the highest level on code and done during the first
       power-down (8 mV in ``signoff sim signoff/luzdriftsar.toml wakeup --corner tt``). No row
       bounds it.
   * - 8
     - With one LSB at 1 V / 1020, vin = 1.4 V gives code 1020, so a linearity run that stops at
       1.4 V finds codes 1021 to 1023 missing.
     - moderate
     - The input range is 0.4 V to 1.403 V, and the linearity runs of the model drive vin from
       0.39 V to 1.41 V.
     - The model's ``dnl`` bench, not built yet and listed in ``signoff/pending``. ``transfer``
       stays inside the range (code centres 6 to 1014).
   * - 9
     - The dnl bench ran the comparator's offset and noise runs before each of its 150 model
       runs, and the faults replay their rows at every corner, so CI came to 35 to 43 minutes.
     - moderate
     - The dnl bench uses only the DAC capacitances of its sample. Faults are aimed at short
       rows.
     - The fault on ``subdac_step`` (one minute a corner). The CPU time of each bench is kept in
       the design notes.

Review of the first release
---------------------------

The landed netlists, benches and the logs of a whole sign-off run on a clean clone were read at
each corner. The table keeps each fault with its repair in the second release. A run written as
``sim BENCH CORNER`` is ``signoff sim signoff/luzdriftsar.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``levels`` misses by 16.5 LSB at ss_cold, and ``restore`` leaves 24 mV on top 400 ns
       after vin rises by 0.98 V. The class-A second stage under common-mode feedback gives half
       its tail (about 9 uA) to the 5.1 pC.
     - serious
     - Partly mended. Both tails were also in triode at ss_cold, and the auto-zero switches were
       below threshold at mid-rail. With the tails and switches resized, ``restore`` leaves
       2.03 mV at ss_cold and 0.51 mV at tt. A slew boost that turns itself on met the restore
       in auto-zero but drove both outputs to a rail in the trials (``levels`` 263 LSB at
       ss_cold) and was taken out. The boost gated by az is a change of the architecture,
       reviewed below (B1 to B6) and not built yet.
     - ``restore`` and ``levels`` at every corner. Both stay in ``signoff/pending`` with their
       figures.
   * - R2
     - The trial-phase gain is 18 at ff_hot against 72 at tt, because the first-stage outputs
       follow the beta multiplier's current times the load resistors and put the lvt input pair
       in triode.
     - serious
     - The first-stage load is 40 kOhm on an lvt nfet diode, which tracks the second stage's
       Vgs, and the input pair is 48/0.5 in weak inversion. The trial-phase gain is 53.2, 52.7
       and 50.9 at tt, ss_cold and ff_hot, and 44 to 59 at the crossings (a spread of 1.33).
     - ``noise`` (``trial_gain``) and ``offset`` (``offset_gain``) at every corner, and
       ``make crossings``.
   * - R3
     - The offset bench drops samples whose decision starts high (9 of 30 at ff_hot), and its
       60 decisions a run measure the comparator's history, since at ff_hot a decision depends on
       the ones before it.
     - serious
     - One decision a run, timed as the first trial of a conversion, from the auto-zero
       operating point. Two runs 0.8 mV either side of the trip that the preamplifier's output
       predicts, or at +-12.8 mV where that window holds none, must decide opposite ways or the
       sample fails, then halvings to 0.05 mV. ``offset_gain`` is printed beside each offset.
     - ``offset``, 30 samples a corner, every sample measured or failed.
   * - R4
     - Noise at ff_hot is 0.43 mV rms against 0.35 mV, from the gain collapse of R2.
     - moderate
     - Mended by R2 in the circuit. The bench prints each of its parts and adds the latch's own
       noise over the trial-phase gain as a bounded estimate.
     - ``noise`` at every corner, and ``make crossings``.
   * - R5
     - The preamplifier's second operating point (top and cref near 1.4 V, input pair off) is
       listed, but no bench starts there.
     - moderate
     - ``second_state`` starts the preamplifier in that state under the converter's own
       power-down release. The rst clamps leave it at every corner, and awake the redesigned
       preamplifier leaves it within 1 us.
     - ``second_state`` and its row ``preamp_leaves_second_state`` at every corner.
   * - R6
     - A new user needs four commands before the converter runs.
     - moderate
     - ``make levels`` installs, builds and runs the converter at typical, and ``make test``
       installs, builds and runs the tests. tools/setup.sh runs once through a stamp file.
     - Both commands on a fresh clone.

Review of the az-gated slew boost
---------------------------------

The slew boost of R1, gated off by the existing azp and azn while az is low, was reviewed before
it is built, against the specification and the plan, by working its worst cases by hand. No
circuit was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The gating pfet had its gate on azn and the gating nfet on azp. azp equals az, so both
       conduct while az is high. The boost would be held off through track and left free in the
       trials, which brings back both known failures.
     - serious
     - The pfet's gate goes on azp and the nfet's on azn. Power-down then holds both mirrors off.
     - ``restore`` and ``levels`` at every corner once built.
   * - B2
     - The proposal builds on a first stage with a 56 kOhm load, which puts the input pair in
       triode at ff, 1.7 V, 70 C (gain 16.9, noise 0.408 mV).
     - moderate
     - Build the gating on the present first stage (46 kOhm, second-stage pair 2/1.25), with the
       second-stage tail at 20 uA to pay for the detector's 4 uA. The detector costs about
       2 degrees of margin at ss_cold (63.5 degrees now), which must be measured.
     - ``az_loop``, ``noise``, ``restore`` and ``offset`` at every corner and at ff, 1.7 V, 70 C.
   * - B3
     - The proposal has no figure at any crossing, and the boost current follows the bias
       current, which is lowest with passives high while the charge is largest there.
     - moderate
     - Run restore, az_loop and noise at the three crossings and keep each as a row, or list it.
     - ``make crossings``.
   * - B4
     - No bench shows the second stage's common-mode loop stable. By hand its gm is about
       210 uS, which crosses near 170 MHz on the 0.2 pF of the trial phase against a cmfb pole
       of 6 to 20 MHz. A dominant cmfb pole would need about 5.6 nF.
     - moderate, present before the boost
     - Cut the loop's gm to about 10 uS or less in the trial phase, or use a scheme that does not
       load the outputs differentially. Add an .ac of the common-mode loop with az high and low
       as a stability row. Built without the boost: the trial phase turned out to carry about
       50 fF of common-mode load, so gm alone could not serve both phases, and a 1 pF Miller
       capacitor from sense to cmfb with 0.7 pF on cmfb sets a local loop near 30 MHz.
     - ``cm_loop`` and its rows ``cm_phase_margin_az`` and ``cm_phase_margin_trial`` at every
       corner, and ``make crossings``.
   * - B5
     - The az falling edge is not a common-mode kick, because the dummies on outn match only
       drain capacitance. About 0.23 fC differs, at most 0.044 mV on top by hand.
     - minor
     - No circuit change.
     - The mean of ``offset``.
   * - B6
     - ``restore`` holds az high, so it cannot show the boost's turn-on when az rises, about
       2.5 ns to 10 ns by hand.
     - minor
     - No circuit change. ``levels`` at ss_cold is the acceptance run.
     - ``levels`` at ss_cold.

Checked and found sound by hand: the boost is free in every track and gated from the sampling edge
through the last trial, the gating devices hold every mirror off in the trials, the detector's
mismatch (about 7 mV against a trip near 40 mV) gives no false boost, the az buffers gain 3% to 7%
of load, and the active power stays near 125 uW against 150 uW.

Review of the third release
---------------------------

The landed netlists, the layout script, the model and its benches and a whole CI run on a clean
clone were read, and the miss of ``levels`` at ss_cold was traced on short decks of the whole
converter that saved the plates, top, cref and the preamplifier's nodes at each sampling edge.
The table keeps each fault with its repair in the fourth release.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - 505 after 690 reads 520 at ss_cold. The regular-threshold sampling gates have 0.8 V of
       drive at mid-rail at 1.7 V and -20 C, so b7's gate is 42 kOhm near 0.93 V and its plate
       settles with a time constant of about 100 ns, and the plates are 12 mV to 16 mV off when
       az falls.
     - serious
     - nfet_01v8_lvt at the same width and pfet_01v8_lvt at 0.35 um, 2.3 times as wide. b7 peaks
       at 1.01 kOhm at ss_cold, and the largest plate time constant is 3.5 ns. The off gates'
       leakage moves the held plates by at most 2.8e-4 LSB.
     - ``switches`` (gate resistance of every bit over 0.39 V to 1.41 V, and row
       ``hold_leakage``) at every corner and ``make crossings``. ``levels`` at every corner.
   * - T2
     - The vcm divider carries 2.5 nA at ss_cold. A full-scale step kicks vcm by 95 mV through
       the CMFB pair's gate, and the common mode of top and cref, still moving at sampling,
       pulls 2.5 mV to 3.1 mV out of vin through the 2 kOhm source.
     - serious
     - A divider of two lvt pfets of 1/4 (0.42 uA at ss_cold, 1.26 uA at tt): the kick is
       4.9 mV and vcm is within 0.07 mV at every sampling edge. The CMFB degeneration went from
       15 kOhm to 10 kOhm with 0.85 pF on cmfb, so that the common mode settles faster in
       auto-zero with 60 degrees or more in both phases.
     - ``levels`` and ``sampled_error`` at every corner, ``cm_loop`` at every corner and
       ``make crossings``, ``active`` at tt.
   * - T3
     - ``restore`` reads top - cref alone, at levels where the gates are strong, so it passed
       while the plates missed.
     - moderate
     - ``sampled_error`` prints, at each sampling edge, the plates weighted by their bits
       against vin at the pin (with vin at the array) and top - cref against its settled value,
       referred to the input, for steps into mid-scale from both ends and into the level of the
       largest plate time constant. Own row at most 0.25 LSB. ``restore`` is no longer a
       bench, and its target is the top - cref part.
     - ``sampled_error`` at every corner and ``make crossings``. With ff and passives high it
       reads 0.340 LSB after three recorded attempts, listed in ``signoff/pending``.
   * - T4
     - The model forces top to its auto-zero level when az rises and samples vin through an
       estimated 250 Ohm, so it signs SNDR at ss_cold while the transistors miss there, and
       its agreement on code centres cannot see less than half an LSB.
     - serious
     - Each main plate settles towards vin through 2 kOhm and its own gate, with the gate's
       resistance at that level from the ``switches`` deck, and top relaxes towards its
       auto-zero level with a time constant from the restore deck, both run inside the bench at
       its corner. ``levels`` also prints each level's sampled value, from the code and the
       top-plate residue after the last trial, for the transistors and the model.
     - ``levels`` (``model_diff_lsb`` and ``sampled_diff_lsb``, own row
       ``model_sampled_agreement`` at most 0.5 LSB, 0.1 LSB since F3) at every corner, ``sine`` and
       ``dnl``.
   * - T5
     - The top and sub straps sit 8.6 um apart, just beyond Magic's 8 um halo. With a wider
       halo sub to top is 2.34 fF instead of 0.78 fF, and the array's step error is 0.21, 0.17
       and 0.26 LSB against 0.1 LSB.
     - serious
     - A vss shield strap midway in each gap. Sub to top is 0.78 fF with the default halo and
       0.80 fF with 200 um, and the step error 0.033 and 0.024 LSB at tt. The planted layout
       fault is now the shield left floating, since the sub rows at the main row gap now short
       to the shield.
     - ``array`` in CI (``signoff/dac_array.toml``), ``make array-halo`` once, recorded in the
       design notes, and the fault ``shield_floating``.
   * - T6
     - The dnl bench finds transitions on a ramp of 16 steps an LSB, the sine bench runs on
       nominal units while the documents say otherwise, ``array.sp`` divides the mid-scale step
       error by the ratio under test, and the design notes call a met hold slack a miss.
     - moderate
     - DNL from transitions found by bisection to 0.0078 LSB. The sine bench draws the units
       with the run's seed. The mid-scale step error is divided by a quarter of b0, and the notes' wording
       is corrected.
     - ``dnl`` and ``sine`` at every corner, ``array``, tests/test_measure.py.

Review of the fourth release
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Full-scale steps 500 ns before the sampling edge: 0.497 LSB at tt, 1.01 LSB at ss_cold.
     - serious
     - Preset of top and cref to a replica of the vcm divider in idle and cycles 14 to 0.
     - ``sampled_error`` and its mismatch row at every corner, benches/crossings.toml.
   * - F2
     - top fell to -0.12 V at ff, 1.7 V, 70 C before the first trial.
     - serious
     - The MSB trial is loaded with the sampling edge.
     - ``sampled_error`` prints top's lowest and highest level.
   * - F3
     - The model had no source drop, and its agreement row could not fail.
     - serious
     - Drop and residue tabulated from the sampled-error deck; row held to 0.1 LSB.
     - ``levels``; a copy without the track phase read 0.304 LSB.
   * - F4
     - hold_leakage read driven nodes.
     - moderate
     - Row float_drift on top - cref and sub with the first trial held.
     - ``sampled_error`` and its mismatch row.
   * - F5
     - vin's power-down current was not given.
     - minor
     - ``switches`` prints it at both ends of the range.
     - ``switches`` at ff_hot and with ff at 1.7 V.

Review of the preset
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - vres floated to 0.08 V at ff_hot between presets, and the off switches leaked onto top
       - cref (0.095 LSB, 0.119 LSB in a mismatch sample).
     - serious
     - A 1x keeper on vres and longer switch channels.
     - ``float_drift`` and ``float_drift_mismatch``.
   * - P2
     - A vin step in cycle 14 reached the plates before the preset (0.268 LSB in a mismatch
       sample with ff and passives high).
     - serious
     - Preset from the edge into cycle 14.
     - ``sampled_error`` with two early full-scale steps.
   * - P3
     - Benches instantiated the preamplifier without the preset port.
     - moderate
     - Every deck drives preset; offset follows the converter's sequence.
     - Every block bench.
   * - P4
     - The replica draws about 35 uA while idle.
     - minor
     - Idle current given in the datasheet (Wake-up): 97 uA at tt with the replica on, 66 uA in
       the trials.
     - ``wakeup`` at tt, commit f7ffa6e.
   * - P5
     - Proposal text gave vcm and the replica current inaccurately.
     - minor
     - Corrected in the design notes.
     - None.

Review of the logic's power
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Routed logic with its SPEF drew 31.0 uW at tt, so active power read 164.3 uW.
     - serious
     - Gated clock for code, clkbuf_2 tree, no flow port buffers.
     - ``active`` at tt, 147.1 uW.
