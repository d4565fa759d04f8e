Design failures
===============

Each note gives what failed with its figure, the cause, and the fix or the key under which it
stays open in the pending list. Figures come from the schematic unless a note says otherwise, and
a note names the run that gave them where one was recorded.

Channel
-------

- **Channel ISI over budget.** PRBS7 through the channel's own S-parameters closes about 182 ps of
  the eye against the plan's 150 ps (an eye of about 443 ps, numpy estimate in
  ``channel/make_channel.py``, no crosstalk), with −5 dB at 800 MHz, the 40 Ω driver and 60 Ω ODT.
  Moving loss between conductor and dielectric, or the corner frequencies, won back only a few ps,
  so the closure comes with the loss itself. It is carried as a budget miss, and the lane run
  judges the eye at the slicer input against 0.5 UI.
- **Channel netlist too slow.** The first ladder (60 sections, four skin and two dielectric
  branches a section) cost about 150 CPU s for 200 ns alone. It was cut to 50 sections of 5 ps
  with three skin branches and one dielectric branch, about 2500 unknowns and 33 CPU s for 200 ns.
- **Short line distorts the eye.** Shortening the line to 200 ps with 40 sections cut the
  estimated eye from 443 to 377 ps through skin dispersion. The line is kept at 250 ps of lossless
  delay.
- **Loss split needed an unphysical tan δ.** A fixed split of loss between conductor and
  dielectric needed an effective tan δ of 0.1 to 0.3, which added 3 to 4 pF at low frequency. The
  dielectric now uses a physical tan δ of 0.02, and only the skin coefficient is fitted to −5.0 dB.
- **Loss fit out of range.** The fit found no root in its range of 0.1 to 2 Np. The range is now
  0.05 to 5 Np.

Front end and bias
------------------

- **Receiver pair bulk on the tail.** The well capacitance on the tail node gave 60 to 74 ps of
  pattern jitter and 68 ps of duty-cycle error at ss. With the PMOS pair's bulk moved to vdd these
  are 14 and 12 ps at ss.
- **Receiver second stage too slow.** Rail-swing comparator nodes followed by two inverters were
  limited by their charging current (283 and 316 ps at tt). A self-biased feedback inverter and one
  inverter replaced them.
- **Receiver loads in triode.** Diode loads cut to W 2 µm raised the pair drains to 1.04 V, and the
  pair no longer switched fully at ss. The loads are 5.3 µm at L 0.2 µm.
- **Receiver offset at ff.** Mirrors at L 0.15 µm with the feedback inverter left ±35 mV of
  single-ended offset at ff, so ±25 mV did not reach a rail. A mirror length of 0.2 µm gives
  ±11 mV at every corner.
- **Latch between the receiver outputs.** A weak cross-coupled latch, tried for duty cycle, added
  5 to 14 mV of hysteresis and made the duty-cycle error worse. It was removed.
- **Bias start-up device out of the model's range.** A start-up PMOS of W 0.42 / L 20 µm failed the
  ss model's parameter check (Pclm not positive) and aborted the run. L is now 8 µm.
- **VREF DAC transient stopped.** The settling run ended with a time step too small at the stop
  time. The testbench now sets a 200 ps maximum step.
- **Pad capacitance outside ±10 % at ss and ff.** The pad measures 231 fF at ss and 171 fF at ff
  (200 fF at tt). The MIM stand-in for the pad metal and both diode junctions each move 14 to 15 %
  over the kit's corners, and nothing trims them. Recorded as a budget miss.
- **rx_dqs duty-cycle error and rx_dq delay at ss.** The single-ended duty-cycle error of rx_dqs is
  15.9 ps at ss against a budget of 15 ps, and the differential delay of rx_dq was 254 ps at ss
  against 250 ps. Both receivers draw 1.09 to 1.32 mA against about 1.0 mA. Both were recorded as
  budget misses. The single decision chain of rx_dq later brought its delay at ss to 237 ps
  (Receiver and offset bench).

Strobe delay line and range trim
--------------------------------

- **Delay did not follow 1/I.** The classic symmetric load, with the replica setting vbp as the low
  level, gave a delay proportional to I^−0.65 and a last step near 25 ps. A fixed-swing replica (an
  OTA holding the replica's low level at 2/3 vdd) gives close to 1/I.
- **Line collapsed at ss.** Eight stages with MIM loads stopped switching below about 45 µA at ss,
  and the SAR ran to trim_base 0. The line now has 12 stages without MIM loads, and the DAC a
  32 µA floor.
- **c2c inverted.** The output was taken from the inverting side, so ``clk_e`` fell on a rising
  input. The pair's gates were swapped.
- **Path offset grew with a stronger c2c.** A 2/0.5 tail raised the path offset from 45 to 261 ps,
  because the CML line output and the replica's CMOS input diverge. It was reverted to a 1/1 tail
  with a 4 µm pair.
- **Falling reference 100 ps off.** One multiplexer copy with c2c's ``clk_o`` as the falling
  reference disagreed with the rising one by 100 ps. A phase splitter now drives two copies, both
  read from the ``clk_e`` side.
- **Resistor level shifters.** Level shifters in front of the c2c copies split rise from fall by
  64 ps without reducing the spread over corners. They were removed.
- **Anchor error at ss, and trim_fs out of range.** In the trim testbench the c2c copy in phase_cmp
  saw CMOS levels while the real c2c sees the line's CML edges, so the anchors missed by +79 ps
  (t0) and +39 ps (t63) at ss. With the replica carrying the byte's clock load and copying the new
  c2c, the rising anchor's path offset is 39, 16 and 22 ps at tt, ss and ff. On the ss process at
  25 °C (the recal bench's training) the path offset was still 91 ps, code 0 had to reach 516 ps
  and the fs DAC gave 532 ps, so the logic ended at trim_fs 255 with ``range_fail``. The fs mirror
  now divides by 24 instead of 32, code 0 reaches 483 ps and training ends at trim_fs 190.
- **Trim range against a 2.3:1 spread.** A linear 8-bit trim_base gives 3.3 ps a step at the found
  codes but cannot cover the full bias spread at 5 ps a step. Open, with no pending key.

Sampling, deserialiser and gate
-------------------------------

- **Slicer aperture.** The first sizing (tail 2 µm, pair 2 µm, latch 1 µm) gave a 47.5 ps aperture
  and 241 ps from clock to q at ss. A tail of 6 µm, pair of 4 µm and latch of 2 µm give 37.8 and
  215 ps.
- **Deserialiser hold.** The hold margin of d_e at the even shift register was 0.4 ps at tt,
  because the clock buffer's insertion delay equalled the slicer's clock to q. Larger clock buffers
  and a two-inverter buffer on d_e and d_o give 81 to 162 ps.
- **Deskew ISI.** Four chain nodes with up to 16 units each had a 450 ps time constant at ss, and
  rise and fall drifted 100 ps apart. Eight nodes with at most eight units each hold it to 11 ps.
- **Deskew carry step.** With uniform units the step at code 32 was 13.2 ps at ss. The lower bits'
  units were lengthened by 1.5 % and 0.5 %, which gave 11.65 ps. The off-state fix below sized the
  cell again, and the largest step became 16.9 ps at ss with 380 ps of range at ff. One 1.055 µm MIM
  unit with its own switch for every bit now gives 11.93 ps at ss and 244 ps at ff (deskew testbench
  of ``f34f512``), under 2 % inside both design targets, because a small MIM unit changes 1.72 times
  from ss to ff.
- **Deskew power.** Units of 1 × 1.5 µm with 1.95 µm drivers drew 0.37 mW. Units of 1 × 1 µm with
  1.27/2.54 µm drivers draw 0.26 mW, with the range and step still met.
- **Deskew off state after an idle bus.** The first rising edge of a read reached the slicer input
  184, 93 and 43 ps after the settled edges at ss, tt and ff, and the whole burst's eye was 0.561 UI
  at ss (receiver path probe at the lane's deskew codes). A switched-off MIM plate floated. After
  the idle bus the first falling edge pushed it to about −0.64 V, so its off switch conducted in
  reverse and the stage carried the load its code had switched off. Each unit now has a PMOS from
  its stage node to its plate, on while the unit is off, so an off plate follows its node. The
  excess is 18, 17 and 14 ps and the eye 0.813 UI at ss in the same probe (``f34f512``).
- **Gate close at ss.** At ss the gate closed 190 ps after the strobe lines went undriven and passed
  one chatter pulse, because the gate's own latency spread 465 ps from ff to ss. A retiming
  flip-flop on ck800 now follows the gate's tap. Clocked at first from ``ck`` and ``ck_b``, which
  carry the 31 chain latches, it still spread the open instant by 180 ps from tt to ss. Its own
  ck800 buffer and transmission-gate picks without restoring inverters bring the spread from ff to
  ss to 234 ps for the opening edge and 144 ps for the closing edge, and code 7 closes the
  testbench's burst 300 to 425 ps before the first chatter pulse at every corner.
- **Dynamic latches broke the operating point.** The gate's 31 half-cycle C2MOS latches held their
  state as charge, so the lane's DC operating point took 2300 to 4700 Newton iterations under gmin
  stepping (20 to 60 s a run). A clocked keeper on each latch makes them static, and the operating
  point of the gate alone converges in 30 iterations.

Lane
----

- **Eye judged after a lead-in.** The lane compared bits after a 16-bit 1010 lead-in, took the eye
  from the fifth bit and the sampling points as means, and reported 0.844, 0.826 and 0.838 UI in
  the CI run of ``6a1e675``, while the eye from the burst's first edge was 0.629, 0.448 and
  0.696 UI. The lead-in hid the idle bus's first bits. Every deck now carries PRBS7 from its first
  bit after the preamble, opening on a lone 1, and every bit, edge and period counts. On the tree
  of ``58ac20b`` the whole burst's eye is 0.741, 0.718 and 0.742 UI, and the first word's centre
  lies −1.0, +5.8 and +1.8 ps from the settled eye's.
- **Slicers off the whole burst's eye centre.** With the lane judged from the first bit and the
  model still sampling the settled eye, the slicers sat 54 to 116 ps early at every corner,
  ``margin_error_pct`` read 156, 1260 and 48 % and the recal bench 101.7 ps at ss (runs of
  ``bba4a78``). The model now takes the start-up tables (Model from the idle bus), and the same
  benches read 4.9, 15.4 and 6.9 % and 31.2 ps at ss, but 46.8 ps at ff, where the even slicer's
  mean lies 16.3 ps from the centre and its first edge about 31 ps later than settled
  (``wandqs:spec:recal_centre_error``, with the strobe's start-up).
- **rx_dq 1010 duty and first edge.** Settled, a 1010 pattern's high minus low time at the slicer
  input is +12.9, +18.3 and −20.9 ps at tt, ss and ff against ±15 ps (receiver path probe of
  ``f34f512``, trim 16). It follows rx_dq's offset at that trim on the channel's slow edges and its
  direct-drive rise and fall skew (−10.5, +6.2, +12.9 ps at ss, tt, ff) in the feedback and output
  inverters, which move in opposite directions over the corners. Resizing them traded the spread
  for a 45 to 54 ps skew or a 313 ps delay at ss. Its first edge also moves about ±15 ps with the
  depth of the idle input below VREF. Not mended (``dq_duty_1010``).
- **Lane receiver trim from the model's offset draw.** The lane's rx_dq trim is the logic's trim of
  the lane's bit on the model, which draws a 10 mV random offset for that bit, while rx_dq's own
  offset at mid-trim is measured and not carried. The transistor lane then runs rx_dq off its
  null (trim 14 at ss, about +7 mV), which moves the 1010 high minus low time by about 60 ps at
  ss. Not mended (``rx_trim_model_offset``).

- **Gate opened after the first strobe edge.** The gate code added the gate's own latency to the
  target instead of subtracting it, so at tt the gate opened 160 ps after the first rising strobe
  edge. ``pre`` read 0, the first strobe cycle was lost and the words came out one bit late. The
  code now opens the gate one tCK into the preamble as the gate sees it (``gate_pre`` 1).
- **DQ path one bit late.** With a 12-stage dq_match and the deskew's 464 ps insertion delay, the
  DQ path at code 0 and deskew mid-code was 0.74 UI slower than the strobe path. The centring still
  found the eye, but the odd slicer took bit 0, so every word shifted by one bit and the first word
  was lost (19 of 20 words). dq_match now has three cells, and d is −0.04 UI at tt with 20 of 20
  words received.
- **Lane run time.** A first full lane run at tt took 31 CPU minutes. The gate's dynamic latches
  cost 20 to 60 s of gmin stepping in every operating point, ngspice limited its step to the print
  step (2 ps), and the channel's 2500 unknowns made factorisation a third of the time. The latches
  got keepers, the decks set a 30 ps maximum step apart from the 5 ps print grid, and the lane decks
  use KLU.
- **First strobe edge lost with the line at code 63 at ss.** With the logic's codes the lane at ss
  (d = −0.61 UI) ran at line code 63, and 64 of 128 bits and 19 of 20 words came out wrong, two bits
  late against the model. The CI run of ``b99aabe`` counted 81 rising strobe edges at rx_dqs after
  the gate opened and 80 on ``clk_e``. At code 63 on the ss process at 105 °C the line swings only
  ±0.3 V at 800 MHz, so the first pulse after the static preamble leaves it as a runt of +0.16 V
  that c2c does not follow. The logic now centres the line near code 32 (Common offset d outside
  ±0.1 UI). The line still drops that edge at code 63, which tracking reaches only after about 30
  codes of drift.
- **Lane operating point at ff with the deskew at code 30.** In the CI run of ``3da9065`` the ff
  lane's operating point failed under KLU. Gmin stepping failed both ways, and source stepping met
  a singular matrix at the deskew's first inverter output. The run fell back to the default solver
  and its transient took over an hour of CPU. The lane decks now hang a shunt resistor from every
  node to ground (``.option rshunt``), and a 0.5 ns run of the same deck found its operating point by
  dynamic gmin stepping under KLU.
- **Lane transient stopped at its first step.** With the deskew at 19 (tt) and 34 (ff), the tt and
  ff lanes stopped at 0.1 and 0.05 ps with a time step too small in a pad diode, after a clean
  operating point, and in the CI run of ``bae6a10`` the 1.866 Gb/s lane stopped at 0.05 ps with both
  integration methods. The kit's plain ``diode_pw2nd_05v5`` and ``diode_pd2nw_05v5`` carry about
  1 nΩ of series resistance, an internal node behind about 10^10 S on each pad, and every trouble
  message named that diode. Attempts in short runs of the same decks:

  1. Gear integration, 50 gmin steps or 1 GΩ shunts each got past the start. The shunts stayed at
     1 GΩ, and a deck that stops on a time step too small now runs once more with Gear.
  2. ``itl1=500`` or 50 spice3 gmin steps started the 1.866 Gb/s deck, but the tt deck still
     stopped at 0.67 ns. Neither went into the benches.

  Fix: pad_esd uses the kit's ESD variants (``diode_pw2nd_05v5_esd``, ``diode_pd2nw_05v5_esd``) at
  areas of 32.47 and 64.94, which keep the junctions at 50 and 100 µm². The tt lane then ran on
  trapezoidal integration in 1164 CPU s against 1845 with the Gear rerun (0 errors in 128 bits,
  eye 0.837 UI), and the 1.866 Gb/s lane ran through for the first time (0 errors in 128 bits,
  0.803 UI, 10.53 pJ/b).
- **Deskew sweep window at 1.866 Gb/s.** At ss the deskew's largest delay pushed the second falling
  output edge past the sweep's window of three periods, so the sweep failed there. The sweep now
  runs four periods.
- **Recalibration centre error at ss near and over 40 ps.** Two runs put a slicer near or past the
  40 ps of ``recal_centre_error`` at ss after the ramp to 105 °C.

  1. An early recal bench at ss put the even slicer 39.4 ps early and the odd one 8.0 ps late, with
     an eye of 0.544 UI over a 96-bit burst. The transistor lane took bit 0's receiver trim (17),
     which the logic had set against a random offset that the model drew for bit 0, while the
     transistor receiver has no such offset. ``training.recalibrate`` now takes the offsets, and
     the recal bench runs the model with zero offsets as the lane does.
  2. The clean-clone CI run of ``86e28b9`` read 43.2 ps (odd slicer 43.2, even 9.4 ps early),
     against 36.4 ps in the CI run of ``8c34fcc``. Runs outside CI with the other two anchor methods,
     the replica loop of before ``890ea4e`` and idac's floors of before ``2c77a71`` gave 42.9 to
     43.6 ps. The strobe's duty error at ss (−36.6 ps in the strobe deck) took most of it, and with
     the gate's phase splitter the recal bench reads 29.2 ps at ss and 5.8 ps at ff (Strobe duty
     error from the gate's single-ended path).

Model
-----

- **Model from the idle bus.** The model held the receiver as median delays from the eighth bit and
  the strobe as settled constants, and sampled from the ninth UI, so the logic centred on the
  settled eye. It now holds every edge's delay by its bit position from the burst's first bit
  (first rising edge +77.3, +126.1 and +45.9 ps late at tt, ss and ff on the old deskew in the
  blocks runs of ``c1b4687``, +20.6, +21.2 and +13.7 ps after its fix in those of ``58ac20b``) and
  the strobe's first 16 periods, and it samples from the first bit. On the
  sets of the blocks runs of ``58ac20b`` four logic cases that expected the settled eye fail and
  stand as listed misses (``logic_miss_edge_outside_sweep``, ``logic_miss_skew_on_ff``,
  ``logic_miss_deskew_saturated``, ``logic_miss_vref_clipped``).

- **Nominal eye too open.** The first nominal pulse, a single pole of 150 ps behind 250 ps of
  flight, gave eyes of 0.90, 0.77 and 0.94 UI at tt, ss and ff against the lane's 0.813, 0.700 and
  0.815. A single pole's pattern jitter grows only with a much longer time constant, so it was sized
  by bisection on the model to 310, 277 and 385 ps, which gives the lane's eyes within 0.001 UI at
  VREF code 30 and zero offset. The pulse is a stand-in and not the channel's response.
- **Model too slow for the harness.** ``read_burst`` took 95 to 130 ms for 8 bits of 2048, because
  every decision interpolated both pulses at about ten bit lags, six times. The pulse is now sampled
  once per slicer phase and the sum is a matrix product with the shifted patterns, with jitter taken
  to first order through the pad's slope. Building every shifted pattern at once grew faster than
  linear (380 ms for 16384 bits), so blocks of 256 bit slots are used, which give 6 to 10 ms for
  2048 bits and 0.42 s for 131072.
- **Sampling points late against the model.** In the lane runs of ``9126dd6`` the worse slicer sat
  35 ps (tt) and 47 ps (ss) after the eye centre. In the CI lane runs of ``793c686`` the path from
  the pad crossing VREF to the slicer input was 17 and 21 ps shorter on transistors than in the
  model at tt (rise and fall), 17 and 26 ps at ss and 14 and 3 ps at ff, and the line in place at
  code 32 was 9.0, 11.4 and 9.0 ps longer than the table delay the model reads. Variants of the
  receiver-delay deck split the tt figure:

  1. DAC trims, −12.4 ps. The deck took trims from the line table alone (100 and 130), while the
     logic settles on 113 and 151, because the range trim holds the line short by the offsets.
  2. Pattern, −9.5 ps. Runs of eight bits give only the slowest edges.
  3. Clocked slicers, +5.0 ps at the lane's clock phase. The deck's slicers are idle.
  4. Deskew code 14 in place, +1.7 ps against the deskew table.

  Fix: the deck drives one PRBS7 period on the victim and both neighbours, returns medians and runs
  at the trims the range trim will settle on, and ``strobe_to_line`` carries the line's excess in
  place. In the CI run of ``bae6a10`` the worse slicer then sat 24.0, 23.4 and 5.5 ps from the
  centre, the rest being the strobe duty error. The idle slicers (about 5 ps at tt) stay open.
- **Strobe jitter drawn per bit.** ``read_burst`` drew its 3 ps of jitter for every bit and every
  decision, although the eight bits of a byte decide on the same strobe edge, so their errors came
  out independent. The jitter is now one draw per strobe edge for the whole byte, and a test samples
  eight equal lanes 3 ps after their crossings, where every lane must read alike. The draws changed
  the random sequence of every logic case.

Logic
-----

- **Recalibration window cleared the traffic checker.** The PRBS checker was reseeded for each
  training read, so a window's re-centre reads reseeded it in the middle of traffic, and the
  back-to-back case counted 28 to 36 errors a bit and the tracking ramp 194. Each checker now keeps
  two pattern states, one for training reads and one for traffic, and only the controller's
  restart clears the counters.
- **Harness read stale codes.** The first logic bench run judged the centring with the model's codes
  from the last training read (code 63 of the sweep), so five cases reported a whole-bit slip that
  the PRBS traffic did not show. The harness now copies the logic's outputs into the model before
  every judgement.
- **Two testbench harnesses on one design.** A case that trained twice left the first harness's
  monitor running, and it reported read enables that it had not issued. Each harness now stops its
  own clock, monitor and strobe tasks before the next one starts.
- **Eye edge on the last code.** In the lane bench at tt with the byte's clock load, four bits had
  their right eye edge at code 63 or just past it (edges 61 to 66). Code 63 passed but no code
  passed on the data shifted by one bit, so the sequencer took the edge as missing and raised
  ``centre_fail``. An end code that passes while the shifted data never pass now counts as the edge
  itself, which misplaces it by less than one code.
- **Read FIFO depth of four is close to full under streaming.** With two-stage synchronisers and a
  pop one cycle after the word shows, a word stays about four word times in the FIFO at the worst
  phase. A depth-four FIFO overflows once the pop comes a cycle late (1440 of 1600 words arrive) or
  the synchronisers have three stages (1106 of 1600). The FIFO is now eight deep, and the stream
  cases run both pops and a second build with three stages.
- **A show-ahead FIFO and a registered pop.** A controller that registers ``read_valid`` before it
  pops sees the same head word twice, so it either pops twice or halves its rate. ``read_valid`` now
  marks each word for one cycle, and ``read_pop`` acknowledges marked words in order, in the same
  cycle or later. The sequencer's same-cycle pop is the zero-delay case of the same rule.
- **A refresh window took the burst's last words.** A window accepted right after a read started
  while words were still in flight, and the busy sequencer popped them. A refresh 0 to 3 cycles
  after an 8-word burst started its window after 5 to 8 of the burst's words, and 6 of 40 words
  never reached the controller. A window or a training run now starts only when ``read_en`` has been
  low for the read latency plus the FIFO's delay and the FIFO is empty.
- **Range trim wrote junk into the FIFO.** Once the widen's enable was latched on the gate-open
  pulse, it stayed set after a read while a window's range trim clocked the strobe domain with
  ck800. Every window wrote 51 junk words (132 FIFO writes against the 80 words of the re-centre's
  own reads). ``cal_en`` and ``rx_cal`` now clear the latched enable asynchronously.
- **Harness played cut bursts to their end.** The harness sent every word of a burst even when
  ``read_en`` was cut short, and the words stopped only because the widen's enable followed the read
  mode within a burst, the crossing that could split the FIFO's binary and Gray pointers. The
  harness now ends a burst's strobe with the read enable, as the gate does, and the enable holds
  over the burst.
- **Icarus limits met while writing the RTL.** Icarus 13 does not accept unpacked array parameters,
  ``automatic`` variables inside ``always`` blocks or an instance named ``checker``. The checker
  seeds come from a function, and the sequencer's temporaries moved from static block variables in
  the clocked process (which Yosys flagged with no reset value) into combinational logic.
- **Dithering comparator and the tracking rule.** A comparator exactly at its anchor with random
  noise still gives 12 of 16 equal decisions in 3.8 % of the votes for each direction, so the rule
  alone cannot hold a noisy anchor still over many windows. The dither case therefore feeds patterns
  with at most 11 of 16 agreeing, and a second case shows that 12 of 16 either way steps each trim
  by exactly one code.
- **Simulation time of the recalibration ramp.** The first full ramp from 25 to 105 °C (320
  windows) took 138 CPU s. A monitor that sleeps while no strobe, comparator or FIFO is active, the
  word clock on the simulator's own clock, and two strobe events a parallel load cut it to 110 CPU s.
- **BLAS threads in the simulator.** The logic bench's cases took 119 CPU s in 71 s of wall time,
  because OpenBLAS started a thread a core in each Icarus run and the idle threads spin. With one
  BLAS thread in the simulator's environment the same cases took 59 CPU s in 59 s, with the same
  results.
- **Line table left stale in the drift case.** The recalibration case with a DQ drift ran its
  windows without reloading the line's delay table while tracking moved ``trim_fs`` two steps, so
  the re-centre turned its edges into delays through the power-up trims (2 to 3 ps at the chosen
  code). The case now reloads the table after every window, as the controller does in the ramp.
- **Drift case judged on one draw.** With 60 ps of drift the case ended 7.4, 10.9 and 3.6 ps early
  of the settled eye centre on seeds 1, 2 and 3, against a 10.3 ps line code. The logic follows the
  eye of its own training reads from the idle bus within the line's step, and that eye's centre lies
  about 7 ps earlier at tt than the settled PRBS7 eye that the case judges by. The case runs on
  three seeds and stays a listed miss until the logic and the judge use the same eye
  (``logic_miss_recal_follows_drift``, and ``logic_training_eye`` for the same cause in
  ``skew_on_ff`` and ``edge_outside_sweep``).
- **Missing preamble run as no strobe.** The gate time-out case left the strobe out altogether, so
  it tested the read time-out path twice. A missing preamble now keeps the strobe and the data and
  drops only the static preamble, so DQS_c never reads high on two gate codes in a row. The gate
  times out at code 31 and training is not reported done.
- **Reset test blind in reset.** The reset test read the outputs once, eight cycles after reset, and
  counted only values other than 0 and 1. It now reads every output before the clock starts, at
  every cycle in reset and after it, and counts X and Z apart. A planted Z on one bit of
  ``read_data`` and an X on ``busy`` in reset both failed it.
- **Droop that no equation reads.** The tracking case ended its ramp at a 1 % lower ``vdd``, which
  no figure of the model depends on, so it passed whatever the droop did. The droop now arrives as a
  step between two windows, and the case fails until a set measured at a drooped supply gives the
  line's and the receivers' delays a supply sensitivity (``logic_miss_droop_moves_model``).
- **Logic too slow and too large for the stock flow.** A trial of the stock flow gave 24 956
  sky130hd cells and −15.9 ns of setup slack on the 10 ns word clock at the slow corner (design
  review, V7), from comparator chains, table reads summed in one cycle, parallel deskew units and a
  serial popcount. The sequencer now records edges one bit a cycle with running minima and maxima,
  registers every table read behind one port a table and scans the deskew one bit at a time.
  Synthesis gives 15 413 cells, and after placement every word-clock path between flops meets with
  at least 0.96 ns to spare, while the bus address misses the table ports by up to 0.86 ns with 2 ns
  of input delay.
- **Checker count still too slow with a registered word.** The count path ran from the flag that
  chooses the pattern state, fanned out to all eight checkers, through a popcount and a 16-bit
  saturating adder, about 16.6 ns at the slow corner before placement. The checker now registers the
  pattern state with the word, registers the popcounts of the word's two bytes and adds them a cycle
  later, with more than 1.5 ns to spare after placement.
- **Pop fanned out to every word register.** Registering the popped word behind an enable put the
  pop onto about 200 enable pins, whose setup time is 3.3 ns at the slow corner. The word, its
  pattern state and its flags are now registered every cycle and only their valid takes the pop,
  which the sequencer drives from a flag set at the start of its own read.
- **Training reads missed the pattern's longest runs.** A training read of four words checks 64 bits
  of each bit's PRBS7, which on four of the eight seeds holds neither the run of seven ones nor the
  run of six zeros. A read is now eight words, 128 bits, a whole period. On the three committed sets
  the edges moved by a code on about half the bits, and training takes 63.9 µs on each set against
  56.2 µs with four-word reads.
- **Cell count over 15 000 after the reshape.** The stock flow's synthesis gave 15 653 sky130hd
  cells. Yosys's own ABC pass gave 15 726 and the flow's area script 20 920, so neither setting
  helped. Tables of 11 bits gave 15 427, and one offset search for the byte's eight receivers, which
  start together and vote in lockstep, 14 837. The parallel register read mux added back about 100.
- **Write enable timed as if used on the first strobe edge.** The flow's first constraints gave
  paths from the gate-open pulse 1 ns to the first divided-strobe edge, and the latched enable
  missed that by 2.1 ns through its fan-out to the FIFO's 1024 memory enables. The enable is first
  used on the second divided edge after the gate opens, so it now has one strobe period more and
  meets by 0.2 to 0.3 ns.
- **Register read behind the bus address's fan-out.** The bus address feeds the table write decode,
  the per-bit read muxes and the register read, and a chain of range compares after the per-bit
  muxes left the word clock 0.09 ns short at the slow corner. Decoding the per-bit blocks and the
  single registers side by side still left 0.01 ns after four levels of address buffers.

Offset calibration
------------------

- **Trim polarity checked.** On the transistor rx_dq a larger trim code pushes ``out`` high against
  ``out_b`` for the same input (seed 1 at tt: code 16 reads high at VREF, code 8 low). The rule of
  ``wandqs_offset_cal``, which keeps a trial bit while the receiver reads low, is right as written,
  and the search ends on the largest code that still reads low.
- **Trim MSB step.** In several samples the step between codes 15 and 16 was 3 to 6 mV against a mean
  of about 2 mV a code (one MSB sink against fifteen unit sinks, each with its own mismatch). The
  kit scales mismatch by 1/sqrt(W·L·mult), so M36 (mult 16) carries the spread of sixteen unit
  sinks and its nominal weight is exactly 16 units, and the large steps came with the dead zone
  (Receiver and offset bench). M36 was left as drawn. On the new circuit the rx_trim bench reads a
  carry error of 0.013, 0.018 and 0.009 LSB at tt, ss and ff on the cells of ``2bb9e75``.
- **Small-signal recovery at ss.** After a full-swing bit, a bit at VREF ∓25 mV reaches the rx_dq
  output crossing only about 0.95 UI after the bit starts at ss. With the slicer at a fixed 200 ps
  behind the bit centre, ss seed 3 read 9 of 10 decisions wrong at a residual of 2 mV. The slicer
  now samples the measured full-swing delay (287 to 296 ps at ss) behind the bit centre, where the
  lane's centring puts it, and seed 3 passes with a thin margin.
- **DC sweep of rx_dq unusable under the HSPICE compatibility mode.** With ``ngbehavior=hsa`` (set by
  the sign-off start-up file) every point of a DC sweep of the pad fell back to gmin stepping (25 to
  30 s a sweep of 201 points), and single operating points gave a second solution with both outputs
  high. The residual offset is now taken from a transient ramp of the pad up and back down through
  VREF, averaging the two crossings so that the receiver's delay cancels.
- **A test on a VREF still starting up.** The CI runs of ``b99aabe`` and ``593aa79`` read 4 of 8
  decisions wrong at ff sample 25 with a residual of −15.7 mV, while the search had found trim 20
  and a normal-mode search at VREF agreed. The test's transient began with the pad at 0 V, where
  ngspice (``ngbehavior=hsa``) found the operating point only by true gmin stepping, with VREF near
  20 mV, and VREF then settled through the whole 25 ns test. Runs without the start-up file did not
  show it. Attempts:

  1. A pad idle at VREF before the pattern mended ff sample 25 but left tt sample 13 stuck.
  2. A node set on VREF did not help.
  3. A pad held high mended both, but not ff sample 27.

  Fix: each transient after the search runs in its own ngspice process on the same circuit and
  seed, with the pattern in the deck and 50 gmin steps, and the bench fails when VREF at the first
  tested bit is more than 5 mV from its level at the end of the search. ``signoff sim`` then read
  no wrong decision in 90 samples at tt, ss and ff.
- **RTL program not found in a folder with capitals.** In the CI run of ``3da9065``, on a clone in a
  folder named with capitals, every corner's first sample failed, because ngspice lowercases the
  string in the ``d_cosim`` model line and Icarus could not open its program. The deck now names the
  program by file name, relative to the folder that ngspice runs in.
- **Separate ngspice runs per trial.** A trial in its own run paid about 2 s to read the sample's
  circuit and started the slicer from a fresh operating point, so the RTL in ``d_cosim`` (one
  continuous transient) and the mirror disagreed (trim 16 against 13 on seed 1). One ngspice process
  a sample now runs the whole search in one transient, stopped after each trial's votes while the
  Python mirror sets the next trim, and the two agreed on every sample where both ran.

Receiver and offset bench
-------------------------

- **Dead zone between the receiver outputs.** With six samples a corner, sample 5 read 1 of 8
  decisions wrong at tt and 4 of 8 at ss (trim 15, −10.6 and −10.2 mV), and ff sample 5 ended at
  trim 7 with +20.0 mV. rx_dq took ``out`` and ``out_b`` from two chains that tripped about 11 mV
  either side of balance, so both outputs sat low over 22 mV and the slicer's latch kept its last
  decision. Balancing the chains did not hold (M13 and M15 at 3.45 µm gave a 34 mV overlap). One
  decision chain, with ``out_b`` inverted from ``out``, trips both within 0.2 to 2 mV, and the bench
  on the new rx_dq read no wrong decision in six samples a corner (residual 1.0 to 5.5 mV).
- **Single chain too slow at first.** Figures from a pad-to-output deck at ss with 24 fF loads,
  where the original cell reads 262 and 271 ps. Attempts:

  1. Low chain removed, sizes kept: 311 and 316 ps, a 25 mV bit after a full-swing bit crossing 0.9
     to 1.0 UI after its start, because the feedback inverter cannot hold the summing node.
  2. M13 and M14 doubled with R1 at L 1 µm: 330 to 350 ps, and the trip moved to +28 mV.
  3. R1 at L 1.5 µm, feedback inverter at W 3/6 µm, output inverters at W 4/8 µm: 243 and 264 ps,
     the small bit at 0.70 UI.
  4. Tail raised from 400 to 500 µA: 233 and 250 ps, the small bit at 0.71 to 0.72 UI, 1.01 mA.
  5. M18 at W 9 µm and M13 at 3.65 µm against 21 ps of rise and fall difference at ss: duty-cycle
     error 5.1, 9.7 and 11.7 ps at tt, ss and ff (kept).

  The front-end bench now reads 199, 237 and 160 ps of differential delay, a gain of 77, 100 and
  54, and 1.01 to 1.14 mA. The lane at tt then read 0 errors in 128 bits at 1.6 and 1.866 Gb/s and
  an eye of 0.820 UI.
- **Offset bench with the lane's path.** A version of the bench drove rx_dq into dq_match on idac's
  code-0 current, the deskew at code 32 and the slicer, as in the lane. It read no wrong decision
  (10 samples at tt and ff, 30 at ss), but cost 31 to 52 CPU s a sample (up to 77 s with
  ``d_cosim``) against about 20 s, and had to run without device bypass because ff sample 2 started
  with VREF at 0 V. The bench in CI keeps rx_dq straight into the slicer, as the plan's bench table
  gives, at 12 to 19 CPU s a sample.

Strobe load, gate retiming and path matching
--------------------------------------------

Figures come from the cell testbenches in ``benches/cells`` on the schematics unless a note says
otherwise.

- **c2c against the byte's clock load.** With seven more bits on ``clk_e`` and ``clk_o`` (about 340
  and 270 fF in all, ``byte_strobe_load``), the old c2c (one 4/2 inverter after each amplifier)
  took 650 ps to raise ``clk_e`` at tt and left up to 358 ps of duty-cycle error in its own
  testbench. The output now tapers through four inverters (1/0.5, 4/2, 14/7, then 56/34 on
  ``clk_e`` and 38/23 on ``clk_o``).
- **c2c duty error from its amplifiers.** Each amplifier rises through its mirror and falls
  directly. With the taper alone ``clk_e`` held its high time 36 ps longer than the line at ss, and a
  first interlock (2/1 after stage 2) left 49 ps between the phases. Interlocks after stages 2 and 3
  and a final NMOS of 34 µm give at most 1.7, 2.4 and 7.5 ps of duty error at tt, ff and ss from
  60 µA up (35, 23 and 103 ps with the old c2c). At the slow end the sweep of ``bae6a10`` still read
  13.6 ps at ss_cold, 11.0 ps at ss_rc_low and 16.3 ps at sf. With the symmetric-load line, the
  sweep of ``292fa70`` reads at most 5.5 ps where the line is in use and 13.4 ps at 40 µA at
  ss_cold, where the line's own delay lies outside the trims' range. c2c is unchanged since.
- **Replica clock power.** A first replica load of eight dummy slicers and eight full deser clock
  buffers cost 4.2 mA at tt in the c2c testbench, about 4.7 pJ/b. The flip-flops behind the buffer
  leave the 7.5 fF that ``clk_e`` sees unchanged, so the byte load and the replica keep only the two
  buffer inverters, the replica's slicer inputs are MOS gates sized to a slicer's 10.8 fF, and only
  the copy that ``sel_fall`` selects runs.
- **dq_match rise and fall differ.** The single-ended output rises through a mirror and falls
  directly, 49 ps apart at tt and 106 ps at ss. Attempts:

  1. An interlock of 2/1 between ``out`` and the unused amplifier's output, with 10 fF on that side:
     26, 53 and 17 ps at tt, ss and ff.
  2. The same interlock at 3/1.5: 19, 34 and 13 ps (kept).
  3. Not run.

  The rest at ss is thought to come from the CML cells, which show the same low-current asymmetry as
  the line.
- **Strobe duty error from the gate's single-ended path.** Near code 63 at ss ``clk_o`` landed 65 ps
  late against a 25 ps budget, and the lanes of the CI run of ``bae6a10`` read −15.9, −28.1 and
  −5.7 ps of strobe duty error at tt, ss and ff. Traced stage by stage in the strobe timing deck at
  code 32 (run outside CI on the cells of ``7e0137c``), the −38 ps at ss build up as −3 ps at the pad,
  −4 ps at rx_dqs, −29 ps at the gate, +3 ps through the line and −12 ps through c2c. The gate
  takes only ``in_b``, so its output carries that node's single-ended duty (a high time 23 ps short
  at ss) and the rise and fall difference of each CMOS stage after it, and its ``out`` lagged
  ``out_b`` by one inverter, which the line turned into 28 to 48 ps of rise and fall difference
  (vcdl testbench, cells of ``72287d6``). At 40 µA the line's stages added more (46 ps in the first,
  3 to 4 ps in each of the others). Attempts, at ss unless stated:

  1. The new c2c removed its own share (103 ps before).
  2. Cross-coupled inverters between ``out`` and ``out_b``: 210 ps, and they latched at 2/1.
  3. The gate's last inverter at P 2u and N 3u: 47 and −21 ps at 40 and 90 µA, met from mid-range
     but not near code 63 at ss and tt.
  4. That inverter's N at 2 and 2.4 µm: the tt strobe deck at code 32 from −24.1 to −17.7 and
     −20.4 ps. Not kept.
  5. The line's first stage split into two pairs, a first pair of 4 or 8 µm, or a third steering
     pair: 28, 37 to 38 and 43 to 48 ps at 60 µA. Not kept.
  6. A phase splitter from ``m`` in place of the output stage (P 2u, N 1u): −44.8 ps.
  7. The splitter at P 4u and N 2u: −51.5 ps. A weak cross-coupled pair on the outputs: −47.3 ps.
  8. The NAND that drives ``m`` with its PMOS at 2 µm: +51.9 ps.
  9. The NAND at P and N of 2u and 2u, 1.5u and 1.5u, 2.5u and 2u, 3u and 2u: −33.2, −37.9, −11.0
     and +6.5 ps (+8.3 at tt and +14.7 at ff for the last).
  10. The NAND at P 1.4u and N 1u with the splitter (kept): +7.5, −6.2 and −5.8 ps at ss, tt and ff.

  phase_cmp's replica copies changed alike. The lanes of the clean-clone CI run of ``72ac0da`` read
  −2.1, +10.8 and −1.8 ps. The same strobe deck at the crossings gives −29.9 ps at ss_cold,
  +48.7 ps at ff_hot_low and +26.0 ps at ss_rc_low, which follow rx_dqs's single-ended duty on
  ``in_b`` (18, 59 and 38 ps short). A gate that takes both rx_dqs outputs would remove that term
  and was not attempted (``strobe_duty_error``). The splitter moved both path offsets about +29 ps at
  ss, so the logic's trims hold the line at more current. The slowest line step at ss grew to
  25.35 ps, over ``vcdl_step``, and fell to 23.6 ps with the faster line of ``6d06386``. The lane at
  tt reads 12.08 pJ/b against the stretch limit of 12, with trims of 109 and 91 against 89 and 72 in
  the CI run of ``065f955``. The energy is taken to follow the line's current, which was not
  isolated from the splitter's own power (``energy_stretch``).
- **Common offset d outside ±0.1 UI.** d, the strobe path at line code 0 less the DQ path at deskew
  mid-code, must lie within ±0.1 UI by the plan. At ss the lane ran at −0.50 UI with the words two
  bits late, because the deskew's mid-code delay and the gate's latency double from ff to ss while
  the strobe path is anchored (d spreads about 360 ps), and two more dq_match cells put ss near
  −0.87 UI. At tt the count from the launch at the DRAM pins (−0.13 UI) and the first lane's phase
  count (−0.04 UI) were not reconciled. The logic now aims every bit at line code 32 through a
  deskew of 380 ps at ff, which takes d. ``blocks.d_offset_ui`` reads −0.19, −0.60 and +0.06 UI in
  the clean-clone CI run of ``72ac0da``, and no pending key holds it (design review, R3).
- **Lane with the byte's clock load.** The lane at ss (``927ff1e``) read 0 errors in 128 bits, an eye
  of 0.809 UI, 20 of 20 words, a path offset of −9.7 ps (−85 ps before) and a largest line step of
  24.6 ps against 25 (20.8 ps before), so the step at ss kept almost no margin. The lane at tt
  (``9b62da3``) read 0 errors, an eye of 0.779 UI, a largest step of 19.9 ps and 10.68 pJ/b against
  6.92 before, because the energy now counts the byte's clock inputs, the larger c2c and the
  replica's load, about 3.8 pJ/b that belong to the byte rather than to one bit.
- **Gate latency at 1.866 Gb/s and ss.** The sign-off run of ``927ff1e`` also ran the lane at
  1.866 Gb/s and ss, outside the rows. The retimed gate opened 2.2 ns after its launch edge, past
  the lane bench's window of two clock periods, and the bench stopped with "no strobe at the gate,
  or the gate never opened". The window and the first-pass latency guess (0.7 ns) predate the
  retiming flip-flop. At 1.6 Gb/s the gate latency at ss is 1.72 ns. With the window mended, the
  ss lane stopped in its receiver-path check (32 rising pad edges against 31 at the slicer, lane
  run of ``6615f90``), and after the deskew's off-state fix it stops earlier, in the logic's
  training on the model, which raises ``deskew_saturated`` (lane run on the tree of ``58ac20b``).
  The cause at that rate is not examined (``stretch_1866_ss``). At ff the same run reads 0 errors
  of 128 bits.

Block measurements
------------------

- **Range trim decisions cost 40 to 75 CPU s each.** Each decision was its own deck, and ngspice's
  subcircuit and parameter expansion of the strobe path took about 31 CPU s of a 48 CPU s decision
  at tt (operating point about 3 s, the 7 ns transient about 14 s). A first single-session version
  still paid the expansion every decision, because ``reset`` parses the deck again. The decisions
  and the anchor run then shared one ngspice session that only altered the code sources between
  transients, and the line and deskew sweeps and the line table did the same.
- **Second DC solution with the bias start-up on.** At some trim codes the operating point of bias,
  idac and the line lands on a solution in which the bias cell's start-up (``kick``) stays on,
  ``vbp`` sits at 0.28 V and about 2 mA flows into the line instead of 33 to 64 µA. The lane at ff
  showed it first (with device bypass its line started only 26 ns into the run), and at ff 42 of 52
  DAC points landed on it and the blocks bench failed. Attempts:

  1. A fresh operating point at each code: 4 of 256 codes wrong at tt.
  2. A DC sweep of the trims from one control voltage: 10 wrong, 17 of 52 at 35 °C with 1 % droop
     with the unused bias outputs loaded by 10 kΩ, and 2 of 52 with them open.
  3. A transient stepping the trims every 4 ns: no wrong state, but 5 % scatter of the currents.
  4. A node set on the bias core: no change.
  5. Both DAC tables from one transient that ramps the supply up from 0 V and then steps each trim
     every 8 ns (kept): every point right at tt and ff, for 31 CPU s.

  Device bypass is used on the small decks only, and the lane decks run KLU without it. Whether the
  bias cell can hold the second state on silicon was not examined.
- **Pulse response tail.** The victim's one-UI pulse still holds 3 mV 8 ns after the pulse, from the
  channel's skin-effect tail, so an 8 ns record sums to 0.358 V of the 0.394 V DC high at tt. The
  records are 40 ns long (0.3925 V). A first version ran the neighbour's pulse after the victim's in
  the same transient and read the victim's tail as −12 mV of false crosstalk, so the two pulses now
  run in separate decks.
- **Strobe duty wanders at the start of a burst.** In the strobe timing deck the DQS crossings at our
  pad alternate 665 and 589 ps after the static preamble and approach 625 ps only slowly, with the
  channel's low-frequency tail, so ``clk_o`` came 144 ps early on the first cycle and 39 ps on the
  eighth, and a 16-bit burst gave −57 ps of duty error at tt. The deck now carries 48 bits and takes
  its delays from bit 8 on. The model now holds the edge times of ``clk_e`` and ``clk_o`` in the
  burst's first 16 periods against their settled instants, from that deck with the lane's 2 tCK
  preamble (first edges +31.1/−28.5 ps at tt). In the lanes of ``58ac20b`` the first period's
  spacing is 557.2, 574.3 and 562.3 ps at tt, ss and ff and settles over about 15 periods
  (``strobe_duty_error``).
- **Model's strobe 70 ps late against the transistor lane.** The first tt parameters counted the
  strobe delays from the DQS pad crossing, while the model places that crossing at the DQ victim's
  step response crossing mid-swing (472 ps after launch at tt against 402 ps for our DQS pair). A
  lane run at the model's codes gave −67 and −77 ps of sample error on transistors against +9 and
  −12 ps in the model, and training on the model ended in ``centre_fail``. The strobe delays are now
  counted from the launch at the DRAM less the model's DQ edge delay, and the logic trains at tt.
- **Line table edge count at ss.** At ss and 25 °C the slowest line point (27 µA) delays by about
  1.7 ns, and its output ran one edge ahead of the input's count, so a fixed edge count read 3.0 ns.
  The table now takes three candidate edges around the input's and follows the 1/I trend from the
  fast end, over a transient of eight periods, since a shorter one ended the recal bench at ss.
- **Receiver threshold sweep at ss.** At ss and 105 °C a DC sweep of ±80 mV about VREF read the
  threshold at trim 0 at its first point and found no crossing at trim 16. A ±150 mV sweep in 0.5 mV
  steps crosses once at every trim, but with the supply drooped by 1 % it jumped between DC states
  (up to 31 crossings) and the recal bench failed. The bench now takes crossings within 2 mV of each
  other as one switching point and fails otherwise, and the recal bench carries the receiver trim
  figures of 25 °C to the corner. Whether the receiver or only the solver has two states there was
  not examined.
- **CI longer than 30 minutes.** The clean-clone CI of ``793c686`` took 55 minutes, 45 of them in the
  rows, for about 19 500 CPU s of benches on 8 cores. The blocks bench at ff alone took 3544 CPU s,
  most of it in the range trim (17 decisions of about 90 s, each with an operating point that
  ngspice found only by its transient method) and the line sweep (64 transients of 9 s). The strobe
  timing deck, run five times a corner, took 272 CPU s at tt and 595 at ff. Attempts and
  measurements:

  1. The whole SAR in one transient with 5 ns windows: trims 63 and 143 against 109 and 145,
     because the line settled over tens of ns. Dropped.
  2. The line sweep in one transient, four or five periods a code: the last two edges 1.4 to 2.1 ps
     apart against 1 ps. Dropped.
  3. The operating point by the transient method directly: 71 against 90 CPU s at ff, but the first
     decision at tt flipped. Dropped.
  4. Node sets from the first trial's operating point: 90 against 152 CPU s for two trials at ff,
     but later trials moved into the second DC solution of the bias. Dropped.
  5. KLU in the decks without the channel: the range trim's operating point at ff failed. Dropped.
  6. A strobe burst of 24 or 32 bits: −31.9 and −27.5 ps of duty error against −24.1 ps at tt,
     because the duty still drifts along the burst. Dropped.
  7. The gate's 310 latch devices taken out, as a measurement only: 12 to 27 % less CPU in the tt
     strobe deck.
  8. Deck costs in the run of ``ac19e30``: anchor runs 37 % of the rows' CPU, lane decks 15 %, the
     strobe deck 12.5 %, the data path deck 9 %, and seven of nine sets needed a second anchor pass.
  9. Gmin stepping left out of the anchor decks: 18.4 against 27.5 s a trial at ff, but slower at tt
     with ``clk_e`` up to 72 mV apart. Dropped as a solver setting that depends on the corner.
  10. Netlist expansion grows as the square of the kit device count (200 nfets 1.3 s, 800 nfets
      14.5 s), about 33 s for a strobe path deck of about 1200 kit devices, 545 in dqs_gate.
  11. Eight copies of one anchor trial at once took 1.33 times the CPU of one alone, sixteen 1.44.
  12. One anchor trial at tt: 4.8 s of set-up, 3.9 s of operating point and about 18 s of
      transient. At ff the operating point took 37 s.
  13. One transient stepping six trials, 20 ns each: 390 against 167 CPU s from their own operating
      points, so idac's settling would not shorten the anchor runs.
  14. A trial alone against the same trial after others at ff: anchor errors of 3.5, 2.2 and 0.8 ps
      against 4.2, 5.1 and 1.5 ps, so the decisions at ff depend on the order of the trials.
  15. Gmin stepping left out where it fails, in decks of one trial at ff: the same operating point
      in about half the CPU, but not in six-trial decks.
  16. Every anchor trial in its own deck: blocks at ff 3990 against 2900 CPU s with two anchor
      passes against one. Dropped.
  17. The same only where gmin stepping works (``e4b840d``): 53.5 minutes, with the blocks bench at
      tt ending 366 s later. Reverted.

  Kept from these:

  * the kit's ESD diodes on the pads, which let the tt lane run on trapezoidal integration
  * the range trims before the whole training run alone, so the data path deck runs once a set
  * two ngspice runs a bench at a time for memory, the line sweep as two decks side by side, and
    the recal bench's two sets of block figures side by side
  * one pool of ten ngspice slots for the long benches, at nice 10
  * gmin stepping left out of a later anchor pass where it failed in both decks of the one before

  ===========  =======  =====================================================================
  CI run       Minutes  Note
  ===========  =======  =====================================================================
  ``793c686``  55       19 500 CPU s of benches
  ``bae6a10``  51       blocks bench at ff 3156 CPU s
  ``1b7f804``  78       the 1.866 Gb/s lane ends the rows alone, the rx_dq fault takes 16 minutes
  ``ac19e30``  73       about 27 700 CPU s of rows
  ``b7a93b0``  53       2885 s of rows, 268 s of faults
  ``1110615``  57
  ``bf39ced``  63
  ``a53860d``  52       2803 s of rows, 261 s of faults
  ``e4b840d``  53.5     attempt 17, reverted
  ``8c34fcc``  33.6
  ``f28c72a``  34.7
  ``72ac0da``  38.5     1994 s of rows, 279 s of faults, blocks bench at ff 2041 CPU s
  ``e530837``  34.0     1799 s of rows, 192 s of faults, blocks bench at ff 1944 CPU s
  ``565ee4a``  30.4     1599 s of rows, 187 s of faults, the same code as ``e530837``
  ``e2fd720``  29.6     1545 s of rows, 193 s of faults, the same figures as ``e530837``
  ===========  =======  =====================================================================

  A CI time compares only within one machine, because the same commit (``c7cc93f``) took 1338 s
  on one 8-core machine and 2932 s on another. Open (``ci_time``).
- **An offset sample timed out behind the pool.** With each bench's ``minutes`` at 1.5 times its
  longest wall time in the CI run of ``b7a93b0`` (1.75 minutes for the offset bench), the
  clean-clone CI of ``ad15cf6`` ended SIGNOFF FAIL. The first offset sample at tt, which also runs
  the RTL in ``d_cosim``, waited behind the long benches' decks for a slot and was stopped, so
  ``offset_resolve`` had no value. Only the long benches now draw from the pool, and ``minutes`` is
  1.5 times the longest wall time over both runs. The CI of ``1110615`` then ended SIGNOFF OPEN.
- **Slicer aperture at 1.866 Gb/s.** The aperture deck placed its test edge at 2.8 ns, the clock's
  third rising edge at 1.6 Gb/s only, so at 1.866 Gb/s both searches ended at zero and the stretch
  lane stopped. The test edge now follows the bit time (0.3 ns plus 4 UI). The figures are unchanged
  at 1.6 Gb/s (setup −8.3 ps, hold 37.5 ps at tt), and at 1.866 Gb/s the deck gives −8.3 and 37.6 ps.

Corner crossings
----------------

The block testbenches ran once at six crossings of the corner ranges, first on the cells of
``1808752`` and again on those of ``bae6a10`` (the corner crossings note holds the figures). On
``1808752`` the line spanned 512 ps at ss_cold and the range trim ran away at sf (trim_fs 229, span
766 ps, no range failure).

- **Range trim and clk_o lost at ss and −20 °C.** In the sweep of ``bae6a10`` the trim_base search
  at ss_cold read early at every trial and ended at 0 (t0 590 ps and t63 1473 ps at trim_fs 127, a
  largest step of 32.7 ps), and the c2c and vcdl testbenches found no ``clk_o`` edge at 40 µA with
  0.35 V of line swing. The old stage (a 1/0.15 diode beside a 6/0.15 biased device) gave 0.36 V of
  swing against 0.57 V in the replica, because the PMOS threshold of a 1 µm load reaches about 1 V
  there and the diode never conducted. phase_cmp's arbiter also read levels, so a stretched
  ``clk_e`` read early (Phase comparator on edges). Attempts on the load:

  1. Equal 1/0.15 loads with the low level at vdd/2: regulation lost above 100 µA, and still
     0.5 V of swing at 40 µA.
  2. vbp tied to the replica's own low level, with no amplifier: the delay went as I^−0.61 to
     I^−0.67 and the last line step came close to 25 ps.
  3. A diode and a biased device of 4/0.15 each, with the low level one diode drop below vdd set by
     ``Mref`` and ``Rref`` (kept): 0.90 V of swing at ss_cold and 0.57 V at ff, 1.71 V and 105 °C.

  Before the new loads, on ``ebe665f``, the logic's first range trim on no path offset ended at
  trims 206 and 138, where ``clk_e`` peaked at 0.69 V at code 63 and the anchor run stopped. On the cells of
  ``a3600cb`` ``clk_o`` ran at every crossing.
- **What the later sweeps mended.** On the cells of ``a3600cb`` (symmetric loads, phase_cmp on
  edges, steering idac) c2c's duty error stayed within budget where the line's delay lies in 560 to
  1400 ps. The range trim still failed at ss_cold (a false operating point of an anchor run),
  ff_hot_low (the trim_base floor) and sf. On ``2c77a71`` it passed at all six crossings, and the
  sweep of ``292fa70`` failed it again at sf and fs (Range trim at the crossings).

Delay line with symmetric loads
-------------------------------

Figures come from the cell testbenches and from characterisation runs of the line with c2c and the
byte's strobe load, on the schematic.

- **Amplifier pair in triode.** With the old 2/0.5 mirror and a tail at I/2 the amplifier's pair
  fell into triode at 35 µA of tail current at ff, 1.71 V and 105 °C, and the loop settled with the
  replica 0.3 V above its target. The mirror is now 12/0.5 and the pair 2/1.
- **Amplifier input below its range.** Once the low level follows the PMOS threshold it falls to
  about 0.8 V at ss and −20 °C, below what an NMOS pair and its tail need. The amplifier now
  compares the midpoints of vdd and the two low levels, taken from equal xhigh_po dividers, which
  sit near 1.25 V there.
- **Slow replica loop.** With 300 fF on vbp, the amplifier's tail at I/4 and dividers of two 440 kΩ
  halves, one code at the slow end took about 20 ns to settle within 1 ps at tt, and code 0 to 63
  still drifted 20 ns later. The dividers' resistors and the amplifier's gate made a pole of a few
  ns inside the loop. With 147 kΩ halves, equal MIM capacitors across the replica's halves, its own
  capacitor on the reference midpoint, no vbp capacitor and the tail at I/2, one code settles in
  3.1 ns at tt and code 0 to 63 at ss_cold in about 4.4 ns (Line current DAC for the later steps).
- **Line dead below 40 µA at ff.** With the swing reference resistor at 8 µm (about 17 µA), the line
  bench at ff failed its line table, whose lowest point (36 µA) gave a log-log slope of −0.17,
  because near the reference current the biased load turns off and the delay jumps (2.8 ns at
  35 µA). At 12 µm the delay falls as 1/I down to 35 µA at every corner, with 5 to 10 % less swing,
  and the line bench at ff with the old idac ends at trims 139 and 90 without ``range_fail`` (cells of
  ``72287d6``).

Planted faults
--------------

- **rx_dq trim fault on the mismatch run.** The fault ``rx_dq_trim_msb_width.patch`` (M36 at twice
  its width) was aimed at ``offset_resolve``, and its rerun took all 90 mismatch samples, 16 of the
  78 minutes of CI (design review, V11). The clean-clone CI run of ``1b7f804`` recorded
  ``offset_resolve`` catching it. The fault now fails ``rx_trim_carry`` on the short ``rx_trim``
  bench, which reads the switching point at six trim codes with no mismatch in about 5 CPU s a
  corner. Through ``signoff sim`` the carry error is 0.010, 0.007 and 0.008 LSB on the clean cells
  at tt, ss and ff, and 10.3, 9.8 and 10.3 LSB with the patch. On the cells of ``2bb9e75`` the
  patch draws M36 at 3.0 µm and reads 9.87, 9.40 and 9.91 LSB.

Range trim at the logic's trims
-------------------------------

- **phase_cmp's own deck did not give its offset in place.** The comparator deck put the flip at
  +11.1 ps at both anchors at tt, and the first blocks bench at the logic's trims (114, 94) read
  phase_cmp early at every trial from t−1 to t+2, so the trim check missed both anchors. Runs in
  calibration mode put the flips at 108 to 110 and 88 to 90, where ``clk_e`` lies about 2 ps late
  and 1 ps early. The deck drove phase_cmp from a fast inverter into 60 fF, while ``clk_e`` leaves
  c2c into the byte's load with a 65 ps rise, and phase_cmp read levels. Attempts:

  1. The deck's input through a c2c with the byte's load, from line-like edges: −124 ps at both
     anchors. Not kept.
  2. The offset fitted in place at five trims about each of the logic's trims: the blocks bench at
     tt ended at 109 and 90 with both flips on them. Kept until phase_cmp decided on edges.
  3. With phase_cmp on edges, a deck that copies c2c's last three stages behind 50 Ω and loads
     ``in`` with this bit's and the byte's clock inputs (kept). A copy without c2c's junction areas
     was 11 ps slower and moved the flip by 1.5 ps at tt.
- **A range trim seeded with no path offset needs two passes.** The line bench has no strobe deck,
  so its first range trim ran with no path offset and landed 10 steps low (99, 78 at tt). Stepping
  one trim beyond the trims read when none flipped moved 4 steps a pass and ended at 107 against a
  flip near 109. Where no trial flips, the offset is now taken from the trials' measured phase
  errors, so the second pass brackets the flip (109, 90 at tt).
- **A slow first edge failed the receiver path at ss and 25 °C.** The tracking ramp's sets at ss
  (25 °C, and 105 °C at 1.693 V) gave a first rising delay 110 to 130 ps above the rest out of the
  idle line, and the check that every delay agrees within a quarter UI stopped the bench. The first
  edges were left out of the medians and of that check. The cause was the deskew's floating off
  loads (Deskew off state after an idle bus), and the model now takes every edge's delay by its
  position from the first bit, so the first edges are no longer dropped.
- **Sampling points early after the anchors were measured apart.** With both anchors measured in
  place, the recal bench at ss put both slicers early (−29.9 and −60.4 ps, ``recal_centre_error``
  60.4 ps against 40), and the lane at tt put them at −9.2 and −33.8 ps against +14.2 and −7.9 ps
  in the CI run of ``1b7f804``. Two causes were found and mended:

  1. The harness loaded the line's delay table once, after the power-up range trim, so the
     re-centre used the 25 °C trims' table. A rerun of the model's recalibration on that run's sets
     gave −21.6 ps, and −6.2 ps once the table is loaded again after every window that moved a trim.
  2. The data path was measured at trims estimated from the line table and the comparator deck,
     about 14 ps of offset from the logic's trims. It now runs again at the logic's final trims.

  The slicer aperture of before V10 put back in the model left 63.8 ps, so it was not a cause.
- **An anchor trial's operating point stalled at ff.** In a lane bench at ff, the falling anchor's
  deck of the second pass (trim_base 71, trim_fs 55) failed gmin and source stepping, and its
  transient operating point had run 28 CPU minutes when the run was stopped. Run alone, the same
  trial's operating point finishes in 72 s, so the stall depends on the trials before it in the
  session. The bench run again went through. Not mended (``anchor_stall``).

Bias current and receiver trim at the crossings
-----------------------------------------------

Figures come from the cell testbenches ``bias.sp`` and ``front_end.sp`` on the schematics, run by
hand at the locked corners and the six crossings, unless a note names another bench.

- **Bias current followed the resistor corner and temperature.** The constant-gm cell on one
  res_high_po resistor gave 15.6 to 30.0 µA at the crossings of ``bae6a10`` against 14 to 26 µA, and
  with it rx_dq tripped at +42 mV at ff_hot_low. The resistor corner moved the current by +23.0 /
  −15.2 % and temperature by −10.7 / +17.7 %. The degeneration is now an n-diffusion resistor in
  series with a triode NMOS whose resistance rises with heat, and at ``52cb130`` the cell gives
  20.56, 18.86 and 22.55 µA at tt, ss and ff and 17.35 to 24.18 µA over 60 mixed corners. ngspice
  ignores the resistor's ``tref``, so its temperature coefficient is referred to 27 °C.
- **rx_dq in a false operating point.** Three decks found rx_dq's ``high`` node far off its range.

  1. The front-end DC sweeps followed the transient from its last state and at ss settled on a
     solution drawing 208 mA (a trip of +46.6 mV against −2.2 mV). They now run after ``reset``.
  2. With the wider trim units, the front-end deck's operating point put ``high`` at 10.7 V at ss
     with 55 mA into ``vdd_dq``. A node set of 0.9 V on both receivers' ``high`` nodes mends it.
  3. In the clean-clone CI run of ``86e28b9`` both lane decks at ss started with ``high`` at 10.7 V,
     with no error printed, and stopped on "no data at the slicer input". A retry on the default
     solver (``546aea6``) found the same. The lane decks now set both ``high`` nodes to
     mid-supply, the lane at ss passed in the CI run of ``065f955``, and a deck whose initial
     solution holds a node below −1 V or above 2.6 V counts as a failed operating point.
- **Receiver trim short at ss_cold.** On the new bias the trim spanned +42.7 and −40.0 mV at ss_cold
  against ±60 mV, because each unit sink moves the balance least on slow devices at −20 °C. The unit
  sinks, the MSB sink and the centring unit are now W 1.5 µm instead of 1.1 µm, and codes 0 and 31
  read +65.6 / −61.4 mV at ss_cold (``c97bf15``). On ``2bb9e75`` the offset bench reads no wrong
  decision in 30 samples a corner. The wider sinks raised rx_dq's delay at ss_cold from 247.4 to
  251.1 ps against 250 ps (``crossed_corners_bias``).
- **Receiver gain at ff_hot_low.** With the bias mended, rx_dq at ff_hot_low trips at +22.0 mV but
  its peak gain is 31.8 against at least 40, and ``out`` reads 0.94 V at VREF + 25 mV
  (``c97bf15``). The loss is spread over the pair, the feedback stage and the L 0.15 µm output
  inverter on fast devices at 105 °C and 1.71 V. The feedback resistor at L 1.9 µm gave a gain of
  40.1 but added 15 to 17 ps of delay at every corner (261 ps at ss), so it was not kept. Trimmed to
  code 19, the receiver takes ±25 mV about its trip to 1.49 and 0.24 V. Not mended
  (``crossed_corners_bias``, with the rx_dqs duty error of 15.2 and 16.5 ps at ff_hot_low and
  ss_rc_low).
- **idac table at ss with the lower bias.** With the idac of ``680a6c1`` and the new bias, the
  blocks bench at ss stopped on idac's straight-line fit, whose first trim_fs point read 15.6 µA off
  against a tolerance of 14.7 µA (10 % of full scale). That point is idac's slow gate line (design
  review, V9). With an idac that settles within about 3 ns the same decks read 2.2 and 5.2 µA off,
  so the bias went in together with that idac.

Phase comparator on edges
-------------------------

- **Arbiter read levels.** The first arbiter reported early for a late line when the reference fell
  while the line output was still high, which a hold latch mended. The NAND arbiter after it let the
  first input to be high win, so a ``clk_e`` stretched at ss_cold read early at every trial (design
  review, V8). Each input now sets a flop through the same rising-edge pulse gate, a NAND mutex keeps
  which set first, the output latch follows it while both are set, and the replica's falling edge
  clears both. The phase_cmp testbench (``e5927eb``) puts the flip within 2.2 ps of the replica edge
  at both anchors at every corner and crossing, with ``clk_e``'s duty at 30 to 70 %, and at tt the
  blocks bench's deck gives −0.15 / +0.15 ps, within one trim step of the flip in place.
- **Output latch never updated.** The first version loaded the output latch with a pulse on
  ``done``'s rising edge, which peaked at 1.23 V at tt, so ``late`` stayed low. The latch now follows
  the mutex while both flops are set, and ``done`` also takes ``clr_b``, so it falls before the clear
  reaches the mutex and the side that lost never reaches the latch.
- **Clear too weak.** A clear pulse from three unit inverters took ``clr_b`` only to 0.7 V at tt,
  and both flops stayed set after the first decision. Both pulse chains now have five inverters, the
  clear NOR is 4/1 µm and ``clr_b``'s inverter 2/1 µm.
- **Time step moved the flip.** With a 20 ps maximum step the deck's flip at tt lay 1.5 ps from where
  a 5 ps and a 2 ps step put it, and those two agree. The deck and the testbench use 5 ps.

Range trim at the crossings
---------------------------

- **The crossings' range trim was not the logic's.** ``make crossings`` ran a SAR on transistors, one
  deck a trial, which took 11 028 of the 16 500 CPU seconds of the sweep of ``bae6a10``, and a
  search that ended far from its target short of an end of its trim passed unnoticed. Each crossing
  now measures the DAC, the line and phase_cmp as the line bench does, the logic's range trim runs
  on the model of that line, and the runner fails ``range_fail``, a span or largest step outside the
  vcdl rows, and an anchor error beyond two trim steps. At sf this took 227 CPU s against 1570 to
  2190 s (``ebe665f``).
- **The falling anchor swings at sf and fs.** On ``ebe665f`` the logic's trims at sf moved 14 steps
  of trim_fs in the second anchor pass, and with both offsets measured again at the final trims the
  falling anchor ended 23.0 ps (11 steps) late. In place the delay at code 0 fell from 744 to 641 ps
  over the three trims while the line table fell from 622 to 464 ps, so the cause lies in the line.
  In the sweep of ``292fa70`` the falling anchor ended −3.1 steps from its target at sf and +4.2 at
  fs, and with up to three passes (``29a10d4``) fs swung between trim_fs 63 and 66, its falling path
  offset falling 5.9 ps where the model's t0 fell 5.5 ps. Why the falling anchor stops following
  trim_fs there is not examined (``crossed_corners_strobe``).
- **Range trim fails at ff_hot_low on idac's floor.** On the cells of ``680a6c1`` the logic ended
  at trim_base 0 with ``range_fail`` at ff_hot_low and ss_rc_low, where the bias cell ran high and
  the DAC gave 46.7 and 47.3 µA at trim_base 0 and code 63 (``723fabf``). On ``a3600cb`` ff_hot_low
  still needed about 45 µA for the rising anchor against a floor of 47.0 µA (t63 1201.6 ps against
  1248.2 ps). Fix (``2c77a71``): floors of 52 units for trim_base and 26 double units for trim_fs,
  after which the logic ends at 6 and 22 there and every crossing passes. At ss_cold code 63 at
  trim_base 0 gives 34.4 µA, below the line's usable 35 µA, but the range trim ends at 200.
- **Singular matrix at the line's replica nodes at ff_rc_high.** In the sweep of ``292fa70`` the c2c
  and vcdl testbenches print a singular-matrix warning at ``xline.lowmid`` and ``xline.repmid``
  while ngspice searches for the operating point at 40 and 60 µA, after gmin stepping fails. Source
  stepping then finds it and every figure is printed, but the runner fails a run with that warning.
  The same warning is in five of the six anchor transients at that crossing. Not mended
  (``crossings_testbench_faults``).

Range trim in one transient
---------------------------

- **A vote at ground read as a failed measure.** The range trim deck sets each vote to −1 before its
  ``meas``, because a failed ``meas`` keeps its old value. phase_cmp's ``late`` sits at −0.5 µV when
  low at tt, and the first version, which took any value below zero as unread, stopped at the
  second vote of the first trial. A vote now counts as unread only below −0.5 V.
- **Device bypass gave the anchor run a false operating point at ss_cold.** The crossings' last
  anchor run at ss_cold (trims 185 and 128) started from an operating point with ``vlow`` at 1.69 V,
  ``nb`` at 0.25 V and ``iline`` at 1.65 V, where Mref and Rref alone settle at 0.79 V, and
  ``clk_e`` never ran in the 7 ns of the run. Without device bypass the same deck found ``vlow`` at
  0.81 V at the same CPU time. The anchor runs now run without bypass. The range trim's long
  transient keeps it, because without it the deck cost 783 CPU s at ff against 505.
- **An overflow in the operating point search failed the blocks bench at ff.** The receiver deck of
  the tracking ramp's 25 °C set printed ``Error: 1.48709e+163, 2 out of range for ^`` from a
  resistor body in dq_match during the first Newton pass, and the error line failed the bench
  although the transient finished. An error printed before the first analysis now counts as a failed
  operating point, so the deck runs again on the default solver without bypass, and an error after
  it still fails the deck.
- **The line sweep read a code before it had settled.** In the clean-clone CI run of ``bf4d192`` the
  blocks bench stopped at every corner on "a code's delay still moves 2.35 ps at its read". At the
  47 to 48 carry at tt the delay settled to 0.5 ps only at the fourth edge after the step, the edge
  that was read. Each code was then read at the fifth edge and checked against the fourth. With the
  faster DAC of ``4177de6`` each code holds five periods and is read at the fourth edge again, which
  enters the line 4.7 ns after its step.
- **The line bench ran out of time at tt.** In the same run the line bench, which measures the line
  over the whole DAC range, ran out of its 7 minutes at tt while it waited for ngspice slots behind
  the long benches (96 to 196 CPU s at the corners). Its time-out is now 12 minutes.
- **The trim check missed.** Once the anchor runs read one transient each and phase_cmp's offsets
  came from its own deck, the clean-clone CI run of ``86e28b9`` missed ``trim_check`` at every
  corner, with the range trim on transistors at (88, 72), (103, 111) and (45, 39) against the
  logic's (90, 72), (104, 108) and (44, 41) at tt, ss and ff. Near the flip the one-transient
  search reads split votes (two of four late at trim_base 89 at tt), and a trim_fs step is 1 to
  1.5 ps at ss and ff, so the model's anchors must agree with the transistors to about a
  picosecond. Attempts, blocks bench runs through ``signoff sim`` unless a CI run is named:

  1. phase_cmp's own offsets, anchor runs read from ck800's second to fourth period (``86e28b9``):
     missed at tt, ss and ff. There ``clk_e`` against the replica moved −4.1, +3.6 and +2.1 ps from
     period to period at tt, and settled within ±2 ps only from the fifth.
  2. phase_cmp's offsets fitted in place from four-trial anchor decks: the logic at (90, 72) against
     (88, 72) on transistors at tt, a miss.
  3. Anchor runs of 12 periods read from the eighth, where the range trim takes its first vote
     (kept): met at tt and ss, missed at ff with (45, 39) on transistors against the logic's
     (44, 41), where the search read two of four votes late at trim_fs 40.
  4. The faster line of ``4177de6`` with the range trim's wait and the anchor runs cut to six and
     10 periods: (99, 74) on transistors against the logic's (101, 76) at tt, met at ff. The logic's
     second anchor pass had moved both trims two steps.
  5. With the gate's phase splitter (``6d06386``): the logic's (110, 90), (120, 122) and (62, 54)
     against (110, 87), (120, 120) and (62, 50) on transistors, a miss on trim_fs at every corner.
  6. The ff deck of that run with the eight-period wait: (61, 53), within one step. The tt deck:
     (109, 87), still three out. The range trim and the anchor runs went back to eight and 12
     periods.
  7. The first anchor pass started from the offsets of the merged cells (``29a10d4``): one pass at
     tt, and (107, 89) against the logic's (109, 91), two steps on each anchor.

  The clean-clone CI run of ``72ac0da`` misses 2, 1 and 1 anchors at tt, ss and ff, two, two and
  three steps out. The gap of about 1 ps a step between the model's anchors and the transistor
  search is not isolated (``trim_check``).

Line current DAC
----------------

Figures in this section come from the schematic in one ngspice transient of bias, idac, dq_match,
the line, c2c and the byte's clock load at 10 ps maximum step, unless a note says otherwise.

- **A DAC step settled over 20 ns and more.** In idac of ``680a6c1`` about 1000 units of W 0.5 / L 1
  µm hung on the 20 µA reference diode, and each bit switched its mirror in and out of saturation.
  At tt code 63 to 0 left the line 4 ps from its settled delay 20 ns after the step, and a trim_base
  carry (127 to 128) gave a 220 ps glitch and then crept by 10 ps over 50 ns. Fix (``f8d41c0``):
  every bit steers its current between the output and a dump, the units are W 0.5 / L 0.5 at four
  times the current density, and the arrays hang on their own gate line (``nb``) with an 80 µA
  diode fed by a ×4 copy of the reference.
- **Half and quarter units out of ratio.** With the short units, single devices of L 1 and L 2 for
  bits 1 and 0 carried more than their share, and trim_base 127 to 128 lengthened the line by about
  5 ps at tt. Bits 1 and 0 are now stacks of two and four units, and the carries are monotonic
  (bits 0, 1 and 2 in the ratio 1 : 2.03 : 4.27 at tt).
- **Mixed widths bent the trim_fs table.** An fs diode of W 1.5 µm units against code units of
  W 0.5 µm gave a copy ratio that fell from 1.77 to 1.46 over trim_fs at ss, because the narrow
  device's threshold shift matters less at a high overdrive. The fs diode is now built from the
  code unit itself.
- **Dumps into vdd kicked sb and sl.** A bit dumped into vdd moved its drain node by about 0.5 V when
  it switched, which kicked sb by about 30 mV at a trim carry, a glitch of 50 to 95 ps and about
  5.3 ns to settle within 1 ps at tt. Each side now dumps into a diode that copies its output diode
  (``qb``, ``ql``) with the same floor. The carry glitch fell to about 15 ps, and both trims settle
  in 3.5 to 4.7 ns at tt (``f8d41c0``).
- **Current 10 % short at ss and −20 °C.** At L 0.5 channel-length modulation took about 14 % off
  the line current at ss_cold (about 2 % at tt), because the ×4 copy and the arrays' drains sit 0.2
  to 0.3 V below their diodes there, so code 63 reached 65 µA against the 71 µA that the line
  needs. The ×4 copy now has L 2 on both sides, which brings ss_cold from 0.81 to 0.84 of tt, and a
  wider trim_base (2.07 to 1) takes the rest (``1654d9b``).
- **ngspice's time step in the line delay.** At the benches' 30 ps maximum step the line's delay at
  code 0 alternates between 545 and 548 ps from edge to edge at tt, against a steady 540.0 ps at
  10 ps. The settling deck and the line sweep run at 10 ps.
- **Code steps settle beyond 5 ns.** In ``dac_settle`` the code steps took 8.5 to 11.6 ns to settle
  within 1 ps of line delay at tt, 13.5 ns at ss and 11.0 ns at ff, against 5 ns (design review,
  V9). vbn was within 1 mV 2 ns after code 0 to 63, but vbp needed about 8 ns and overshot, because
  the amplifier's tail at I/2 gave too little gm against the load gates, and the step kicked
  ``lowmid`` and ``repmid`` by 2 to 6 mV through the pair's gates. Fixes, in two steps:

  * ``890ea4e``: the amplifier is five units in parallel (tail 2.5 I), a resistor of about 4 kΩ
    (Rvbp) before the load gates adds a damping zero, and Cla is 1.1 times Cpa and Cpb together.
    This left 5.96, 7.21 and 5.34 ns at tt, ss and ff, set by vbn itself (time constant 0.6 ns at
    tt and 0.8 ns at ss) and by the mirror Moc/Mod, whose 0.5 pF on ``om`` put a pole near 200 MHz
    inside the loop.
  * ``4177de6``: the line diode, the twelve tails, Mrt and Mot at L 0.25 (vbn at 0.35 ns at tt and
    0.45 ns at ss), an amplifier of four units with a 3/0.5 pair and a 6/0.25 mirror, Rvbp of about
    3.8 kΩ (L 3.0), and idac's ×3 copy with dump floors of 26 units. The lane at tt reads 11.93 pJ/b
    against 12.01 with five units. The line sweep and settling deck waits were shortened with it.

  Attempts, at tt unless named:

  1. Tail alone at twice its width: vrep moved 36 mV in DC, and code 0 to 63 took 14.7 ns.
  2. Two to four units without Rvbp: rang for 10 ns (12.2 to 14.1 ns).
  3. Three units with Rvbp at about 3 kΩ: 6.6, 7.8 and 5.3 ns at tt, ss and ff. Four units with
     caps twice the old ones: 11.0 ns at ss.
  4. Pair at W 1 and L 0.5: 4.7 ns at ff, but the line table moved 2.2 % at ff and 1.4 % at ss.
  5. Five units with Rvbp at about 3.5 kΩ: 5.34 ns at tt and ff, 8.5 ns at ss.
  6. Tails and diode at W 1 / L 0.25: 5.3 ns. At W 1 / L 0.5: 7.2 ns.
  7. W 2 / L 0.25 with the five-unit amplifier: code 0 to 63 rang, 6.6 ns. W 3 / L 0.25 and
     W 2.8 / L 0.35: 6.0 ns.
  8. Rvbp from L 2.2 to L 5: a smaller one rings after code 0 to 63, a larger one slows code 63
     to 0 (7.2 to 6.0 ns).
  9. Three units with Rvbp at L 3.3 to 4.5: 5.3 to 6.6 ns at tt, 6.6 to 7.8 ns at ss.
  10. The 6/0.25 mirror: 6.6 ns at ss with three units, 5.3 ns with five.
  11. The pair's gates straight on vrep and vlow, without the dividers: 5.3 ns at ss, but the loop
      oscillated at ss_cold.
  12. The replica at half width: it rang at ss (9.7 ns).
  13. Tails at L 0.18: 5.3 ns at ss, where code 0 to 63 then overshoots.
  14. Four units, 3/0.5 pair and Rvbp at L 2.8, 2.9 and 3.0: at ss one falling edge 4.1 ns after
      code 63 to 0 stays 0.8 to 1.2 ps off, and code 0 to 63 overshoots by 1.0 to 1.3 ps at the same
      edge. L 3.0 is kept.

  Settling to 1 ps of the line's delay in ``dac_settle`` at trim_base 73 and trim_fs 55, one deck a
  corner (ss and ff from ``4177de6``, the others from the same line with idac's old copy and
  floors):

  ==================  =======  =======  =======  =======  ==========
  Step                tt       ss       ff       ss_cold  ff_hot_low
  ==================  =======  =======  =======  =======  ==========
  code 63 to 0        4.09 ns  5.34 ns  4.09 ns  4.71 ns  4.71 ns
  code 0 to 63        4.09 ns  4.09 ns  3.46 ns  4.71 ns  4.09 ns
  largest trim carry  3.46 ns  4.09 ns  2.84 ns  3.46 ns  3.46 ns
  ==================  =======  =======  =======  =======  ==========

  ``blocks.dac_settle_ns`` reads 4.09 ns at tt and ff and 5.34 ns at ss at the logic's trims in the
  clean-clone CI run of ``72ac0da``. Open at ss, where the next lever is vbn itself
  (``dac_settling``).

Strobe gate at ss and −20 °C
----------------------------

Figures come from ``benches/cells/dqs_gate.sp`` and from probe runs of the same testbench on the
schematic, which sweep every gate code with a 20 ps maximum step.

- **Even gate codes opened a period late at ss_cold.** On ``680a6c1`` every even code from 2 to 30
  opened two half cycles late at ss_cold (code 8 at 12.41 half cycles after ``read_en``), while the
  odd codes opened in line, as codes 4 and 8 had in the sweep of ``bae6a10``. The retiming flip-flop
  missed its set-up time, because even taps are launched by ``ck`` 226 ps after ck800 and then take
  598 ps through the mux and 258 ps into the minimum-size master. Fix (``0b52cfc``): spine inverters
  of 3/6 and 5/10 µm, the tap mux restored after levels 2, 4 and 5, and a 2/1 µm master. Codes 4, 7
  and 8 open at 6.42, 9.53 and 10.42 half cycles at ss_cold, and the lane at ss trained gate code 6
  and read ``gate_pre`` 1 with 0 errors.
- **Spine wire load.** The schematic carries no wire on ``ck`` and ``ck_b``. With 25 fF on each
  (about 125 µm at 0.2 fF/µm) the old cell failed every code from 2 at ss_cold, odd ones too, while
  in the new one the selected tap still reaches the master 415 ps before the capturing edge.
- **Odd codes open later than even ones.** The step from an odd code to the even code above it is
  0.89 to 0.93 half cycles at tt, ss, ff and the six crossings (``0b52cfc``). The slave opens on
  ``rk_b`` (one inverter after ck800) for an even code and on ``rk`` (two inverters) for an odd one,
  so odd codes open 45 to 70 ps later. The model takes one gate latency measured at code 7, so it
  places an even code's opening up to 70 ps late. ``rck`` and ``rck_b`` picked from a phase splitter
  would remove it. Not mended (``crossed_corners_gate``).

Bench CPU time
--------------

- **Device bypass in the strobe deck.** The strobe timing deck of the blocks bench at ff took 96 CPU s
  with device bypass beside KLU against 139 s without it (the deck of the clean-clone CI run of
  ``065f955`` run alone, both ways), but the line's delay in place moved by 1.7 ps and c2c's delay
  by 0.9 ps, more than the 1 ps that a cut in run time may move a delay. The deck still runs without
  bypass.
