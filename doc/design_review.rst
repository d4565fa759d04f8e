Design review
=============

The plan was reviewed before design work by three passes that had only the requirements and the
plan, each looking for one kind of fault. Every finding below was shown with a failing case and
the plan was changed. A second review of the plan added cases S1 to S4. The last column names the
run that covers each case today, or the pending row or item that stands for it where the part is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Range trim anchored code 63 through the gate, c2c and buffers. With a path offset of about
       300 ps at ss, t63/t0 = 2.9 and the last step is 28 ps. Locking one period later puts the
       first SAR trial past T/2 and the comparator locks on the wrong edge.
     - serious
     - phase_cmp's reference passes through replicas of the gate multiplexer and c2c, so only the
       line's own delay is anchored (t0 = 1 UI, t63 = 2 UI). Trim windows bounded at every corner.
     - blocks bench prints ``path_offset_rise_ps``, ``path_offset_fall_ps``, ``vcdl_t0_ps`` and
       ``vcdl_t63_ps`` at the logic's trims; rows ``vcdl_step`` and ``trim_check``; model tests of
       the SAR anchoring the line and of the comparator wrapping beyond half a period
   * - R2
     - 6-bit trims must cover a 2.3:1 spread of bias and load, so a step is 13 to 26 ps of t63 and
       tracking dither takes the whole drift budget.
     - serious
     - 8-bit trims (at most 5 ps a step); tracking moves only when 12 of 16 decisions agree.
     - row ``vcdl_span``; logic case ``tracking_holds_on_dither``
   * - R3
     - dq_match on the code-32 current: code 32 is not mid-range, the sweep sees one edge and
       centres 47 to 97 ps early or on the neighbouring bit.
     - serious
     - dq_match on the code-0 current; d at deskew mid-code within ±0.1 UI at every corner. Met at
       ff only. The deskew aims every bit at line code 32 and so takes d.
     - ``blocks.d_offset_ui``: −0.19, −0.60 and +0.06 UI at tt, ss and ff in the clean-clone CI run
       of ``72ac0da``; rows ``eye_width`` (``lane.eye_width_ui``) and ``prbs_errors``
       (``lane.bit_errors``)
   * - R4
     - A gate that closes a fixed time after the command cannot fit tDQSCK from 1.5 to 3.5 ns; it
       either cuts the last bits or stays open into high impedance, where rx_dqs chatters.
     - serious
     - Open and close both follow ``gate_code``; gate training reads ``pre``.
     - lane burst starts and ends in high impedance and prints ``gate_pre``; logic cases
       ``gate_tdqsck_short``, ``gate_tdqsck_long`` and ``no_strobe_times_out``
   * - R5
     - div4 held in reset while the gate is closed loses the delayed last edges, so the last word
       never loads and the next burst shifts by 8 bits.
     - serious
     - div4 and deser reset by a pulse at gate opening only; 1.5 tCK postamble; widen writes on the
       completing edge and only in read and training modes.
     - lane bench prints ``words_expected`` and ``words_received``; logic cases
       ``isolated_bl16`` and ``back_to_back``
   * - R6
     - A re-centre that probes c ± 3 never moves while the DQ side drifts 45 to 70 ps with
       temperature.
     - serious
     - The re-centre probes ±3 codes around each recorded eye edge.
     - row ``recal_centre_error``; logic case ``recal_follows_drift``
   * - R7
     - A 5-bit deskew needs 7.7 ps steps at ff and reaches 16.5 to 21 ps at ss before the carry.
     - serious
     - 6-bit deskew, range at least 240 ps at ff, step at most 12 ps at ss. The step at ss is
       16.9 ps, over the plan's 12 ps and within the specification's 20 ps.
     - rows ``deskew_range`` and ``deskew_step`` (``blocks.deskew_range_ps``,
       ``blocks.deskew_max_step_ps``): 379 ps at ff and 16.9 ps at ss in the clean-clone CI run of
       ``72ac0da``
   * - R8
     - CI cost about 190 CPU minutes against 30 minutes on 8 cores.
     - serious (CI)
     - recal at the two temperature ends only; faults on short benches, never the lane.
     - CI wall time recorded in the README
   * - R9
     - rx_dq gain 30 leaves ±25 mV short of a rail, and its single-ended output cannot feed
       dq_match.
     - minor
     - Gain at least 40 and complementary outputs.
     - blocks bench prints ``rx_gain``; row ``offset_resolve`` (offset bench)
   * - R10
     - The VREF search spends 6.4 µs of the 7 µs allowed for it.
     - minor
     - Training budget recounted at 51 µs.
     - row ``training_time`` (logic on the model, blocks bench)
   * - S1
     - An isolated BL16 read loads bits 8 to 15 on the last clk_div edge, where wandqs_widen still
       sees bits 0 to 7, so the FIFO gets a stale byte.
     - serious
     - widen and the FIFO write side run on a copy of clk_div delayed past deser's clock-to-q,
       constrained at both timing corners, with deser's register in the logic bench's model.
     - logic case ``isolated_bl16``; the timing corners come with the flow script
   * - S2
     - With the inverse-current DAC, the midpoint of the eye edges in codes lies 40 to 66 ps from
       the eye centre.
     - serious
     - Edge codes are turned into delays by a table of the final DAC shape, averaged, and the
       nearest code is chosen; eye width is reported in delay.
     - logic case ``nonlinear_table`` (centre within one code)
   * - S3
     - An eye wider than 0.62 UI with 0.19 UI of offset has its left edge before code 0, so no
       edge is found and the centre lands 36 ps late.
     - serious
     - When an end code still passes, compare against data shifted by one bit and move the
       neighbouring bit's edge by one UI.
     - logic case ``edge_outside_sweep``
   * - S4
     - Once vcdl is drawn, nothing puts its extracted netlist back into the lane, which would keep
       passing on a schematic line.
     - serious
     - Extract vcdl in CI and use that netlist in the blocks, lane and recal benches; fail when it
       is missing.
     - row ``prbs_errors`` pending until then; pending item ``extracted_line_in_lane``

Review of the first lane
------------------------

The first lane, on transistors at tt, ss and ff with codes from its own searches, was reviewed
against the plan by reading its cells, levels and bench and by two lane runs on other seeds and
tDQSCK. The changes that followed are U1 to U6, from a second reading of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ``clk_e`` and ``clk_o`` carried one bit's slicers and 70 fF of route, while a byte hangs
       about five times that load on them. Strobe delay, duty error, path offset and energy were
       those of one bit.
     - serious
     - ``byte_strobe_load`` (seven more slicers on each clock, seven deser clock buffers and the
       byte's route) sits inside ``dqs_path`` and in the line sweep; c2c is resized for it.
     - ``lane.spacing_error_ps``, ``lane.energy_pj_per_bit``, ``blocks.path_offset_rise_ps``,
       ``blocks.path_offset_fall_ps`` and ``blocks.vcdl_max_step_ps``, every corner (the single
       ``path_offset_ps`` is gone)
   * - T2
     - The sampling point at ss lay 28 ps from the eye centre after centring, leaving 12 ps of the
       40 ps recalibration limit.
     - serious
     - The logic centres through the line's delay table, and each slicer's point is its clock
       crossing plus the aperture centre.
     - lane figure ``sample_error_ps``; row ``recal_centre_error``
   * - T3
     - d = +0.18 UI at ff and a 246 ps deskew leave no room for a bit's own ±0.09 UI of skew.
     - serious
     - Deskew units enlarged for at least 340 ps of range at ff; d printed at every corner.
     - blocks figures ``d_offset_ui`` and ``deskew_range_ps``; logic case ``skew_on_ff``
   * - T4
     - At ss and 1.866 Gb/s the ``trim_base`` search ended at 0 with no flip and the bench stopped
       on a failed measurement instead of reporting it.
     - minor
     - The logic raises ``range_fail`` at either end of a trim without a flip.
     - logic case ``short_line_range_fail``; row ``short_line_flagged``
   * - T5
     - The lane alone took 1294 s of CI; the transistor range trim cost about 14 minutes at ff.
     - serious (CI)
     - Codes come from the logic on the model, so the lane runs one transistor burst; the range
       trim decisions share one ngspice session; every bench prints its CPU time.
     - CI wall time and bench CPU times in the README
   * - T6
     - dq_match's rise and fall differ by 106 ps at ss and the strobe duty error reaches 65 ps at
       ss near code 63.
     - minor
     - dq_match's output interlocked; the gate's output inverter skewed against the line's slow
       falling edges.
     - row ``eye_width`` at ss; lane figures ``spacing_error_ps`` and ``spacing_NN_ps``
   * - U1
     - The lane's sampling point was the mean of the two clocks, so a duty error hid one slicer
       up to 43 ps from the centre at ss.
     - serious
     - Each slicer is judged at its own instants and ``sample_error_ps`` is the farthest instant of
       either over the whole burst; the model carries the duty error and the strobe's first periods.
     - lane figures ``sample_error_even_ps``, ``sample_error_odd_ps`` and ``spacing_error_ps``
   * - U2
     - Driving the line with exactly complementary edges makes its duty row read zero by symmetry.
     - serious
     - The drawn line's row drives it through a copy of the gate's output stage.
     - row ``line_duty_error`` of the drawn line (pending with the layout)
   * - U3
     - Absorbing d in the line code puts an eye edge past a line end and a one-bit slip leaves the
       last bits of a BL16 read unloaded; a best-offset compare hides the slip.
     - serious
     - d within ±0.1 UI or a deskew of at least 340 ps at ff; the lane compares at the alignment
       the codes predict.
     - lane figures ``words_received`` and ``predicted_slip``; row ``prbs_errors``
   * - U4
     - A recalibration bench that steps from 25 to 105 °C moves an eye edge 7 to 10 codes, past the
       ±3-code re-centre, a case the 1 °C/ms ramp never produces.
     - serious
     - The recal bench ramps the model's figures at 1 °C/ms with 1 % droop through the logic's
       windows.
     - row ``recal_centre_error``; recal figures ``windows`` and ``largest_move_codes``
   * - U5
     - 90 offset samples with the RTL in ``d_cosim`` cost 90 to 150 CPU minutes.
     - serious (CI)
     - A Python mirror of the calibration searches each sample; the RTL runs on the first sample
       of each corner and must agree.
     - offset bench, first sample of each corner (``cosim_trim``); logic case
       ``offset_trim_and_mirror``
   * - U6
     - An unloaded replica leaves about 240 ps of path offset with the byte on c2c.
     - minor
     - phase_cmp's replica c2c carries the byte's clock load.
     - ``blocks.path_offset_rise_ps`` and ``blocks.path_offset_fall_ps`` (18.1 / 13.3, 9.0 / −9.2
       and 17.2 / 13.4 ps at tt, ss and ff) and ``blocks.vcdl_max_step_ps`` (22.1, 23.6 and
       19.9 ps), clean-clone CI run of ``72ac0da``

Review of the logic, model and corners
--------------------------------------

The landing of the logic, the model and every non-flow row at every corner was reviewed by reading
its cells, benches, RTL, cases and model, by its clean-clone CI run, by a synthesis and a trial of
the stock flow, and by two lane runs at the ends of the tDQSCK range with other PRBS seeds. The
rows V8, V9 and V12 name the later work that mends them, and V4 to V7 and W2 the cases that cover
the logic's repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The line rows were measured at trims from a scripted transistor SAR while the lane ran at the
       logic's trims, and nothing compared the two.
     - serious
     - The blocks, lane and recal benches take both trims from the logic on the model, and the
       line sweep, settling deck, anchor runs and lanes run at them. The strobe timing deck still
       runs at trims that Python fits to the DAC and line tables. The reading at t−1 to t+2 is
       gone: since X3 and Y5 the blocks bench runs the sequencer's search on the transistor strobe
       path in one transient, and its final trims must lie within one step of the logic's.
     - rows ``vcdl_span``, ``vcdl_step`` and ``vcdl_monotonic`` (``blocks.vcdl_span_ps``,
       ``blocks.vcdl_max_step_ps``, ``blocks.vcdl_negative_steps``) at the logic's trims; project
       rows ``trim_check`` (``blocks.trim_check_misses``) and ``vcdl_span_at_flip``
       (``blocks.vcdl_flip_span_ps``)
   * - V2
     - The tracking ramp covered 10 °C, traffic ran only after each window, and the row read 0
       errors with recalibration off.
     - serious
     - The model ramps from 25 °C to 105 °C (tt, ss) or −20 °C (ff) at 1 °C/ms on block sets
       measured at both ends, the far one at the drooped supply, with traffic before every window.
       A control run with recalibration off and one with the re-centre off run beside it.
     - rows ``tracking_errors``, ``tracking_bits``; project row ``tracking_control_lost``; blocks
       figures ``tracking_windows``, ``tracking_largest_move_codes``,
       ``recentre_off_centre_error_ps``
   * - V3
     - The line bench's range trim ran on typed-in path and comparator offsets, and the logic
       bench on stale typed-in figures.
     - serious
     - The line bench measures both offsets in place at each anchor. The logic bench reads
       ``tests/cases/params_<corner>.json``, written by ``make cases RUN=<run folder>``.
     - row ``line_range_model`` and the idac fault; logic bench
   * - V4
     - A read FIFO of depth 4 overflows with one more cycle in its pointer loop.
     - serious
     - Depth 8, with Gray pointers through ``wandqs_sync`` whose stage count is a parameter of
       ``wandqs_byte``. ``read_valid`` marks each word once and a pop acknowledges it in the same
       cycle or later, so a controller that registers ``read_valid`` keeps the full rate.
     - logic cases ``stream_at_every_phase`` (20 phases of the strobe against the word clock, pops
       in the same and the next cycle), ``back_to_back``, ``isolated_bl16`` and
       ``stream_three_stage_sync`` (a second build with three-stage synchronisers)
   * - V5
     - A refresh window right after a read takes the burst's last word with no flag.
     - serious
     - A window or a training run starts only after ``read_en`` has been low for the read
       latency and the FIFO's delay and the FIFO is empty, the sequencer pops only its own words,
       ``refresh_window`` counts on its rising edge, and a read or training command that comes
       while the sequencer runs raises ``command_dropped``.
     - logic case ``refresh_after_read`` (refresh 0 to 3 cycles after the last read, a refresh
       held four cycles, commands during a window); the harness waits on ``window_pending``
   * - V6
     - The widen's write enable crosses into the strobe domain with no synchroniser.
     - serious
     - The enable is latched on the gate-open pulse in the static preamble and holds over the
       burst. Every crossing goes through ``wandqs_sync`` or ``wandqs_reset_sync``, and the strobe
       domain's reset is released only while its clock is stopped. Icarus shows no metastability,
       so the split pointers themselves are covered by the flow's crossing constraints.
     - logic case ``read_mode_mid_stream`` (eight cuts, each burst whole or absent, no shift
       after); ``flow/wandqs_byte.sdc``
   * - V7
     - 24 956 cells and −15.9 ns of setup slack on the word clock at the slow corner.
     - serious
     - Edges written one bit a cycle with running minima and maxima, registered table reads with
       one port a table, one nearest-delay unit and a bit-serial deskew, a registered checker word
       with byte popcounts, 11-bit tables with no reset, one offset search for the byte, and a
       parallel register read mux. Training reads grew to eight words, so training takes 63.9 µs.
     - ``make flow-trial`` to global route (README, Results); logic case ``direct_search``; row
       ``training_time``; the flow rows stay open until the flow bench is built
   * - V8
     - At ss, 1.71 V and −20 °C the range trim ends at ``trim_base`` 0 and ``clk_o`` stops.
     - serious
     - The line's stages and replica carry a 4/0.15 diode beside a 4/0.15 biased load, with the
       swing set by a reference one PMOS diode below vdd. phase_cmp decides on the rising edge of
       ``clk_e`` with a mutex between two pulse-set latches, whatever its duty. idac's trim floors
       sit below the slowest anchor, so both anchors lie inside the trims at every crossing, and
       the range trim raises ``range_fail`` when ``clk_o`` stops.
     - the crossings' range trim in the sweep of ``292fa70`` (``doc/corners.rst``), which passes at
       four crossings and fails at sf and fs on the falling anchor (``crossed_corners_strobe``);
       project rows ``trim_check`` and ``line_range_model``; logic case
       ``stopped_clock_range_fail``
   * - V9
     - The DAC's mirror gate line settles a step over 100 ns or more.
     - serious
     - idac steers its units between the line and dump diodes, so the mirrors never leave
       saturation, and hangs its arrays on a 60 µA diode. The line's diode and tails have L 0.25,
       a quarter of the gate area on vbn, and its replica amplifier runs at twice the line's current
       in four units with a light mirror and a damping resistor before the load gates. The line sweep steps its
       64 codes in two transients.
     - blocks figure ``dac_settle_ns``, 4.09 ns at tt and ff and 5.34 ns at ss in the clean-clone
       CI run of ``72ac0da``, and 4.71 ns at ss_cold and ff_hot_low in the settling deck alone, so
       only ss is still one edge over 5 ns (``dac_settling``)
   * - V10
     - The slicer's setup and hold searches and the comparator's offset search printed a window
       end or a stale value when they never bracketed.
     - serious
     - Each trial echoes its point and decision, and the bench fails on a search that never
       brackets, ends at a window end or misses a trial. The setup search had never bracketed and
       printed −8.3 ps at tt, so its window now starts at −150 ps.
     - ``tests/test_blocks.py`` on the logs in ``tests/cases/``
   * - V11
     - The rx_dq trim fault reran all 90 mismatch samples, 16 minutes of CI.
     - serious (CI)
     - The fault trips project row ``rx_trim_carry`` on the ``rx_trim`` bench (a few CPU seconds a
       corner). Row ``offset_resolve`` caught it too in the clean-clone CI run of ``1b7f804``.
     - fault entry of ``rx_dq_trim_msb_width.patch``
   * - V12
     - The strobe is single-ended from the gate on, so its duty error grows with the gate's delay.
     - serious
     - A differential strobe into the line or a duty trim, with the drawn line.
     - not mended yet (``strobe_duty_error``); both slicers lie within ±20 ps of the settled eye's
       centre in the clean-clone CI run of ``f28c72a``
   * - V13
     - The model trained at tDQSCK 2.5 ns whatever the lane's DRAM model drove, and the gate opened
       outside the preamble at 1.5 ns.
     - serious
     - One tDQSCK feeds the model's training and the lane: 2.5 ns at tt, 3.5 ns at ss, 1.5 ns at ff.
     - project rows ``gate_in_preamble`` and ``recal_gate_in_preamble``; rows ``prbs_errors`` and
       ``prbs_bits``
   * - W1
     - One path and one comparator offset served both anchors, so a strict t, t+1 check failed on a
       sound line.
     - serious
     - Both offsets are measured and modelled apart at each anchor. Since X3 and Y5 the check runs
       the logic's search on the transistor strobe path in one transient and takes its final trims
       within one step of the logic's.
     - project row ``trim_check``
   * - W2
     - A latched write enable stays set through a window's range trim.
     - serious
     - ``cal_en`` and ``rx_cal`` clear the latched enable at once.
     - logic cases ``back_to_back`` (no word written during the range trim window) and
       ``refresh_after_read`` (the window's FIFO writes are its own training reads' words)
   * - W3
     - The budget table did not add up and no deck's cost was known.
     - serious (CI)
     - Every ngspice run logs its deck and CPU time in ``decks.log`` of its bench folder, and every
       bench prints its CPU time. The lane runs as two decks side by side and faults sit on short
       benches. The data path deck runs once for each trained set, at the logic's final trims. In
       the blocks, lane and line benches the first range trim starts from the path offsets last
       measured at the corner, so one anchor pass usually serves, and a later pass leaves out gmin stepping where it failed in both decks
       of the one before. The long benches draw their ngspice runs from one pool of ten slots at
       nice 10. Each bench's ``minutes`` is 1.5 times its longest wall time in the CI runs of
       ``b7a93b0`` and ``ad15cf6`` (12 for the line bench).
     - ``cpu_time_s`` of every bench and ``blocks.transistor_search_cpu_s``. In the clean-clone CI
       run of ``72ac0da`` the blocks bench took 2041 CPU s at ff against its 1800
       (``bench_cpu_budget``) and CI 38.5 minutes against the aim of 30 (``ci_time``)

Review of the benches
---------------------

The benches that judge the lane's own trims and DRAM timing were reviewed when they landed. Of that
review, X3 and Y5 bear on the range trim, and X1, X4, X5 and Y1 on the read path from the burst's
first bit. X2 and Y2 to Y4, the strobe's start-up, go with the strobe path.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X3
     - At ff and −20 °C an anchor trial's decision depended on the trial before it in its deck,
       while the chip runs the logic's trials one after another in one transient, which was never
       simulated.
     - serious
     - The blocks bench runs the logic's successive approximation on the transistor strobe path in
       calibration mode in one transient from one operating point. An ngspice control loop sets
       each trial's trims from the majority of four decisions of ``late``, as the sequencer does.
       The bench replays the loop's decisions through the Python mirror of the search, which the
       logic bench's case ``range_trim_and_mirror`` checks against the RTL.
     - project row ``trim_check``; blocks figures ``transistor_trim_base``, ``transistor_trim_fs``
       and ``transistor_trials``
   * - Y5
     - Trials from their own operating points are no fixed reference at ff, because source stepping
       starts from the last trial's state, and the four-trial anchor decks cost about 20 CPU
       minutes at ff.
     - serious (CI)
     - The trim check judges only the final trims of the one-transient search, within one step of
       the logic's. The anchor runs take one transient an anchor, for the path offsets, without
       device bypass, and phase_cmp's offsets come from its own deck in every bench.
     - project row ``trim_check``; the CPU table in the README
   * - X1
     - The lane compared bits only after a 16-bit 1010 lead-in and took the eye from the fifth bit,
       so it reported 0.826 UI at ss while the eye from the burst's first edge was 0.448 UI.
     - serious
     - Every lane and recal deck carries PRBS7 from its first bit after the preamble, opening on a
       lone 1, and the eye, both slicers, every bit's margin and the strobe spacing are taken over
       every bit and period. The deskew's switched-off loads, which floated after an idle bus and
       made the first rising edge 184 ps late at ss, are held on their stage nodes.
     - rows ``eye_width``, ``prbs_errors`` and ``recal_centre_error`` on the whole burst; lane
       figures ``first_word_eye_ui``, ``first_word_centre_shift_ps``, ``bit_margin_left_ps``,
       ``bit_margin_right_ps`` and ``spacing_NN_ps``; tests ``test_eye_of_a_narrow_first_bit``,
       ``test_bit_margins_of_a_narrow_first_bit`` and the worst-first and worst-last cases
   * - X4
     - The 1.866 Gb/s lane at ss stopped in its receiver-path check, and nothing recorded the
       stretch figures away from tt.
     - minor
     - ``make lane-1866`` runs that lane at ss and ff and writes a results file. After the
       deskew's fix the ss lane stops earlier, in the logic's training, on ``deskew_saturated``.
     - ``make lane-1866``; pending row ``stretch_1866_ss``
   * - X5
     - Three logic cases missed on parameter sets measured in CI, with causes not examined.
     - minor
     - With the model sampling from the idle bus the cases were run again on sets of the blocks
       bench. Four cases that expect the settled eye fail and are listed with their figures, and
       ``recal_follows_drift`` stays listed.
     - the logic bench's listed misses in ``signoff/pending``
   * - Y1
     - The model held median receiver delays and settled strobe constants and sampled from the ninth
       UI, so the logic centred on the settled eye, about 100 ps from the whole burst's centre at ss.
     - serious
     - The model holds every edge's delay by its bit position from the burst's first bit and the
       strobe's edge times for the first 16 periods, both measured at the corner, and samples from
       the first bit, so the logic trains on the whole burst's eye.
     - rows ``model_agreement`` and ``recal_centre_error``; tests
       ``test_a_late_first_edge_narrows_the_eye_by_the_expected_amount``,
       ``test_an_early_or_late_first_edge_moves_that_slicer_worst_distance`` and
       ``test_burst_delays_by_position_from_the_first_bit``
   * - AA1
     - README omitted the read postamble and ck800's drive: a 0.5 tCK postamble drops a read's last
       byte; ck800 from a kit buf_4 puts the largest step at ss over 25 ps.
     - minor
     - README states both.
     - reading of the README

Review of the strobe delay at every crossing
--------------------------------------------

The landing of the strobe delay at every crossing was reviewed by its clean-clone CI run, by short
runs of the line's decks at both ends of its current and by reading the notes against the code.
Z6 to Z8 and Z13 come with the read path. Z1 to Z5 and Z9 to Z12, the line's bias, its settling
and the range trim deck, go with the strobe path.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z6
     - The README's range-trim paragraph and rows R3, R7, T1, U6, V1 and W3 stated timings, passes
       and figures that the code no longer has.
     - minor
     - Each states what the code does or names a figure that a bench prints today, and the README
       lists the decks that still run at codes picked in Python.
     - reading of the README and this table against the code
   * - Z7
     - The failure notes held about 168 notes in 1526 lines, with about 15 failures told again
       across 45 notes.
     - minor
     - One note a failure, with its figure, cause, fix or pending key and run. Notes that keep
       recorded attempts list them one a line. The corner crossings note is not shortened yet.
     - reading of the failure notes
   * - Z8
     - One module held deck text, every block's measurements, the model's assembly and the
       training orchestration, and imported the range trim deck, which imported it back.
     - minor
     - Deck text, front-end measurements, strobe and line measurements, the model's parameters and
       the anchoring and training sit in modules of their own, with no import cycle and one
       ``measured_line``.
     - the blocks bench at tt before and after the split: 60 of 60 figures equal
   * - Z13
     - dq_match copies the line's replica at code 0's current, where the replica amplifier is at
       its limit at ss_cold, so mending the replica reopens the DQ front end.
     - serious at ss_cold
     - dq_match's bias stays as it is in the read path work, and its replica changes with the
       line's in the strobe path work.
     - the lane's whole-burst figures in the strobe path work's CI run

Figures against the plan
------------------------

The blocks bench prints the figures that stand for R1, R3, R7 and R9 at every corner, and the
README's results table gives them, on the schematics. Two budgets of the plan stand as follows:

- d (R3, T3) is −0.22 UI at tt and −0.61 UI at ss with the byte's clock load, against ±0.1 UI. The
  deskew spans 380 ps at ff, the plan's alternative, and the logic's deskew step now aims every
  bit's eye centre at the line's middle code, so the deskew takes the common offset and the second
  centring leaves the line near code 32. Before, the line ran to code 63 at ss, where it drops the
  first strobe edge after the static preamble (design failures, "First strobe edge lost with the
  line at code 63 at ss"), and the transistor lane took every bit two UI off the alignment the
  model predicted. With the change, the lane runs of ``signoff sim`` put the line at codes 32 (tt),
  31 (ss) and 30 (ff) and the deskew at 14, 2 and 30. At ss the deskew then sits two codes (about
  30 ps) above its end, so a bit that arrives later than the byte's mean by more than that cannot
  be moved onto the mean; the target code of the line is not yet traded against the deskew's room.
- The sampling points (T2, U1) are not yet within ±20 ps of the eye centre. The model's data path
  was about 20 ps slower than the lane's (design failures, "Sampling points late against the
  model"), and with it corrected the worse slicer sits 24.0 ps (tt), 23.4 ps (ss) and 5.5 ps (ff)
  from the centre in the CI run of ``bae6a10``, against 34, 47 and 29 ps in that of ``6a098a7``.
  In the CI run of ``1b7f804``, with the pads on the kit's ESD diodes and the tt lane on
  trapezoidal integration instead of its Gear rerun, the worse slicer sits 14.2 ps (tt), 24.0 ps
  (ss) and 5.1 ps (ff) from the centre, so ss alone misses. At ss the two slicers straddle the
  centre (+6.2 and −24.0 ps), split by the strobe duty error (T6) of −20.1, −28.4 and −6.0 ps at
  tt, ss and ff against ±25 ps. Both stay open. The recalibration centre error (U4) is 35.5 ps at
  ss and 33.9 ps at ff in the same run, within its 40 ps.
- In the CI run of ``ac19e30``, with every trim from the logic, both anchors measured in place and
  the data path measured at the logic's trims, the worse slicer sits 15.7 ps (tt), 25.4 ps (ss)
  and 3.9 ps (ff) from the centre, with strobe duty errors of −21.5, −26.2 and −4.1 ps, so ss alone
  still misses both targets. The recalibration centre error is 38.5 ps at ss and 20.5 ps at ff.
- In the CI run of ``b7a93b0``, with a probe of the path offsets ahead of the anchor runs, the
  worse slicer sits 14.9 ps (tt), 25.4 ps (ss) and 3.5 ps (ff) from the centre, with strobe duty
  errors of −21.9, −26.2 and −3.5 ps; the recalibration centre error is 36.4 ps at ss and 28.6 ps
  at ff.
- The path offset that the replica leaves (R1, U6) is 31 ps at tt and 20 ps at ss with the replica
  carrying the byte load (−85 ps at ss before).
