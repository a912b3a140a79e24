Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and it was fixed before the circuits were drawn.
A second reading of the corrected plan and the specification added the cases
from R9 on. Each row gives the failing case, its severity, the fix, and the
bench or run that now covers it. A row whose test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case in the plan
     - Severity
     - Fix
     - Covered by
   * - R1
     - rx of 50 Ohm needed a gm/Id above the weak-inversion ceiling. At a
       realistic rx the bandwidth fell to 48 MHz at ss_hot before any Z
       parasitics.
     - serious
     - Rf of 1.5 kOhm, a wide X pair at 500 uA, and a budget for the whole
       Z capacitance.
     - ``ac`` at every corner prints rx_ohm and cz_pf beside bw_mhz.
   * - R2
     - The diamond's PMOS-less-NMOS offset drifts by about 130 mV to ss_cold
       and ff_hot, beyond an 8-bit DAC's range at its ss_cold LSB.
     - serious
     - A sign and more magnitude bits (see R9 for the final count).
     - ``cal`` prints offset_raw_mv, the final code and full_scale at every
       corner and sample. ``trim`` checks the full scale against the raw
       offset.
   * - R3
     - THD was budgeted with the loop gain at 1 MHz, but HD3 sits at 3 MHz
       where the loop gain is 27 to 30 dB.
     - serious
     - Each harmonic is budgeted with the loop gain at its own frequency.
     - ``thd`` at 4.5 V at every corner prints hd2_dbc and hd3_dbc. ``ac``
       prints loop_gain_2mhz_db and loop_gain_3mhz_db. With the second core
       the row is met at all six corners (R35).
   * - R4
     - ``thd``, ``ac`` and ``noise`` ran untrimmed, with the output up to
       0.56 V off vref, which the calibrated product never shows.
     - serious
     - ``thd`` calibrates first. ``ac`` and ``noise`` run a DC trim search.
     - Each prints out_dc_mv before its analysis.
   * - R5
     - Headroom was checked at ss_cold only. At ff_hot and 4.5 V the output
       diamond's NMOS follower ran out of room at the negative peak.
     - serious
     - Headroom at both ends at 4.5 V, with wide output pairs.
     - ``thd`` at ff_hot and 4.5 V. ``make headroom`` reads each output
       device's margin on the schematic outside CI, since device operating
       points are not readable in signoff's extracted runs (document
       Crossings).
   * - R6
     - The MSB decision needs the DAC reference within about 0.6%, which a
       few uA into several pF could not reach by reset release.
     - moderate
     - Every bias output on its real load, a DAC reference of 20 uA, nine
       followers that hold each gate line through calibration, and an
       8-cycle wait.
     - ``bias`` with the real loads. ``cal`` prints the drift of the DAC's
       gate lines from reset release to the idle window.
   * - R7
     - The search leaves 0 to 1 LSB of one sign, 1.82 mV at ff_hot.
     - moderate
     - A half-LSB source in the sign's direction after the search.
     - ``cal`` offset_mv at every corner and sample, and the logic bench's
       offsets of (k + 0.95) and (k + 0.05) LSB in both signs.
   * - R8
     - The noise budget left out rx and the source resistor, and a fully-on
       NMOS switch gave negative noise in .noise.
     - moderate
     - A PMOS series switch, a noiseless source resistor in the noise deck,
       and DAC switches in saturation.
     - ``noise`` prints each device's share and fails on a negative one.
   * - R9
     - The trim range was sized from ss and ff, which hide the skew between
       NMOS and PMOS thresholds. Simulated on the diamond alone with equal
       bias, the offset moves by +229 mV at sf and -40 C and by -227 mV at
       fs and 85 C from its typical value, against 179 mV of range.
     - serious
     - Ten magnitude bits, 1023 LSB, at the same LSB.
     - ``trim`` at every corner and at sf_cold and fs_hot, with mismatch,
       in the row trim_range.
   * - R10
     - DAC cells that are off at code zero collapse their drains, and
       switching many of them on kicks the shared gate line for longer than
       a decision lasts.
     - serious
     - Every cell conducts during calibration and is steered between Z and
       a dump node near Z's voltage. Unselected cells turn off after the
       search.
     - ``cal`` at every corner and sample.
   * - R11
     - A bias that never starts passes a settle-time check against the
       record's own last value.
     - serious
     - The final currents come from an operating point in the started
       state, and the bench fails when an output ends the ramp more than 5%
       away from it.
     - ``bias`` at both ramps. A copy with the start-up disabled failed as
       it should, outside CI.
   * - R12
     - With inp at vref through the whole search, a series switch that
       never opens, or whose well is tied to inp, stays hidden.
     - serious
     - The series PMOS has its well at vdda. ``cal`` holds inp well away
       from vref until calibration is over.
     - ``cal`` draws the input level per sample: near ground, a volt below
       vref or a volt above it (inp_hold_v).

The first cut was then reviewed by reading its netlists, benches, documents
and CI logs and by simulating it. Rows R13 to R29 give its findings in
order, with the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case in the first cut
     - Severity
     - Fix
     - Covered by
   * - R13
     - The DAC's PMOS units ran in triode at ff_hot, so Z above 2.3 V
       collapsed them and Zt fell from 260 to 79 kOhm. THD was -39.5 dBc at
       ff_hot and the gain 3.86.
     - serious
     - A DAC whose units run at a third of the overdrive, with common nodes
       on a floor that tracks their saturation voltage.
     - ``thd`` at every corner. ``make headroom`` prints Vds less Vdsat of
       the core's and the DAC's output devices at rest and at both peaks
       (``headroom``), and of every DAC bit over the Z swing
       (``dac_headroom``).
   * - R14
     - At sf_cold the X pair's NMOS ran out of drain voltage, and THD was
       -40.7 dBc.
     - serious
     - Wider Z mirrors, cascode references for headroom, and less trim
       current. THD at sf_cold is still missed and pending.
     - ``thd`` at sf_cold, and ``make headroom``.
   * - R15
     - The trim held up to 0.5 mA of imbalance in the X pair at sf_cold and
       fs_hot.
     - serious
     - Rf of 2.7 kOhm, and X pair ratios that centre the untrimmed offset
       between sf_cold and fs_hot.
     - ``cal`` prints the trim code, ``trim`` the range with mismatch, and
       ``make headroom`` the margins at the trimmed point.
   * - R16
     - Gain and offset ran at the locked corners only, and at sf_cold the
       gain was 3.52 with the DAC's gate line drifting 30 mV.
     - serious
     - The rows gain_skewed and offset_calibrated_skewed at sf_cold and
       fs_hot, with 4 samples for the CI's CPU budget, and the drift mended
       (R17).
     - Those rows. With the feedback ratio exact by units (R32),
       gain_skewed is open at fs_hot.
   * - R17
     - ``cal`` read its windows while out still settled from its limit.
     - serious
     - ``cal`` prints out's drift across each window. The cause, the
       array's gate line kicked as the selected cells leave triode, is
       mended by clamps that limit how far Z falls when out overloads, a
       follower of 45 fingers on each line, and reference loops that run
       on quiet copies of the lines.
     - The rows cal_idle_drift and cal_step_drift at every corner and
       sample.
   * - R18
     - The noise row was listed as not measured, though the data gave a
       figure.
     - serious
     - ``noise`` bounds the combined share of the devices whose noise the
       kit leaves undefined, names them, fails above 1e-3 of the total,
       and prints en_nv.
     - ``noise`` at tt. The stretch row is recorded as missed.
   * - R19
     - The measurement script's tests missed 10 of 25 planted mutations.
     - serious
     - Tests with known answers for each figure, in both orders where a
       worst or first is picked, and bad files that must fail. The model
       bench's figures got the same tests later (R37).
     - ``make unit`` (tests/test_figures.py and tests/test_model.py).
   * - R20
     - THD was read below 1 Vpp at ff_hot and fs_hot.
     - moderate
     - An input of 133 mV peak, and the swing printed.
     - The row thd_swing at every corner.
   * - R21
     - The ``ac`` deck copied the top's wiring, and the 5 V fan-out and Y
       had no wire loads.
     - moderate
     - The top is split into rimcalamp_analog_inner, with out and the top
       of the feedback network as separate ports, which ``ac`` includes
       with its probe between them. The fan-out nets and Y carry wire
       loads.
     - ``ac``.
   * - R22
     - The isolated p-wells' junctions at X, out and the followers' sources
       were not modelled.
     - moderate
     - They stood in an include of the top while the core was a schematic.
       The extracted core now carries them.
     - ``ac`` and ``thd`` on the extracted core.
   * - R23
     - The DAC's reference loops had no stability result.
     - moderate
     - ``dac_loops`` opens each loop at its follower's gate, with the real
       gate-line load.
     - ``dac_loops`` at every corner.
   * - R24
     - Documents disagreed with the netlists and the CI run.
     - moderate
     - Each figure is written from the run that makes it, and names it.
       The README, the datasheet and the document Crossings were rewritten
       from the runs of the second design (R40).
     - Reading.
   * - R25
     - A model-moving fault planted in the drawn core cannot fail the
       model's row.
     - serious
     - The slip goes into a block that stays a schematic, with two fault
       entries on one patch.
     - ``feedback_rf_long_bandwidth`` and ``feedback_rf_long_model``, Rf
       drawn five times as long, fail bw_closed_loop and model_bw.
   * - R26
     - A finger swap between equal devices is invisible to lvs, and a wait
       one cycle short passes a bound of 64 cycles.
     - serious
     - The layout fault leaves one drain strip floating. The logic fault
       comes with the logic bench.
     - The fault of ``signoff/rimcalamp_cfoa.toml`` fails lvs.
       ``logic_keep_ignores_sign`` fails the logic bench, which also checks
       the exact done cycle.
   * - R27
     - CI time was budgeted before the skewed rows, the extracted core and
       the layout checks were added.
     - serious
     - ``cal`` and ``thd`` were timed with the extracted core before it
       went into the models configuration.
     - The CI time in the README.
   * - R28
     - The DAC loops' bench had no row.
     - serious
     - Rows of at least 50 degrees for each loop.
     - dac_loop_margin_nmos and dac_loop_margin_pmos.
   * - R29
     - Well junctions in the core's schematic would be ideal elements in
       the lvs reference, and dummies with gates at vss are not dropped.
     - serious
     - The core's cell holds devices only, and its dummies are shorted to
       their own well's source.
     - lvs in ``signoff/rimcalamp_cfoa.toml``.

The tree with every part of the specification in CI was reviewed next, by
reading its netlists, layout script, extraction and waveforms, running its
own decks, checking the documents against the runs, and trying small
mutations of the measurement code against its tests. Rows R30 to R46 give
its findings and the second design's answer to each. Rows R42 to R44 belong
to gain 8, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case in the specification built
     - Severity
     - Fix
     - Covered by
   * - R30
     - With the trim held, the offset moved by -1.64 mV/K at tt and about
       -3 mV/K at sf_cold, so 1 K of warming used the 2 mV limit. The
       diamond's offset was a PMOS less an NMOS gate-source voltage.
     - serious
     - An input diamond of two single-type chains, each pair at equal
       length, density and finger width, and Z mirrors cascoded on both
       sides. The untrimmed offset is a few mV at every corner.
     - ``drift`` and its row drift, at most 250 uV/K at every corner. It
       also prints supply_uv_per_v, given in the datasheet.
   * - R31
     - The cascode references hung the Z mirrors' cascodes on bare 20 uA
       diodes and the output sinks shared the nd line. The gain rose
       0.2 dB to 11 MHz and a step settled with a slow tail.
     - serious
     - MOS capacitors on every gate line, the output sources on their own
       line po, and the MIM retuned. The schematic no longer peaks, but
       the extracted core droops 0.10 to 0.18 dB by 10 MHz.
     - The row gain_flatness from ``ac``, open (pending). ``cal`` prints
       settle_0p1_ns and settle_0p01_ns.
   * - R32
     - The gain's sigma over mismatch was 0.028, mostly the Rf/Rg ratio of
       1.41 um units, and the mean sat near 3.95 at fs_hot.
     - serious
     - Rf and Rg from equal 5.73 um units in an exact ratio of 3, with no
       shorter Rg. The sigma is now 0.0054, but the core's own loss shows:
       3.918 at fs_hot.
     - ``gain`` and its row gain_spread (3 sigma over 16 samples), open
       with gain_skewed (pending, three attempts in Design failures).
   * - R33
     - supply_current was judged on the nominal run only, and two samples
       at tt read above 3 mA. The DAC's array followers took 0.565 mA.
     - serious
     - Nine of each line's eighteen followers are off in use, and nine
       helpers join the lines only for their recovery after calibration.
     - The row supply_current_samples, 8 samples at tt. cal_idle_drift and
       cal_step_drift at every corner and sample.
   * - R34
     - The trim LSB was 1.23 mV at tt, and the comparator's noise at a
       decision 0.10 to 0.30 mV rms.
     - moderate
     - A DAC rescaled to 0.5 mV at tt, its full scale kept at 1023 LSB so
       that gain 8 has half of it, and a majority of three strobes on the
       last two bits, 62 cycles from reset release.
     - ``trim`` prints lsb_mv and both full scales. ``make calibration``
       on the model with the comparator's noise. The offset rows.
   * - R35
     - THD at sf_cold was -57.6 dBc, with 0.16 V of drain margin on the X
       pair's NMOS at the positive peak. The earlier attempts ran on a core
       bench outside the tree.
     - serious
     - The new diamond holds a few uA of trim current, which leaves that
       drain about 0.45 V at sf_cold. No level-shifted mirror input was
       needed.
     - thd_4v5 at every corner. ``make core-thd`` prints THD and the
       drain margins of the X pair and the Z mirrors at both peaks.
   * - R36
     - ``make`` stopped on a fresh clone, as ``typical`` did not build the
       layout.
     - serious
     - ``typical`` builds the layout and runs ``cal`` at tt without
       samples.
     - ``.ci/run`` runs ``make`` on its clean tree before ``make test``.
   * - R37
     - 14 of 15 small mutations of the model bench passed its tests.
     - serious
     - The figures are computed in one function, model_figures, and tests
       feed it block runs with known answers.
     - tests/test_model.py. Eleven mutations were tried by hand, the
       review's three among them, and each fails the tests.
   * - R38
     - The model read its loop responses from the whole top with nodes
       held, so it compared one simulation with itself.
     - moderate
     - The loop comes from the core alone, fed by the bias block, with Rf,
       Rg, the series switch and the DAC at Z lumped from their own block
       runs. The whole top gives the levels, the code and the
       transistors' figures.
     - model_bandwidth_error and model_bw at every corner, and the Rf
       fault.
   * - R39
     - The bias block made 77% of the noise at 1 MHz.
     - moderate
     - A 2 MOhm and 5.4 pF filter ahead of the core's and the DAC's
       output mirrors, bypassed while calibrating. The core now makes most
       of the noise.
     - ``noise`` at tt, the document Noise, the bias rows, and the fault
       bias_filter_bypass_inverted, which fails bias_settle.
   * - R40
     - The crossings, the headroom records and several rows of this table
       described older circuits.
     - moderate
     - Rerun on the second design and rewritten, with each figure naming
       its run.
     - Reading.
   * - R41
     - The reset test's unknown count could read zero from a run that saw
       unknowns, and signoff labels the models configuration's rows as
       schematic while the runs simulate the extracted core.
     - minor
     - A test of the reset test's reader on a log with unknowns. The
       README says which netlist each column comes from.
     - tests/test_logic_bench.py.
   * - R42
     - Gain-8 rows on their own ``cal`` runs would take the CI past 200
       CPU-minutes.
     - serious
     - Not built yet. Each ``cal`` run is to calibrate at both gains.
     - None yet.
   * - R43
     - Once the feedback network is drawn, the Rf slip in its schematic
       moves nothing simulated.
     - serious
     - Not built yet. The network is still a schematic, so the slip stays
       there, now five times Rf's length against the faster core.
     - feedback_rf_long_bandwidth and feedback_rf_long_model.
   * - R44
     - At gain 8 the same offset needs twice the trim current.
     - serious
     - The DAC's full scale is 1023 LSB of 0.5 mV at gain 4, so gain 8 has
       148 to 355 mV of range over the corners and samples of the CI
       run, against an untrimmed offset of at most 25 mV.
     - ``trim`` prints full_scale_gain8_mv at every corner.
   * - R45
     - Gain 8 keeps about 0.83 of gain 4's bandwidth, so gain 4 needs
       65 MHz at every corner.
     - serious
     - The extracted core reads about 66 MHz at ss_hot, just above it. The
       record of ``ac`` at gain 8 on the schematic reads 64 to 104 MHz
       and a gain of 7.81 to 7.89, under the 7.84 that gain 8 will need
       at ss_hot, ff_hot and fs_hot.
     - bw_closed_loop, and ``make gain8``.
   * - R46
     - Fully-on NMOS switches in the Rg legs would make ``.noise`` read
       negative, and a bias filter placed in the core could not fail a
       bias row.
     - serious
     - The filter sits in the bias block ahead of what ``bias`` measures.
       The Rg legs' PMOS switches come with gain 8.
     - bias_filter_bypass_inverted.
