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
     - lane bench prints ``path_offset_ps``, ``vcdl_t0_ps``, ``vcdl_t63_ps`` and
       ``vcdl_max_step_ps`` after the transistor SAR; row ``vcdl_step`` pending (blocks bench)
   * - R2
     - 6-bit trims must cover a 2.3:1 spread of bias and load, so a step is 13 to 26 ps of t63 and
       tracking dither takes the whole drift budget.
     - serious
     - 8-bit trims (at most 5 ps a step); tracking moves only when 12 of 16 decisions agree.
     - idac has 8-bit trims; row ``vcdl_span`` and the dither case pending (blocks bench, logic)
   * - R3
     - dq_match on the code-32 current: code 32 is not mid-range, the sweep sees one edge and
       centres 47 to 97 ps early or on the neighbouring bit.
     - serious
     - dq_match on the code-0 current; d at deskew mid-code within ±0.1 UI at every corner.
     - lane bench prints ``d_offset_ui``; rows ``eye_width`` and ``prbs_errors``
   * - R4
     - A gate that closes a fixed time after the command cannot fit tDQSCK from 1.5 to 3.5 ns; it
       either cuts the last bits or stays open into high impedance, where rx_dqs chatters.
     - serious
     - Open and close both follow ``gate_code``; gate training reads ``pre``.
     - lane burst starts and ends in high impedance and prints ``gate_pre``; tDQSCK cases
       pending (logic bench)
   * - R5
     - div4 held in reset while the gate is closed loses the delayed last edges, so the last word
       never loads and the next burst shifts by 8 bits.
     - serious
     - div4 and deser reset by a pulse at gate opening only; 1.5 tCK postamble; widen writes on the
       completing edge and only in read and training modes.
     - lane bench prints ``words_expected`` and ``words_received``; BL16 cases pending (logic)
   * - R6
     - A re-centre that probes c ± 3 never moves while the DQ side drifts 45 to 70 ps with
       temperature.
     - serious
     - The re-centre probes ±3 codes around each recorded eye edge.
     - row ``recal_centre_error`` pending (recal bench)
   * - R7
     - A 5-bit deskew needs 7.7 ps steps at ff and reaches 16.5 to 21 ps at ss before the carry.
     - serious
     - 6-bit deskew, range at least 240 ps at ff, step at most 12 ps at ss.
     - lane bench prints ``deskew_range_ps`` and ``deskew_max_step_ps``; rows ``deskew_range`` and
       ``deskew_step`` pending (blocks bench)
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
     - lane bench prints ``rx_gain``; row ``offset_resolve`` pending (offset bench)
   * - R10
     - The VREF search spends 6.4 µs of the 7 µs allowed for it.
     - minor
     - Training budget recounted at 51 µs.
     - row ``training_time`` pending (model)
   * - S1
     - An isolated BL16 read loads bits 8 to 15 on the last clk_div edge, where wandqs_widen still
       sees bits 0 to 7, so the FIFO gets a stale byte.
     - serious
     - widen and the FIFO write side run on a copy of clk_div delayed past deser's clock-to-q,
       constrained at both timing corners, with deser's register in the logic bench's model.
     - pending item ``widen_last_word`` (logic not built)
   * - S2
     - With the inverse-current DAC, the midpoint of the eye edges in codes lies 40 to 66 ps from
       the eye centre.
     - serious
     - Edge codes are turned into delays by a table of the final DAC shape, averaged, and the
       nearest code is chosen; eye width is reported in delay.
     - the lane's centring already converts through the measured delay table; pending item
       ``centring_by_delay_table`` for the logic
   * - S3
     - An eye wider than 0.62 UI with 0.19 UI of offset has its left edge before code 0, so no
       edge is found and the centre lands 36 ps late.
     - serious
     - When an end code still passes, compare against data shifted by one bit and move the
       neighbouring bit's edge by one UI.
     - pending item ``centring_edge_outside_sweep`` (logic not built)
   * - S4
     - Once vcdl is drawn, nothing puts its extracted netlist back into the lane, which would keep
       passing on a schematic line.
     - serious
     - Extract vcdl in CI and use that netlist in the blocks, lane and recal benches; fail when it
       is missing.
     - row ``prbs_errors`` pending until then; pending item ``extracted_line_in_lane``

Figures against the plan
------------------------

The lane bench prints the figures that stand for R1, R3, R7 and R9 at every corner, and the
README's results table gives them from the last CI run, on the schematics. Two budgets of the plan
are missed there:

- d (R3) is within ±0.1 UI at tt but not at ss and ff, because the deskew's insertion delay and the
  gate latency do not follow the range trim. The lane's centring moves the deskew by the measured d,
  so every word still arrives in order, but the logic's centring will need the same step.
- The path offset that the replicas leave (R1) reaches −85 ps at ss, so t0 and t63 there sit about
  62 and 86 ps above their targets while the span and the largest step stay within their limits.
