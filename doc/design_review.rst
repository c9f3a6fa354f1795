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
