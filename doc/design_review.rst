Design review
=============

The plan was reviewed once before design work, by reviewers who had no part in it and who
worked concrete cases through it by hand. A second reading of the plan added three cases
(S1 to S3). Each finding below names the test or run that covers it and its status. A finding marked *open* has its test listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The POR had nothing to set its level; a Vt-based threshold moves from 1.50 V (ss_cold) to 0.77 V (ff_hot)
     - serious
     - A res_high_po tap of the rail against an nfet_01v8 diode near its zero-TC density, then a Schmitt trigger, with the MOS-capacitor delay on release only
     - ``por`` at the three corners (in CI). ``make crossings`` runs it at ss 125 C and ff -40 C, with 16 samples: 1.181 to 1.247 V (``doc/crossings.md``)
   * - R2
     - Below about 1.33 V at ss_cold the reference starves, vref falls under the tap and ``cmp`` reports a good rail while ``por_ok`` is still high
     - serious
     - ``ref_ok``, a current sense of the loop with a canary branch that leaves saturation first, is ANDed into ``rst_n``. ``cmp`` is forced low whenever ``nbias`` is missing
     - ``sim`` at every corner (in CI); ``events`` holds ``rst_n`` after a dip to 1.28 V. ``fall`` runs the slow fall from 1.5 to 0.9 V at every corner and prints the rail at which ``cmp``, ``ref_ok``, ``por_ok`` and ``rst_n`` fall (row ``slow_fall_hold`` at ss_cold, -40 C and 27 C, in CI)
   * - R3
     - At 1.40 V and ss_cold a pfet_01v8 diode load leaves the pair no Vds, and pass gates at 0.75 to 0.96 V barely conduct
     - serious
     - pfet_01v8_lvt loads, lvt transmission gates with a native nfet_03v3_nvt in parallel. Long-device thresholds measured first (``doc/device_survey.md``)
     - ``comp_block`` (``bench/extra.toml``) prints the pair's Vds at 1.40 V (402 mV at ss_cold, schematic, a ``signoff sim`` run with a stand-in bias) and the switch settling
   * - R4
     - The reference's pfet-diode branch needs 1.25 to 1.35 V at ss_cold, leaving little for the 2 % line row at 1.40 V
     - serious
     - Weak-inversion 10/4 pfet mirrors, one diode a branch
     - ``ref_line`` at every corner (in CI) prints the Vds margins at 1.40 V
   * - R5
     - A 150 ppm/C box still allows a 36 mV excursion at one end, and the res corner moves the zero-TC point
     - serious
     - Drift budgeted as the change from 27 C at each end (1.2 % at most). The reference diode runs below its zero-TC density with a series res_high_po, since the loop current rises with temperature
     - ``ref_tc`` prints ``dev_cold_pct`` and ``dev_hot_pct`` at every corner (in CI), then ``trip`` at ss_cold and ff_hot
   * - R6
     - A search trial is shorter than the first stage's recovery from a wrong large trial
     - serious
     - Each trial gives the comparator 4 us before the first synchroniser flop samples ``cmp`` (6 clocks a trial)
     - ``comp_block`` checks ``cmp`` 4 us after a full-scale wrong trial; ``cal`` at every corner with 20 samples (in CI)
   * - R7
     - A one-sided residual of up to 1 LSB that grows with temperature when the units track nbias
     - serious
     - Half-LSB shift while ``cal_en`` is high; unit currents of vref over a res_high_po, so the LSB is a resistor ratio times vref
     - ``dac_steps`` (``bench/extra.toml``, 20 samples a corner, schematic) prints the step errors, LSB, spans and shift: largest step error 0.27 LSB, spans at least +21.1 and -22.7 mV and above five sigma of the code-16 trip at every corner (``doc/notes_comp_dac.md``). ``cal`` in the models configuration and ``offset_after_cal`` on the extracted bm_dac (in CI). The plan's unit sigma of 1 % is not met: the unit current spreads with a sigma of 2.4 to 3.5 % (open)
   * - R8
     - Hysteresis on before calibration can lift the uncalibrated rising trip above 1.62 V
     - serious
     - Hysteresis enabled by ``cal_done`` only
     - ``cal`` measures the raw trips with hysteresis off; ``trip`` prints the rising trip. Row ``ramp_1v62_release`` ramps to 1.62 V at ss_cold over 16 mismatch samples (in CI)
   * - R9
     - Hysteresis that tracks kT/q spends its window over the corners
     - serious
     - Hysteresis current of vref over a res_high_po, against a tail whose gm follows the reference resistor
     - ``trip.hyst_mv`` at every corner (in CI)
   * - R10
     - With the pfet gate bypass to vss, a 0.4 V step starves the bias and vref falls under the tap
     - serious
     - ``pbias`` bypassed to vdd, ``nbias`` and vref to vss
     - ``sim`` prints ``vref_step_min_v`` and ``tap_step_v`` through the step at every corner (in CI). Row ``step_vref_margin`` takes the margin of vref over the tap from 1 us after assertion, over 8 samples at ff_hot (in CI)
   * - R11
     - CI needs 110 to 140 CPU minutes, about an hour on 2 cores
     - minor
     - Clock stopped after calibration, 1 ms ramp only in ``make sim``, two trip runs a corner, the fault on ``por``
     - CPU time per bench in the README's CI note
   * - S1
     - The sequencer ignores ``ref_ok``, so it can calibrate on a starved reference during a pause at 1.30 V or a dip in the search
     - serious
     - A low ``ref_ok`` restarts the whole sequence asynchronously until ``cal_done`` is set
     - ``pause`` at every corner (in CI, rows ``no_search_on_starved_ref`` and ``pause_release``); the dip during the search is a case of the Icarus bench (``logic``)
   * - S2
     - After a brown-out above the POR threshold, reset may release below the trip while vref recovers
     - serious
     - The rising edge of ``ref_ok`` is delayed by about 30 us with a current into a MOS capacitor, with no clock
     - ``events`` at every corner (in CI, row ``dip_release_hold``)
   * - S3
     - A 100 ns step from 1.98 to 1.62 V inside the operating range pulls ``ref_ok`` low and resets the controller
     - serious
     - ``ref_ok`` filters low pulses shorter than about 2 us with a poly resistor into a MOS capacitor
     - ``events`` at every corner (in CI, row ``range_step_no_reset``)

Review of the first whole circuit
---------------------------------

One reader who had no part in the first whole circuit read its netlists, benches, notes and CI
figures, and ran some cases on the schematic. Each finding names its test. "Shown to fail" means
that the row was run once outside CI on a copy of the project with the fix taken out by the
patch named (``tests/faults/``), and the figure it gave is quoted. All figures in this table are
from the schematic, from ``signoff sim`` runs of 2026-12-25 on the sources of commit c3b1d12,
before the comparator's hysteresis path was resized for R20. The README's results give the
same rows on the current sources.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R12
     - ``sim`` and ``events`` took their hold from fixed times that missed the step and the dip, and at tt and ff_hot the 1.28 V dip starves nothing
     - serious
     - Hold windows start 1 us after ``rst_n`` falls and run to the end. The dip stays at 1.28 V, which lies between the POR's fall (1.248 V) and ref_ok's trip (1.296 V) at ss_cold (``fall``). At tt and ff_hot ref_ok trips at or below the POR, so no such rail exists there, and the dip there shows only the hold inside the band
     - Rows ``brownout_hold`` and ``dip_release_hold`` at every corner (in CI). ``fall`` prints both levels per corner. Not shown to fail: with ``out_no_ref_ok.patch``, which takes ``ref_ok`` out of the reset gate altogether, ``dip_release_hold`` was still met at ss_cold (11 uV), because ``cmp`` stayed low through the starving dip and after the return to 1.48 V. At the nominal corner the row therefore rests on the comparator as much as on ``ref_ok``, and the patch that removes only ``ref_ok``'s release delay was not run
   * - R13
     - At 1.30 V the tap lies below vref, so the starved-reference pause passed with or without the restart
     - serious
     - The pause is now at 1.35 V, where ``cmp`` rises during the reference's start at ss_cold and ff_hot (``pause_cmp_max_v``). A dip into a running search is a circuit bench (``search_dip``), to 1.28 V at ss_cold and 1.10 V elsewhere
     - Rows ``no_search_on_starved_ref``, ``starved_pause_mismatch`` (8 samples, ss_cold) and ``dip_search_*`` (in CI). Shown to fail with ``seq_no_ref_restart.patch``: at ss_cold the search ran at a 1.3495 V rail during the pause (``no_search_on_starved_ref`` missed), and ``search_dip`` started no new search, so ``dip_search_restart`` had no value
   * - R14
     - The reset hold on the 100 us ramp was met by the sequencer's timing alone
     - serious
     - ``ramp_hold`` goes on after calibration: a fall to 1.28 V that keeps ``cal_done`` at ss_cold, then a re-ramp at the same rate, printing ``por_ok``, ``ref_ok``, ``cmp`` and ``rst_n``; ``rst_max_v`` covers both ramps
     - Row ``reset_hold_on_ramp`` (16 samples, ss_cold, in CI): at most 0.25 mV. In 14 samples ``cal_done`` was kept through the fall, and in 2 the POR fell at 1.28 V. On the re-ramp ``cmp`` stayed below 21 uV and ``ref_ok`` below 82 uV in every sample, so either alone holds reset there. No patch was run against this row, because taking out one of the two would not make it fail
   * - R15
     - No bench showed a normal recovery
     - serious
     - None needed in the circuit
     - ``recover`` at every corner with the clock running (in CI): a brown-out to 1.40 V and back (rows ``brownout_recovery_*``, ``brownout_no_recalibration``) and a 20 us dip to 0.8 V (rows ``dip_recovery_hold``, ``dip_recalibrates``, ``dip_recovery_release``)
   * - R16
     - Whole-circuit benches ran at mid code, not at the trimmed code
     - moderate
     - ``bench/whole.spice`` ties the trim pins to the code that ``trip`` picks for the corner (9, 8 and 10 at tt, ss_cold and ff_hot with bm_ref, bm_comp and bm_dac extracted; 10, 8 and 10 on the schematic of commit c3b1d12). ``trim`` and ``trip`` set their own codes
     - Row ``step_vref_margin`` (8 samples, ff_hot, in CI): 53.8 to 93.3 mV. The fix is in the benches, so no patch was run against it
   * - R17
     - Figures could come from a run that never calibrated, and trips came from ``cmp``
     - moderate
     - ``cal``, ``iq`` and every new whole-circuit bench print their figures only when ``cal_done`` is high. ``trip`` takes both trips from ``rst_n``
     - The rows as they stand (in CI). The fix is in the benches, so no patch was run against it
   * - R18
     - Codes 0 and 15 moved the trip by -11.3 % and +9.8 %
     - serious
     - Trim segments sized for steps of 1/69 of the code 8 trip
     - Rows ``trim_span_high`` and ``trim_span_low`` at every corner (in CI). Planted fault ``div_short_span.patch`` (the lengths of 1/75 steps) gave +9.82 % at tt and is a ``[[fault]]`` in CI
   * - R19
     - A change of temperature after calibration is untested
     - moderate
     - Measured first, as planned
     - ``make drift`` (``bench/cal_drift.py``, 8 samples at ss and ff, each sample trimmed at 27 C, outside CI): falling trip 1.4839 to 1.5151 V, within 1.45 to 1.55 V in every sample, so the comparator was not changed for it. With one fixed code for every sample a run on an earlier commit put one sample at 1.5532 V, which the trim at test takes out. Results in ``doc/notes_whole_circuit.md``
   * - R20
     - Hysteresis over mismatch spread from 34 to 54 mV at the rail at ss_cold
     - serious
     - Every unit of the hysteresis current path is 2/20 instead of 2/8, two source units feed a two-unit diode, and the resistor is 30 segments of 75 um (2.27 Mohm). Over 20 samples at ss_cold the rail-referred hysteresis went from 34 to 54 mV to 26 to 41 mV (``doc/notes_comp_dac.md``)
     - Row ``hyst_mismatch`` on the 20 samples of ``cal`` at every corner (in CI). With the sizes before the fix (commit 055003b, a run of that commit rather than a patch) the same bench gave up to 54.3 mV at ss_cold, outside the row
   * - R21
     - Sizing comments that the numbers contradicted
     - minor
     - Comments in ``bm_div``, ``bm_out`` and ``bm_ref`` rewritten to what the runs show
     - Read
   * - R22
     - ``make test`` stopped on a missing pytest
     - minor
     - The target installs ``requirements.txt`` when pytest is missing, and says so
     - ``.ci/run`` and ``make test`` on a fresh clone with an empty HOME
   * - R23
     - ``sim_slow`` printed a negative release time
     - minor
     - The release is measured from the rail's crossing of the rising trip, found on the same run, at the trimmed code
     - ``make sim`` at the three corners
   * - R24
     - On a slow ramp reset was released inside the hysteresis band
     - serious
     - After the search the sequencer puts the DAC at code 31 while ``cal_done`` switches the hysteresis on, which holds ``cmp`` low anywhere inside the band, and restores the found code 2 clocks later. ``cmp`` must then rise through the rising trip
     - Rows ``slow_ramp_release`` and ``slow_ramp_single_release`` at tt and ss_cold (in CI): -1.2 mV and -1.3 mV from the rising trip. Shown to fail with ``seq_no_arm.patch``: -16.2 mV at tt

Rows added with the model
-------------------------

The model bench brought three project rows and the model's own row. They were not review
findings, but each was run once with its mechanism removed, by a patch on a scratch copy
(``signoff sim signoff/blurail_monitor.toml model --corner tt``; details in
``doc/notes_model.md``).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row
     - What it guards
     - Shown to fail
   * - ``dac_lsb``
     - The mean DAC step stays under 2 mV, so the search's half step fits the 1 mV residual of the offset budget
     - ``dac_unit_resistor.patch`` (half the unit resistor, a ``[[fault]]`` in CI): 3.72 mV
   * - ``dac_span_high``, ``dac_span_low``
     - The DAC spans at least 20 mV each way at the input
     - ``dac_long_resistor.patch`` (twice the unit resistor): +12.6 and -13.8 mV
   * - ``model_agreement``
     - The model's falling trip within 10 mV of the whole circuit's at tt
     - ``model_no_hysteresis.patch`` (the model's threshold without hysteresis): 14.6 mV
