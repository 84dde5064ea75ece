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
     - Rows ``trim_span_high`` and ``trim_span_low`` at every corner (in CI). Planted fault ``div_short_span.patch`` (the lengths of 1/75 steps) gave +9.82 % at tt on the schematic divider. Since bm_div is drawn, the same slip in ``layout/bm_div.tcl`` (``div_short_span_drawn.patch``) is the ``[[fault]]`` of the models configuration, +9.03 to +9.76 % at the three corners on a patched copy (``signoff sim ... trim``, sources of commit a20aca1), and ``div_short_span.patch`` fails LVS in ``signoff/bm_div.toml`` (both in CI)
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

Review of the signed-off circuit
--------------------------------

Three readers went through the signed-off circuit, each in one field: the design between
blocks, the drawn core, and the model, flow and documents. Each finding below names its test.
"Shown to fail" means that the row was run once outside CI on a copy of the project with the
mechanism taken out by the patch named (``tests/faults/``), and the figure it gave is quoted.
Figures marked (in CI) are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R25
     - A rail disturbance just before a decision of the search could flip it, and nothing restarts the search
     - checked
     - None asked. Steps to 1.62 V through the search at tt and ff_hot and a dip below ref_ok's trip at ss_cold left the code unchanged in the reviewer's runs
     - No test added
   * - R26
     - ``dip_release_hold`` returned to 1.48 V, below the falling trip at every corner, so it could not show a release inside the band
     - serious
     - ``events`` returns to the falling trip plus a third of the hysteresis at each corner (``band_return`` in ``bench/whole.spice``) and prints the rail it reached (``dip_return_v``); row ``dip_return_in_band`` checks that share against the trip bench's trips
     - Rows ``dip_release_hold`` and ``dip_return_in_band`` at every corner (in CI). Run outside CI at ss_cold (``signoff sim ... events`` on the sources of commits 93cd4a1 and cf9532f, whose circuits and benches are the same, with bm_ref, bm_comp and bm_dac extracted unless named): the design held reset at 0.18 mV. With ``out_no_ref_ok.patch`` and ``comp_no_bias_guard.patch`` together (bm_comp from its schematic, since the guard's patch is on the schematic) it still held, 8.9 uV. A probe of that run showed why: at 1.28 V vref stays at 0.792 V and ``nbias`` at 0.553 V, so the no-bias guard never acts, and the tap (0.683 V) lies below vref, so ``cmp`` is low because the rail is below the trip. On the return (tap 0.805 V, vref 0.806 V) the comparator stays low inside the band. With ``out_no_ref_ok.patch`` and ``comp_no_hysteresis.patch`` it held too (6.9 uV), since the return lies just below the threshold without hysteresis. The mechanisms are therefore ``cmp`` and ``ref_ok``. Shown to fail: ``out_no_cmp.patch`` alone, 1.553 V (``ref_ok`` releases 30 us after the return, inside the band); ``out_no_ref_ok.patch`` with ``out_no_cmp.patch``, no figure (reset never asserts on the dip, so the row is not measured, which fails). Row ``dip_return_in_band`` shown to fail with ``whole_stale_values.patch`` (the old return of 1.48 V at tt, ``trip`` at tt on the sources of commit c8e14ec): -0.533 of the hysteresis
   * - R27
     - ``reset_hold_on_ramp`` stopped its re-ramp at 1.45 V, short of the rising trip
     - moderate
     - The ramp bench sweeps each part to its own falling and rising trip first (``fall_v``, ``rise_v``) and ends the re-ramp window at that rising trip
     - Row ``reset_hold_on_ramp`` over 16 samples at ss_cold (in CI). Not shown to fail: the window ends at the rising trip measured on the same part, so a patch that moves the comparator's trip moves the window with it, and no patch was run that releases reset below the rising trip on the re-ramp alone
   * - R28
     - bm_ref's pfet mirrors were whole devices side by side, and xro sat three resistors from xrs
     - moderate
     - Each mirror device is two 10/4 units; the ten units sit in one row, one orientation, in mirror order about the centre, with dummies at the ends. xro is beside xrs in one ring with a dummy segment at each end; xdcs is two 2/20 units and xcrx is longer, to keep ``ref_ok``'s trip (``doc/layout_bm_ref.md``)
     - LVS and ``ref_line`` on the extracted block (``signoff/bm_ref.toml``, in CI). Before and after at tt, ss_cold and ff_hot (extracted, commits 93cd4a1 and 002123e): ``ref_line`` 1.315/1.401/1.259 to 1.304/1.380/1.251 %, fast settling 3.15/3.63/2.29 to 3.90/4.26/3.09 us, ``ref_tc`` 32.6/22.0/64.3 to 34.7/23.7/67.9 ppm/C, release after 1.62 V 84.61/87.61/78.60 to 82.61/85.61/77.60 us
   * - R29
     - bm_comp's first stage was drawn asymmetrically, with switching nets coupled to one side
     - serious
     - The pair in one row inside one guard ring, away from the inverters; loads in two rows with a load of each side at each end; tracks and trunks ordered by hand with ``trim_l``/``trim_r`` and ``inp``/``inn`` side by side and shielded from switching nets
     - Coupling table in ``doc/layout_bm_comp.md`` from ``doc/coupling.py``: switching nets and ``nbias`` on ``trim_l``, ``trim_r``, ``inp``, ``inn`` went from 7.48, 20.32, 0.67, 5.63 fF to 1.19, 1.41, 0.39, 0.40 fF (extracted, commits 232ebef and 9cdbe37). ``hysteresis`` on the extracted block (``signoff/bm_comp.toml``) and ``offset_after_cal`` (in CI)
   * - R30
     - No resistor string had end dummies; the DAC's centre row was not point-symmetric; metal2 crossed the DAC units unevenly; the hysteresis diode row had a dummy on the switched node
     - moderate
     - Dummy segments at both ends of every resistor string of the drawn blocks. bm_dac: every unit is two 2/8 halves at mirror positions through the array's centre, so every bit is centred (bit 3 was 1.15 um off, the half unit 23 um), and every unit row has four full-width tracks. bm_comp: diode row ``D D S S D D`` between dummies on vss
     - LVS of each block (in CI). ``dac_steps`` over 20 samples a corner (``bench/extra.toml``, extracted, commits 93cd4a1 and c2fbda5): largest step error 0.22/0.21/0.20 to 0.29/0.30/0.24 LSB at tt/ss_cold/ff_hot, lowest span +23.2/+25.2/+22.5 to +21.9/+23.3/+21.4 mV, unit current spread 4.8/5.9/4.0 to 4.1/5.1/3.5 % (``doc/layout_bm_dac.md``). The unit sigma stays open (``dac_unit_sigma``)
   * - R31
     - The wiring between blocks is not extracted
     - moderate
     - The four other blocks and the top level drawn (``layout/blurail_monitor.tcl``, ``doc/layout_blurail_monitor.md``). The top's wire estimates left ``ip/blurail_monitor.spice``, and every deck of the models configuration that holds the top simulates its flat extraction, blocks and wiring together
     - DRC, LVS and extraction of the top in ``signoff/blurail_monitor_top.toml`` with ``function_corners`` on it, and every whole-circuit row of the models configuration on the extracted top (in CI; the README's From column). Planted layout fault ``top_inputs_crossed.patch`` (inp and inn crossed at bm_comp's spines) fails LVS (in CI)
   * - R32
     - The model met the transistors at one point, and the yield drew its offset from 12 copies while labelled 20
     - moderate
     - The model bench also compares the rising trip, the falling trip at divider codes 0 and 15 and the power-up release with the whole circuit; 20 copies; ref_ok's release waits for the loop's start on a fast ramp (``doc/notes_model.md``)
     - Rows ``model_rise_agreement``, ``model_code0_agreement``, ``model_code15_agreement`` and ``model_release_agreement`` at tt (in CI). Shown to fail: ``model_no_hysteresis.patch`` (sources of commit 0811fd1), 15.67 mV on ``model_rise_agreement``, and 14.59, 14.44 and 16.02 mV on the falling trip at the trimmed code, code 0 and code 15
   * - R33
     - The flow timed the sequencer at 1.60 V with one extraction
     - moderate
     - Slow corner ``ss_n40C_1v28`` with the worst wiring RC, fast corner ``ff_n40C_1v95`` with the best, one extraction each (``doc/notes_flow.md``)
     - Rows ``flow_setup_slack``, ``flow_hold_slack`` and ``flow_route_violations`` (in CI); the bench prints each corner's setup and hold slack
   * - R34
     - The whole-circuit benches run at trim codes typed into ``bench/whole.spice`` that a change could leave stale
     - minor
     - The ``trip`` bench prints the code held for the corner beside the code it picks
     - Row ``trim_code_held`` at every corner (in CI). Shown to fail with ``whole_stale_values.patch`` (code 8 held at tt, where the bench picks 9; the same run as R26's): 1 code
   * - R35
     - Statements that the files contradicted
     - minor
     - The ``about`` of ``no_search_on_starved_ref`` and of ``pause_release``, the Miller capacitor in the layout notes, the datasheet's trim step (now from the model's fit), the copies of the yield, the sequencer's interface in the datasheet's pin list, the quiescent current said to leave out the sequencer's leakage, ``notes_flow.md``'s rail, and ``make sim``'s sources in the README. Run names in the README and the datasheet are read from the run's record (``build/signoff/run.txt``, written by ``make signoff``) and signoff's reports
     - Read through, not tested
   * - R36
     - bm_comp's layout script had become a general tier placer and channel router
     - minor
     - ``layout/bm_comp.tcl`` rewritten with one explicit call a row, hand-written track orders and trunk lists. It still computes the wiring within that order: each row's column drops and gate rises are collected as taps, every metal2 track is stretched over its taps and out to the trunks of its net, and each trunk spans the tracks it meets (R41)
     - LVS and DRC of the block (in CI)
   * - R37
     - ``make mc`` did not print the lowest rail at which reset holds
     - minor
     - The ramp bench prints ``floor_v``, the highest rail below the rising trip at which ``rst_n`` is still above 0.2 V, and ``low_rst_max_v``, the highest reset below a 1.0 V rail; ``make mc`` prints ``floor_v`` per sample
     - ``ramp_hold`` over 16 samples at ss_cold (in CI, printed). ``make mc CORNER=ss TEMP=-40`` was not run; two samples at ss_cold gave a floor of 0 (``rst_n`` never above 0.2 V)

Review of the repairs
---------------------

One reader went through the landed repairs of R25 to R37 and ran some cases outside CI. Each
finding below names its test. "Shown to fail" has the same meaning as above: the row was run
once outside CI on a copy of the project with the mechanism taken out by the patch named
(``tests/faults/``). Runs outside CI are ``signoff sim`` runs of 2026-12-26 on the sources of
the commit named, or its working tree with the same benches and blocks, with bm_ref, bm_comp
and bm_dac extracted unless a patch puts one back on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R38
     - The 1.28 V dip no longer starves the reference, so ``dip_release_hold`` rests on ``cmp``, and no row said how much headroom the reference keeps above the POR's fall
     - serious
     - ``pause`` goes on after its calibrated power-up: the rail steps to 1.50 V and falls at 1 mV/us to 1.05 V. It prints the least of vref minus the tap from reset's assertion to por_ok's fall (``starve_margin_mv``), the rail where it lies, the margin at por_ok's fall, and the rails at which ref_ok and por_ok fall. The comments of ``bench/events.sp`` and the ``about`` of ``dip_release_hold`` now say that ``cmp``'s low state holds reset in the band. The rows that show ref_ok itself are ``dip_search_restart`` (ref_ok restarts a running search at ss_cold) and ``no_search_on_starved_ref`` with ``starved_pause_mismatch`` (the search waits for ref_ok), both shown to fail with ``seq_no_ref_restart.patch`` (R13), and the block bench ``ref_ok`` (``bench/extra.toml``, not in CI). ``dip_release_hold`` shows ``cmp``'s hold in the band (``out_no_cmp.patch``, 1.553 V, R26)
     - Rows ``starve_margin`` at every corner and ``starve_margin_mismatch`` over 8 samples at ss_cold (in CI). The least lies just after reset's assertion at every corner, where vref minus the tap is the comparator's threshold on the falling side; the margin then grows to 123 to 176 mV at por_ok's fall (``doc/notes_whole_circuit.md``). The review's 18 to 40 mV are this margin at 1.47 V, where its window began, not a loss of headroom. Shown to fall with ``ref_supply_filter.patch`` (bm_ref fed through about 46 kohm; ``pause`` at ss_cold, nominal, commit ba01c1e): the least went from 10.21 to 7.75 mV and the margin at por_ok's fall from 123.3 to 96.9 mV, with ref_ok's trip up from 1.299 to 1.381 V and the release after 1.62 V from 44.6 to 71.6 us. Earlier runs of the same slow fall as a bench of its own (``bench/starve.sp`` of commit a9a7ba6, calibrated at the corner's rail, ss_cold, nominal unless named) with other lengths of the patch's resistor: 21, 35 and 42 kohm moved ref_ok's trip to 1.338, 1.362 and 1.374 V and the margin at por_ok's fall to 113, 104 and 99.6 mV, while the least stayed at 9.43 to 9.61 mV (9.77 mV without the patch; 7.8 to 19.0 mV over the 8 samples at 21 and 35 kohm). From 50 kohm on (50, 62, 80, 105 and 140 kohm at ss_cold, 80 kohm at tt) ref_ok stayed low at the corner's rail, no search ran and reset was held, so the row had no figure, which fails. With ref_ok also tied high at the top, 50 kohm gave 4.65 mV (missed) and 80 kohm 9.84 mV with 76 mV at por_ok's fall. So a calibrated part keeps about 95 mV at por_ok's fall before ref_ok stops it from leaving reset. Other headroom patches run on that bench at ss_cold: every pfet of bm_ref as pfet_01v8_hvt (ref_ok at 1.358 V, 98 mV at por_ok's fall, least 9.58 mV); four times the loop current (xrs at half length, xro at a quarter), which raised vref to 0.85 V so that reset asserted before the fall began; the loop's nfets as nfet_01v8, which left the part uncalibrated. Neither of the last two gave a figure
   * - R39
     - The re-ramp of ``reset_hold_on_ramp`` ran inside ref_ok's release delay, and its rising trip came from ``rst_n`` itself, so a part that released early would only move its own trip
     - serious
     - ``ramp_hold``'s sweep now goes down to 1.40 V at 2 mV/us, above ref_ok's trip and below the falling trip, so ``por_ok``, ``ref_ok`` and ``cal_done`` stay high and ``cmp`` alone holds reset, and comes back at 2 mV/us. The release on that re-ramp is the part's rising trip (``rise_v``), and ``reramp_hyst_margin_mv`` is that rail less the part's falling trip and the least hysteresis of 20 mV. ``rst_max_v`` covers the sweep and the re-ramp from 1 us after assertion to 2 mV below the release, as well as the first ramp and the re-ramp after the 1.28 V dip
     - Row ``reramp_least_hysteresis`` over 16 samples at ss_cold (in CI). Shown to fail with ``comp_hysteresis_inverted.patch`` (ss_cold, nominal, bm_comp from its patched schematic, commit ba01c1e): -20.2 mV (falling trip 1.5245 V, release 1.5242 V), and ``reset_hold_on_ramp`` missed too (1.56 V, ``rst_n`` pulsed high just below the falling trip). Without the patch the same bench gave 19.4 mV and 0.20 mV with bm_comp extracted, and 16.4 mV and 0.12 mV with bm_comp from its schematic. An earlier form of the bench (commit a9a7ba6), with a separate re-ramp from 1.40 V after the sweep, gave 14.0 to 22.8 mV over the 16 samples and -46.6 mV under the patch, while ``reset_hold_on_ramp`` stayed met under the patch (0.24 mV), since its window began only after the step to 1.40 V
   * - R40
     - Extracted mismatch spreads larger than the schematic's
     - checked
     - None for the figures. ``dac_unit_sigma`` in ``signoff/pending`` now says what the unit spread is made of
     - ``dac_steps`` at tt over 40 samples outside CI (``signoff sim bench/extra.toml dac_steps --samples 40``, sources of commit fe5cb4e): unit current 4.14 %, of which the DAC's own part (unit current over vref, per sample) 3.82 % and vref 0.99 %, the same as the review's run
   * - R41
     - ``layout/bm_comp.tcl`` still routes by collected taps, while a closing statement said it had no placer or router
     - moderate
     - R36's row above and ``doc/layout_bm_comp.md`` say what the script writes by hand (one call a row, the track orders, the trunk positions) and what it computes (the lengths of tracks and trunks from the collected taps). The blocks still to be drawn and the top level are to draw their nets explicitly
     - Read. The scripts of bm_div, bm_calsw, bm_por, bm_out and the top level draw each net explicitly, with no collected taps
   * - R42
     - Statements that the files contradicted: ref_ok's trip at ss_cold quoted as 1.302 V, about 1.29 V and near 1.30 V; two readings of ref_ok's trip in one comment of ``ip/bm_ref.spice``; vref's spread in ``signoff/pending``; ``doc/crossings.md`` not rerun after the redraws
     - minor
     - ref_ok's trip at each corner is measured by ``pause`` on its slow fall and quoted once, in ``doc/notes_whole_circuit.md``; ``ip/bm_ref.spice``, ``bench/ramp_hold.sp``, ``bench/search_dip.sp``, ``bench/events.sp`` and ``doc/notes_div_out_seq.md`` refer to it. ``signoff/pending`` quotes vref's spread from the 40-sample run (R40). ``doc/crossings.md`` is from a new run
     - ``make crossings`` on the sources of commit fe5cb4e (22 minutes): every row met at ss 125 C and ff -40 C. The DAC's LSB at ff and -40 C was 2.02 mV in ``dac_sweep``, over the 2 mV of ``dac_lsb``, which is judged at tt only; it is listed as ``dac_lsb_crossed``
   * - ``ref_settle_*_cold``
     - Consumer leakage into vref held off the start-up: 27.0 us after 1.40 V, 1 ms ramp, ff, -40 C
     - serious
     - The kick pulls pbias to vss, not into nbias
     - Both ramps at -40 C, macro (in CI). ``ref_kick_into_nbias.patch``: 27.0 us
