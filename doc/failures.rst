Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the schematic unless a note
says otherwise.

Channel
-------

- **Channel ISI over budget.** The plan allows 150 ps of eye closure for the channel. With −5 dB
  at 800 MHz, the 40 Ω driver and 60 Ω ODT, PRBS7 through the channel's own S-parameters closes
  about 182 ps (an eye of about 443 ps, numpy estimate in ``channel/make_channel.py``, no
  crosstalk). Moving loss between conductor and dielectric, or the corner frequencies, won back only
  a few ps, so the closure comes with the loss itself. The eye at the slicer input is still judged
  by the lane run against the 0.5 UI limit, and the overrun is carried as a budget miss.
- **Channel netlist too slow.** The first ladder (60 sections, four skin and two dielectric branches
  a section) cost about 150 CPU s for 200 ns alone. Cut to 50 sections of 5 ps with three skin
  branches and one dielectric branch (about 2500 unknowns, 33 CPU s for 200 ns).
- **Short line distorts the eye.** Shortening the line to 200 ps with 40 sections cut the estimated
  eye from 443 to 377 ps through skin dispersion. The line is kept at 250 ps of lossless delay.
- **Loss split needed an unphysical tan δ.** A fixed conductor-to-dielectric split needed an
  effective tan δ of 0.1 to 0.3, which added 3 to 4 pF at low frequency. The dielectric now uses a
  physical tan δ of 0.02 and only the skin coefficient is fitted to −5.0 dB.
- **Loss fit out of range.** The fit found no root in 0.1 to 2 Np. The range is 0.05 to 5 Np.

Front end and bias
------------------

- **Receiver pair bulk on the tail.** The well capacitance on the tail node gave 60 to 74 ps of
  pattern jitter and 68 ps of duty-cycle error at ss. The PMOS pair's bulk moved to vdd (14 ps and
  12 ps at ss).
- **Receiver second stage too slow.** Rail-swing comparator nodes followed by two inverters were
  limited by their charging current (283 and 316 ps at tt). A self-biased feedback inverter and one
  inverter replaced them.
- **Receiver loads in triode.** Diode loads cut to W 2 µm raised the pair drains to 1.04 V, and the
  pair no longer switched fully at ss. The loads are 5.3 µm at L 0.2 µm.
- **Receiver offset at ff.** Mirrors at L 0.15 µm with the feedback inverter left ±35 mV of
  single-ended offset at ff, so ±25 mV did not reach a rail. Mirror length 0.2 µm gives ±11 mV at
  every corner.
- **Latch between the receiver outputs.** A weak cross-coupled latch, tried for duty cycle, added
  5 to 14 mV of hysteresis and worsened the duty-cycle error. Removed.
- **Bias start-up device out of the model's range.** A start-up PMOS of W 0.42 / L 20 µm failed the
  ss model's parameter check (Pclm not positive) and aborted the run. L is 8 µm.
- **VREF DAC transient stopped.** The settling run ended with a time step too small at the stop
  time. The testbench sets a 200 ps maximum step.
- **Pad capacitance outside ±10 % at ss and ff.** The pad measures 231 fF at ss and 171 fF at ff
  (200 fF at tt). The MIM stand-in for the pad metal and both diode junctions each move 14 to 15 %
  over the kit's corners and nothing trims them. Recorded as a budget miss.
- **rx_dqs duty-cycle error and rx_dq delay at ss.** The single-ended duty-cycle error of rx_dqs is
  15.9 ps at ss (budget 15 ps) and the differential delay of rx_dq 254 ps at ss (budget 250 ps).
  Both receivers draw 1.09 to 1.32 mA against about 1.0 mA. Recorded as budget misses.

Strobe delay line and range trim
--------------------------------

- **Delay did not follow 1/I.** The classic symmetric load, with the replica setting vbp as the low
  level, gave delay proportional to I^-0.65 and a last step near 25 ps. A fixed-swing replica (an
  OTA holding the replica's low level at 2/3 vdd) gives close to 1/I.
- **Line collapsed at ss.** Eight stages with MIM loads stopped switching below about 45 µA at ss,
  and the SAR ran to trim_base 0. The line has 12 stages without MIM loads and the DAC a 32 µA
  floor.
- **c2c inverted.** The output was taken from the inverting side, so clk_e fell on a rising input.
  The pair's gates were swapped.
- **Level-sensitive arbiter.** When the reference fell while the line output was still high, the
  arbiter flipped and reported early for a late line. The hold latch now updates only while both
  inputs are high.
- **Path offset grew with a stronger c2c.** A 2/0.5 tail raised the path offset from 45 to 261 ps
  because the CML line output and the replica's CMOS input diverge. Reverted to a 1/1 tail with a
  4 µm pair.
- **Falling reference 100 ps off.** One multiplexer copy with c2c's clk_o as the falling reference
  disagreed with the rising one by 100 ps. A phase splitter now drives two copies, both read from
  the clk_e side.
- **Resistor level shifters.** Level shifters in front of the c2c copies split rise from fall by
  64 ps without reducing the spread over corners. Removed.
- **Strobe duty-cycle error at ss.** Near code 63 at ss, clk_o lands 65 ps late against a 25 ps
  budget, because the line delays falling edges 30 to 100 ps more than rising edges at low current.
  Three attempts are recorded under "Strobe load, gate retiming and path matching" below; the
  error near code 63 at ss is still open.
- **dq_match rise and fall differ.** The single-ended output rises through a mirror and falls
  directly, 49 ps apart at tt and 106 ps at ss. An interlock between the two outputs brought it
  to 19, 34 and 13 ps at tt, ss and ff (see "Strobe load, gate retiming and path matching").
- **Anchor error at ss.** The c2c copy in phase_cmp is driven by CMOS levels while the real c2c
  sees the line's CML edges, so the anchors miss by +79 ps (t0) and +39 ps (t63) at ss in the trim
  testbench. With the replica carrying the byte's clock load and copying the new c2c, the rising
  anchor's path offset is 39, 16 and 22 ps at tt, ss and ff in the trim testbench.
- **Trim range against a 2.3:1 spread.** A linear 8-bit trim_base gives 3.3 ps a step at the found
  codes but cannot cover the full bias spread at 5 ps a step. Open.
- **trim_fs ran out on the ss process at 25 °C.** The recal bench trains at 25 °C on the corner's
  process and supply. On the ss process there the path offset is 91 ps (23 ps at 105 °C; the
  anchor error above), so the trim must bring code 0 down to 516 ps. The fs DAC's full scale gave 532 ps, the logic's range trim on the model ended at
  trim_fs 255 with ``range_fail``, and the bench stopped before its lane run. The fs mirror now
  divides by 24 instead of 32 (lsb 0.38 to 1.49 µA there), so code 0 reaches 483 ps, and the
  training ends at trim_fs 190. The ff lane's trim moves from 111 to 55 and the ss blocks bench's
  from 161 to 102, with its span, steps and tracking rows unchanged. The anchor error itself is
  still open.

Sampling, deserialiser and gate
-------------------------------

- **Slicer aperture.** The first sizing (tail 2 µm, pair 2 µm, latch 1 µm) gave a 47.5 ps aperture
  and 241 ps clock to q at ss. Tail 6 µm, pair 4 µm and latch 2 µm give 37.8 ps and 215 ps.
- **Deserialiser hold.** The hold margin of d_e at the even shift register was 0.4 ps at tt, because
  the clock buffer's insertion delay equalled the slicer's clock to q. Larger clock buffers and a
  two-inverter buffer on d_e and d_o give 81 to 162 ps.
- **Deskew ISI.** Four chain nodes with up to 16 units each had a 450 ps time constant at ss, and
  rise and fall drifted 100 ps apart. Eight nodes with at most eight units each hold it to 11 ps.
- **Deskew carry step.** With uniform units the step at code 32 was 13.2 ps at ss. The lower bits'
  units were lengthened by 1.5 % and 0.5 %, giving 11.65 ps.
- **Deskew power.** 1 × 1.5 µm units with 1.95 µm drivers drew 0.37 mW. 1 × 1 µm units and
  1.27/2.54 µm drivers draw 0.26 mW with the range and step still met.
- **Gate close at ss.** At ss the gate closed 190 ps after the strobe lines went undriven and passed
  one chatter pulse, because the gate's own latency spreads 465 ps from ff to ss. The gate code was
  first picked to open one tCK into the preamble, which centres the close in its window. A retiming
  flip-flop on ck800 now follows the gate's tap (see "Strobe load, gate retiming and path
  matching").
- **Dynamic latches broke the operating point.** The gate's 31 half-cycle C2MOS latches held their
  state as charge, so the lane's DC operating point took 2300 to 4700 Newton iterations under gmin
  stepping (20 to 60 s a run). A clocked keeper on each latch makes them static and the operating
  point converges in 30 iterations for the gate alone.

Lane
----

- **Gate opened after the first strobe edge.** The gate code added the gate's own latency to the
  target instead of subtracting it, so at tt the gate opened 160 ps after the first rising strobe
  edge. ``pre`` read 0, the first strobe cycle was lost and the words came out one bit late. The
  code now opens the gate one tCK into the preamble as the gate sees it (``gate_pre = 1``).
- **DQ path one bit late.** With a 12-stage dq_match and the deskew's 464 ps insertion delay,
  the DQ path at code 0 and deskew mid-code was 0.74 UI slower than the strobe path. The centring
  still found the eye, but the odd slicer took bit 0, so every word was shifted by one bit and the
  first word was lost (19 of 20 words). dq_match now has three cells, and d is −0.04 UI at tt with
  20 of 20 words received.
- **Lane run time.** A first full lane run at tt took 31 minutes of CPU. The strobe gate's dynamic
  latches cost 20 to 60 s of gmin stepping in every operating point, ngspice limits its step to the
  tran print step (2 ps), and the channel's 2500 unknowns made factorisation a third of the time.
  The latches got keepers, the decks set a 30 ps maximum step apart from the 5 ps print grid, and
  the lane decks use KLU.
- **Words shifted at ss.** With the deskew left at mid-code, the DQ path at ss ran 0.5 UI behind
  the strobe path (d = −0.50 UI against the plan's ±0.1 UI), so the slicers took the right bits but
  the words came out two bits late and one word was lost. The deskew's mid-code delay moves from
  488 ps at ff to 970 ps at ss and the gate's latency from 474 to 939 ps, and neither follows the
  range trim. The lane's centring now moves the deskew by the measured d and leaves the line near
  mid-range, which gives 20 of 20 words at tt and ss. The d budget itself is still missed and is
  carried in the design review.
- **Operating point lost at ff.** With KLU and device bypass the lane's DC operating point failed at
  ff after up to ten minutes of gmin and source stepping. With bypass and the default solver it
  converged into a state in which the bias start-up stayed on, and the line only started 26 ns into
  the run. Device bypass is now used on the small decks only. The lane decks run KLU without it,
  and fall back to the default solver and then to the first pass's operating point as a node set.
- **First strobe edge lost with the line at code 63 at ss.** Once the logic chose the codes, the
  lane at ss (d = −0.61 UI) ran with the line at code 63, and 64 of 128 bits and 19 of 20 words came
  out wrong, with the eye 0.84 UI open. The received stream was two bits late against the model's
  alignment. Counting edges on the CI run of ``b99aabe`` showed why: 81 rising strobe edges
  at rx_dqs after the gate opened and 80 on clk_e, with rx_dqs to clk_e at 2.07 ns on the last edge
  as the model has it. A strobe-path run at code 63 and the lane's trims showed the cause. After
  the static preamble the line's output sits at its full −0.56 V, while toggling at 800 MHz it
  swings only ±0.3 V at code 63 on the ss process at 105 °C. The first
  pulse, 35 ps narrower than the next ones at the gate output, leaves the line as a runt of +0.16 V for
  0.3 ns, which the c2c interlock does not follow. The logic now puts the byte's common offset
  into the deskew, aiming every bit's eye centre at the line's middle code (32), and the second
  centring then leaves the line near mid-range (as the first lane's own centring did, see "Words
  shifted at ss"). The line itself still drops the first edge at code 63 on the ss process; tracking
  from mid-range reaches code 63 only after about 30 codes of drift.
- **Lane operating point at ff with the deskew at code 30.** In the CI run of ``3da9065`` the ff
  lane's operating point failed under KLU: gmin stepping failed both ways and source stepping met a
  singular matrix at the deskew's first inverter output. The run fell back to the default solver
  and its transient took over an hour of CPU. The lane decks now hang 1 TΩ from every node to
  ground (``.option rshunt``), and a 0.5 ns run of the same deck then found its operating point by
  dynamic gmin stepping under KLU.
- **Lane transient stopped at its first step.** With the model's data path corrected (deskew 19
  at tt, 34 at ff) the tt and ff lanes stopped at 0.1 and 0.05 ps with a time step too small in a
  pad diode, after a clean operating point. Only the deskew code differed from a passing ff run. In
  0.5 ns runs of the same decks, Gear integration, 50 gmin steps and 1 GΩ shunts each got past the
  start, and the shunts became 1 GΩ (1.8 nA at the supply, against the microamps of every branch).
  The tt lane then stopped at 0.67 ns, at the end of ck800's first falling edge, in the same diode,
  while a 2 ns run with Gear integration got through. Every deck that stops on a time step too
  small now runs once more with Gear integration, as the strobe timing deck already did, and the
  tt lane of the CI run of ``bae6a10`` took that path. In the same run the stretch lane at
  1.866 Gb/s stopped at 0.05 ps with both integration methods, in the DQ pad's other diode. In
  0.3 ns runs of that deck the operating point by dynamic gmin stepping fails the first step, while
  one found by 50 spice3 gmin steps, or by direct Newton iteration with ``itl1=500``, starts. The tt
  deck of the same run stops at 0.67 ns with ``itl1=500`` too, and only Gear integration gets it
  past. Neither was put into the benches, because no whole lane has run with them.
- **Cause of the first-step stops: the plain diode's series resistance.** The kit's plain
  ``diode_pw2nd_05v5`` and ``diode_pd2nw_05v5`` models carry a series resistance of about 1 nΩ
  (``rs_int`` 981 and 600 pΩ, divided by the area), which puts an internal node behind a
  conductance near 10^10 S on each pad; the trouble messages always named that diode, with the pad
  at 0 V and no current in it. The kit's ESD variants (``diode_pw2nd_05v5_esd``,
  ``diode_pd2nw_05v5_esd``) set that resistance to zero and put the ESD diode's 1.1 Ω in series
  instead, with the area scaled by 1.54 in the model. pad_esd now uses them, at areas of 32.47 and
  64.94 so that the junctions stay at 50 and 100 µm². A 3 ns run of the tt lane deck of the CI run of
  ``bae6a10`` then passed 0.67 ns with trapezoidal integration, and so did the stretch lane's deck
  at 1.866 Gb/s, which had stopped with both methods. On the new cells the tt lane
  (``signoff sim ... lane --corner tt``, schematic) ran on trapezoidal integration in 1164 CPU s
  against 1845 with the Gear rerun, with 0 errors in 128 bits, an eye of 0.837 UI and a model
  margin error of 0.3 %, and the 1.866 Gb/s lane ran through for the first time: 0 errors in 128
  bits, an eye of 0.803 UI, 10.53 pJ/b (stretch rows). The Gear rerun in spice.run stays as a
  fallback.
- **Deskew sweep window at 1.866 Gb/s.** At ss the deskew's largest delay pushed the second falling
  output edge past a three-period window. The sweep runs four periods.

- **Recalibration centre error at ss over 40 ps.** The clean-clone CI run of ``86e28b9`` read
  43.2 ps at ss, with the odd slicer 43.2 ps and the even one 9.4 ps early of the eye centre after
  the ramp to 105 °C, against 36.4 ps in the CI run of ``8c34fcc``. Recal runs at ss by hand on the
  same cells gave 42.9 and 43.4 ps with the other two anchor methods, 43.6 ps with the line's
  replica loop of before ``890ea4e`` and 43.3 ps with idac's floors of before ``2c77a71``. The
  cause lies in the cells merged in ``bf4d192`` and is not isolated yet. The strobe's duty error
  at ss (−36.6 ps in the strobe deck) takes most of it.
  The strobe's duty error came from the gate's single-ended path (strobe load, gate retiming and
  path matching), and with the gate's phase splitter the recal bench reads 29.2 ps at ss and
  5.8 ps at ff.

Model
-----

- **Nominal eye too open.** The first nominal pulse, a single pole of 150 ps behind 250 ps of flight,
  gave eyes of 0.90, 0.77 and 0.94 UI at tt, ss and ff against the lane's 0.813, 0.700 and 0.815.
  With the receiver path's rise and fall difference taken from the failure notes (49, 106 and
  40 ps) the pattern jitter of a single pole only grows with a much longer time constant. It was
  sized by bisection on the model to 310, 277 and 385 ps, which gives the lane's eyes within
  0.001 UI at VREF code 30 and zero offset. The pulse is a stand-in and not the channel's response.
- **Model too slow for the harness.** ``read_burst`` for 8 bits of 2048 took 95 to 130 ms, because
  every decision interpolated both pulses at each of about ten bit lags, six times (three aperture
  points through the rise and the fall delay). The decision instants now repeat every two bits
  apart from jitter, so the pulse is sampled once per slicer phase and the sum becomes a matrix
  product with the shifted patterns, with jitter taken to first order through the pad's slope. A
  first version built every shifted pattern at once and grew faster than linear (380 ms for
  16384 bits). Blocks of 256 bit slots give 6 to 10 ms for 2048 bits and 0.42 s for 131072.

- **Sampling points late against the model.** In the lane runs of ``9126dd6`` the worse
  slicer sat 35 ps (tt) and 47 ps (ss) after the eye centre, the other 13 and 17 ps. Pairing each
  slicer-input crossing of the transistor lane with the model's nearest crossing on the same burst
  puts the transistor data 20 ps (tt) and 21 ps (ss) earlier than the model's (medians, spread
  about ±15 ps). The rest is the strobe's duty error (−22 and −28 ps), which splits the two slicers.

  In the CI lane runs of ``793c686`` the model's pad crossings agree with the lane's within 1.6 ps,
  and the path from the pad crossing VREF to the slicer input is 17 and 21 ps shorter on
  transistors than in the model at tt (rise and fall), 17 and 26 ps at ss, and 14 and 3 ps at ff.
  Variants of the receiver-delay deck split the tt figure (mean of rise and fall):

  1. DAC trims, −12.4 ps. The deck took its trims from the line table alone (100 and 130, so
     dq_match ran on 99 µA of code-0 current). The logic settles on 113 and 151 (106 µA), because
     the range trim also holds the line short by the path and comparator offsets (37 ps at tt).
  2. Pattern, −9.5 ps. Runs of eight bits give only the slowest edges. On transistors a rising edge
     takes 1397 ps after a one-bit run and 1413 ps after a seven-bit run at tt.
  3. Clocked slicers, +5.0 ps at the lane's clock phase. The deck's slicers are idle.
  4. Deskew code 14 in place, +1.7 ps against the deskew table.

  The line in place at code 32 is also 9.0 ps (tt), 11.4 ps (ss) and 9.0 ps (ff) longer than the
  table delay that the model reads, so the model's strobe was early by as much. The first clk_e
  edge of a burst (38 to 58 ps late) moves the lane's sampling figures by 1.1 ps or less, because
  the eye is measured from bit 4.

  Fix: the receiver-delay deck now drives one PRBS7 period on the victim and both neighbours and
  returns medians over the burst, and runs after the strobe deck at the trims that the range trim
  will settle on (the line table with the path and comparator offsets added). ``strobe_to_line``
  now carries the line's excess in place. On the CI decks the model's eye centre moved from 19.5,
  21.3 and 10.1 ps behind the lane's to 4.1, 3.3 and 1.2 ps ahead. The idle slicers (about 5 ps at
  tt) are still open. The deck costs 84 to 107 CPU s against about 25 s. In the CI run of
  ``bae6a10``, with the logic trained on the corrected model, the worse slicer sits 24.0, 23.4 and
  5.5 ps from the eye centre (33.9, 46.9 and 29.0 ps before) and the sampling margin error is 5.7,
  7.3 and 0.1 %. At tt and ss the two slicers now straddle the centre, so what is left there is
  the strobe duty error.
- **Strobe jitter drawn per bit.** ``read_burst`` drew its 3 ps of jitter for every bit and every
  decision, although the eight bits of a byte decide on the same strobe edge, so their errors came
  out independent where the strobe makes them common. The jitter is now one draw per strobe edge
  for the whole byte, and a test samples eight equal lanes 3 ps after their crossings, where every
  lane must read alike and the error count must follow the 3 ps rms. The draws changed the random
  sequence of every logic case.

Logic
-----

- **Recalibration window cleared the traffic checker.** The PRBS checker was reseeded for each
  training read, and a window's re-centre reads reseeded it in the middle of read traffic, so the
  back-to-back case counted 28 to 36 errors a bit and the tracking ramp 194 a bit. Each checker now
  keeps two pattern states, one for training reads and one for traffic, and only the controller's
  restart clears the counters.
- **Harness read stale codes.** The first logic bench run judged the centring with the model's codes
  from the last training read (code 63 of the sweep), so five cases reported a whole-bit slip that the
  PRBS traffic did not show. The harness now copies the logic's outputs into the model before every
  judgement.
- **Two testbench harnesses on one design.** A case that trained twice left the first harness's
  monitor running, and it reported read enables that it had not issued. Each harness now stops its
  own clock, monitor and strobe tasks before the next one starts.
- **Eye edge on the last code.** In the lane bench at tt with the byte's clock load, four bits had
  their right eye edge at code 63 or just past it (edges 61 to 66): code 63 passed, but no code
  passed on the data shifted by one bit, so the sequencer took the edge as missing and raised
  ``centre_fail``. An end code that passes while the shifted data never pass now counts as the
  edge itself, which misplaces it by less than one code.
- **Read FIFO depth of four is close to full under streaming.** With two-stage synchronisers on both
  pointers and a pop one cycle after the word shows, a word stays about four word times in the FIFO
  at the worst phase of the divided strobe against the word clock. The first bench streamed 40-word
  bursts at 20 strobe phases with a same-cycle pop and saw no overflow, but a depth-four FIFO
  in the present logic overflows under the same streams once the pop comes a cycle late (1440 of
  1600 words arrive) or the synchronisers have three stages (1106 of 1600). The FIFO is now eight
  deep, and the stream cases run both pops and a second build with three stages.
- **A show-ahead FIFO and a registered pop.** A controller that registers ``read_valid`` before it
  pops sees the same head word twice, so it either pops twice or halves its rate, while the words
  come one a word cycle with no back-pressure. ``read_valid`` now marks each word for one cycle,
  and ``read_pop`` acknowledges marked words in order, in the same cycle or later, freeing their
  entries. The sequencer's same-cycle pop is the zero-delay case of the same rule.
- **A refresh window took the burst's last words.** A window accepted right after a read started
  while words were still in flight, and the busy sequencer popped them. With the window's wait on
  the read path taken out, a refresh 0, 1, 2 and 3 cycles after an 8-word burst started its window
  after 5, 6, 7 and 8 of the burst's words, and 6 of 40 words never reached the controller. A window and a training run
  now start only when ``read_en`` has been low for the read latency plus the FIFO's delay and the
  FIFO is empty, and a request is held until then.
- **Range trim wrote junk into the FIFO.** Once the widen's enable is latched on the gate-open
  pulse, it stays set after a read, and a window's range trim clocks the strobe domain with ck800
  and no gate opening. Without a clear, every window wrote 51 junk words under ``cal_en`` (132 FIFO
  writes against the 80 words of the re-centre's own reads). ``cal_en`` and ``rx_cal`` now clear
  the latched enable asynchronously.
- **Harness played cut bursts to their end.** The harness sent every word of a burst even when
  ``read_en`` was cut short, and the words stopped only because the widen's enable followed the read
  mode within a burst, which is the crossing that could split the FIFO's binary and Gray pointers.
  The harness now ends a burst's strobe with the read enable, as the gate does, and the enable holds
  over the burst.
- **Icarus limits met while writing the RTL.** Unpacked array parameters, ``automatic`` variables
  inside ``always`` blocks and an instance named ``checker`` are not accepted by Icarus 13. The
  checker seeds come from a function, and the sequencer's temporaries, first written as static
  block variables in the clocked process (Yosys warned that they had no reset value), were moved
  into combinational logic ahead of it.
- **Dithering comparator and the tracking rule.** A comparator that is exactly at its anchor with
  random noise still gives 12 of 16 equal decisions in 3.8 % of the votes for each direction, so the
  12-of-16 rule alone cannot hold a noisy anchor still over many windows. The bench's dither case
  therefore feeds decision patterns with at most 11 of 16 agreeing, and a second case shows that 12
  of 16 either way steps each trim by exactly one code.
- **Simulation time of the recalibration ramp.** The first full ramp from 25 to 105 °C (320 windows
  at one window every 64 refresh windows) took 138 CPU s. Letting the monitor sleep while no strobe,
  comparator or FIFO is active, the word clock on the simulator's own clock, and two strobe events a
  parallel load cut it to 110 CPU s.
- **BLAS threads in the simulator.** The logic bench's cases took 119 CPU s in 71 s of wall time,
  because OpenBLAS started a thread a core in each Icarus run and its idle threads spin beside the
  model's small products. With one BLAS thread in the simulator's environment the same cases took
  59 CPU s in 59 s, with the same results.
- **Line table left stale in the drift case.** The recalibration case with a DQ drift ran its
  windows without reloading the line's delay table, while the trim tracking moved ``trim_fs`` two
  steps, so the re-centre turned its edges into delays through the power-up trims (2 to 3 ps at
  the chosen code). The case now reloads the table after every window, as the controller does in
  the ramp.
- **Drift case judged on one draw.** With 60 ps of drift the case ended 7.4, 10.9 and 3.6 ps early
  of the settled eye centre on seeds 1, 2 and 3, against a 10.3 ps line code. Probes of the model
  showed that the logic follows the eye of its own 64-bit training reads from the idle bus within
  the line's step, and that this eye's centre lies about 7 ps earlier at tt than the settled PRBS7
  eye that the case judges by, because the first rising edges after the idle bus cross late. The
  case now runs on three seeds and stays a listed miss until the logic and the judge use the same
  eye.
- **Missing preamble run as no strobe.** The gate time-out case left the strobe out altogether, so
  it tested the read time-out path twice. A missing preamble now keeps the strobe and the data and
  drops only the static preamble, so DQS_c toggles with the data and never reads high on two gate
  codes in a row. The gate times out at code 31 and training is not reported done.
- **Reset test blind in reset.** The reset test read the outputs once, eight cycles after reset, and
  only counted values other than 0 and 1. It now reads every output before the clock starts, at
  every cycle in reset and at every cycle after it, and counts X and Z apart. It first checks that
  it reads the undriven ``rst_n`` as floating and the flops as unknown before reset, and a planted
  Z on one bit of ``read_data`` and an X on ``busy`` in reset both failed it.
- **Droop that no equation reads.** The tracking case ended its ramp at a 1 % lower ``vdd``, which
  no figure of the model depends on, so it passed whatever the droop did. The droop now arrives as
  a step between two windows, and the case fails until a set measured at a drooped supply gives
  the line's and the receivers' delays a supply sensitivity.
- **Logic too slow and too large for the stock flow.** A trial of the stock flow gave 24 956 sky130hd
  cells and −15.9 ns of setup slack on the 10 ns word clock at the slow corner (design review, V7).
  The edges' minimum and maximum came out of seven-stage comparator chains, the eye width and the
  centre sums read a table through a bit mux and added in one cycle, the deskew ran eight distance
  units at once, and the checker counted errors with a serial popcount behind the FIFO's read mux.
  Each table had a read port for the sequencer and one for the bus. The sequencer now records the
  edges one bit a cycle, keeps the minimum and maximum as it writes each bit's edges, registers
  every table read and carries the edge's side with it, splits the edge arithmetic over eight
  cycles a bit, and scans a table through one distance unit in four stages, the deskew one bit
  after another. Each table has one registered read port, the sequencer's while it is busy and the
  bus's otherwise. Tables, per-bit records and sums have no reset. The stock flow's synthesis of
  this RTL gives 15 413 cells against 24 956. Placed by the stock flow and timed at the slow corner
  (ss, 100 °C, 1.60 V, 5 % derate, ideal clocks, before the flow's timing repair), every
  word-clock path from a flop to a flop in the sequencer, registers and checkers meets with at
  least 0.96 ns to spare. With 2 ns of input delay on the bus, the address into the tables' read
  ports misses by up to 0.86 ns, so the bus's inputs need a budget of their own.
- **Checker count still too slow with a registered word.** With the popped word registered, the
  count path still ran from the flag that chooses the training or the traffic pattern state, which
  fans out to all eight checkers, through a popcount of full adders and the 16-bit saturating
  adder, about 16.6 ns at the slow corner before placement. The checker now registers the pattern
  state with the word, registers the popcounts of the word's two bytes, and adds them to the count
  a cycle later, with more than 1.5 ns to spare after placement.
- **Pop fanned out to every word register.** Registering the popped word behind an enable put the
  pop, which already runs through the FIFO's empty compare and the sequencer's gating, onto about
  200 enable pins, whose setup time is 3.3 ns at the slow corner. The word, its pattern state and
  its flags are now registered every cycle and only their valid takes the pop. The sequencer pops
  from a flag that it sets at the start of its own read and clears at the read's last word.
- **Training reads missed the pattern's longest runs.** A training read of four words checks 64
  bits of each bit's PRBS7, and on four of the eight seeds that stretch holds neither the run of
  seven ones nor the run of six zeros. A read is now eight words, 128 bits, a whole period. On the
  three committed sets the edges moved by a code on about half the bits, VREF by one code at ss and
  the line by one code at ff. Training takes 63.9 µs on each set, against 36.7 µs before the
  changes in this group and 56.2 µs with the new shape and four-word reads.
- **Cell count over 15 000 after the reshape.** The stock flow's synthesis gave 15 653 sky130hd
  cells for the reshaped sequencer with the depth-8 FIFO. Yosys's own ABC pass inside synthesis
  gave 15 726, and the flow's area script for ABC 20 920, so neither setting helped. Tables of
  11 bits (entries up to 2047 ps, which the harness checks before loading) gave 15 427, and one
  offset search for the byte's eight receivers, which start together and vote in lockstep, gave
  14 837. The parallel register read mux added back about 100.
- **Write enable timed as if used on the first strobe edge.** The flow's first constraints gave
  paths from the gate-open pulse 1 ns to the first divided-strobe edge, and the enable latched on
  the pulse missed that by 2.1 ns through its fan-out to the FIFO's 1024 memory enables. The enable
  is first used on the edge that completes a word, the second divided edge after the gate opens, so
  it now has one strobe period more and meets by 0.2 to 0.3 ns.
- **Register read behind the bus address's fan-out.** The bus address feeds the table write decode,
  the per-bit read muxes and the register read, and a chain of range compares after the per-bit
  muxes left the word clock 0.09 ns short at the slow corner. Decoding the per-bit blocks and the
  single registers side by side still left 0.01 ns after four levels of address buffers.

Offset calibration
------------------

- **Trim polarity checked.** On the transistor rx_dq a larger trim code moves sink current from the
  ``right`` to the ``left`` mirror node, which pushes ``out`` high against ``out_b`` for the same
  input (seed 1 at tt: code 16 reads high at VREF, code 8 reads low). The rule of
  ``wandqs_offset_cal`` (keep a trial bit while the receiver reads low) is right as written, and the
  search ends on the largest code that still reads low.
- **offset_resolve missed at tt and ss.** With six samples a corner (seeds 1 to 6), sample 5 reads
  1 of 8 decisions wrong at tt and 4 of 8 at ss. Both ended the search at trim 15 with a residual
  offset of −10.6 mV (tt) and −10.2 mV (ss). ff reads none wrong, but sample 5 there ends at trim 7
  with +20.0 mV. The cause is the next note; it was mended in rx_dq (see "Receiver and offset bench").
- **Slicer holds its last decision near the receiver's balance point.** Within about ±10 mV of
  balance both rx_dq outputs sit low (0.03 to 0.4 V), because each output is taken from its own
  mirror and inverter. The slicer's NMOS pair is then nearly off, does not finish within the
  625 ps clock phase, and its output latch keeps the previous decision. The search in cal mode
  therefore depends on history and can stop several codes from balance (tt seed 5: trim 15 against
  an untrimmed offset of −17.9 mV). In the lane dq_match, whose input pair is also NMOS, sees the
  same outputs. rx_dq now has one decision chain with ``out_b`` inverted from ``out``.
- **Trim MSB step.** In several samples the step between codes 15 and 16 is 3 to 6 mV against a
  mean of about 2 mV a code (one MSB sink against fifteen unit sinks, each with its own mismatch).
  It came with the dead band above and was not measured again after the receiver change.
- **Small-signal recovery at ss.** After a full-swing bit, a bit at VREF ∓25 mV reaches the rx_dq
  output crossing only near the end of the UI at ss (about 0.95 UI after the bit starts). With the
  slicer at a fixed 200 ps behind the bit centre, ss seed 3 read 9 of 10 decisions wrong at a
  residual of 2 mV. The slicer now samples the measured full-swing delay (287 to 296 ps at ss) behind
  the bit centre, where the lane's centring puts it, and seed 3 passes, but the margin at ss is thin.
- **DC sweep of rx_dq unusable under the HSPICE compatibility mode.** With ``ngbehavior=hsa`` (set
  by the sign-off start-up file) every point of a DC sweep of the pad fell back to gmin stepping
  (25 to 30 s a sweep of 201 points), and single operating points gave a second solution with both
  outputs high. The residual offset is now taken from a transient ramp of the pad up and back down
  through VREF, averaging the two crossings so that the receiver's delay cancels.
- **A test on a VREF still starting up, at ff sample 25.** The CI runs of commits ``b99aabe`` and
  ``593aa79`` read 4 of 8 decisions wrong at ff sample 25, with a residual offset of −15.7 mV,
  while the search had found trim 20 and a normal-mode search on a static pad at VREF agreed on
  20. The test's transient began with the pad at 0 V, and there ngspice (``ngbehavior=hsa``) found
  the operating point only by true gmin stepping, at a point that held VREF near 20 mV; VREF then
  settled through the whole 25 ns test. Runs without the sign-off start-up file did not show it.
  A pad idle at VREF before the pattern mended ff sample 25 but left the receiver stuck through
  the delay run at tt sample 13, a node set on VREF did not help, and a pad held high mended both
  but not ff sample 27. Each transient after the search now runs in its own ngspice process on the
  same circuit and seed, with the driver's pattern in the deck and 50 gmin steps for its operating
  point, which mended all three with the pad low or high (not at VREF). The bench fails when VREF at
  the first tested bit is more than 5 mV from its level at the end of the search or when the
  receiver's output does not cross. ``signoff sim`` of the offset bench at tt, ss and ff then read
  no wrong decision in 90 samples, with residual offsets of 0.8 to 4.3 mV at tt, 1.1 to 5.6 mV at
  ss and 0.7 to 4.6 mV at ff.
- **RTL program not found in a folder with capitals.** In the CI run of ``3da9065``, on a clone in a
  folder named with capitals, every corner's first sample failed: ngspice lowercases the string
  in the ``d_cosim`` model line, so Icarus could not open its program. The deck now names the
  program by file name, relative to the run folder that ngspice runs in.
- **Separate ngspice runs per trial.** The sample circuit costs about 2 s to read with its
  mismatch, and a trial in its own run also started the slicer from a fresh operating point, so the
  RTL in d_cosim (one continuous transient) and the mirror disagreed (trim 16 against 13 on seed 1).
  One ngspice process per sample now runs the whole search in one transient, stopped after each
  trial's votes while the Python mirror sets the next trim. The two then agreed on every sample
  where both ran (first sample at tt, ss and ff, and six samples with the trim fault).

Receiver and offset bench
-------------------------

- **Dead zone between the receiver outputs.** rx_dq took ``out`` and ``out_b`` from two separate
  chains (own mirror, feedback inverter and output inverter each). Each chain trips where its NMOS
  pull and PMOS push meet, and the two trip points sat about 11 mV either side of balance (front-end
  bench at tt: ``out`` at +11.1 mV, ``out_b`` at −11.1 mV), so both outputs were low over 22 mV and
  the slicer and dq_match saw no differential signal there. Balancing the two chains does not hold:
  moving M13 and M15 from W 4 to 3.45 µm turned the dead zone into a 34 mV overlap (both outputs
  high), about 5 mV per 0.1 µm, so mirror mismatch alone moves each chain by several mV. Fixed by
  one decision chain, with ``out_b`` inverted from ``out``. The two outputs now trip within 0.2 to
  2 mV of each other at tt, ss and ff, which is the inverter's own crossing.
- **Single chain too slow at first.** Attempts, figures from a pad-to-output deck at ss with 24 fF
  loads (the original cell reads 262 and 271 ps there):

  1. Low chain removed, ``out_b`` inverter on ``out``, sizes kept: 311 and 316 ps, and a 25 mV bit
     after a full-swing bit crossed 0.9 to 1.0 UI after its start. The summing node ``high`` swings
     1.3 V on about 150 µA, and the feedback inverter (W 1/2 µm) cannot hold it.
  2. M13 and M14 doubled with R1 at L 1 µm: no faster (330 to 350 ps), because the drains add as
     much capacitance as current, and the trip moved to +28 mV.
  3. R1 at L 1.5 µm with the feedback inverter at W 3/6 µm and the output inverters at W 4/8 µm:
     243 and 264 ps, the small bit crossing at 0.70 UI.
  4. Tail raised from 400 to 500 µA with the current freed by the low chain: 233 and 250 ps, the
     small bit at 0.71 to 0.72 UI, rx_dq at 1.01 mA.
  5. Rise and fall differed by 21 ps at ss in the front-end bench. M18 at W 9 µm and M13 at
     3.65 µm: duty-cycle error 5.1, 9.7 and 11.7 ps at tt, ss and ff, offset at mid-code 0.4, 0.3
     and 4.4 mV.

  The front-end bench now reads a differential delay of 199, 237 and 160 ps (254 ps at ss before),
  gain 77, 100 and 54, and 1.01 to 1.14 mA.
- **Trim MSB step left as drawn.** The kit scales mismatch by 1/sqrt(W·L·mult), so M36 (mult 16)
  carries the spread of sixteen unit sinks and its nominal weight is exactly 16 units. The 3 to
  6 mV step seen before came with the dead zone. We did not measure the step again on the new
  circuit; the residual offsets after the change stay within one code and a half.
- **Offset bench with the lane's path.** In the lane the decision is taken after dq_match and the
  deskew, so a version of the bench drove rx_dq into dq_match on idac's code-0 current, the deskew
  at code 32 and the slicer. With the new rx_dq it read no wrong decision in 10 samples at tt
  (residual offset 0.3 to 4.8 mV), 30 at ss (−0.8 to 4.6 mV) and 10 at ff (1.0 to 4.8 mV), the
  RTL in d_cosim agreeing with the mirror on the first sample of each corner. It cost 31 to 52 CPU
  s a sample (up to 77 s with d_cosim) against about 20 s, and had to run without device bypass
  because ff sample 2 started with VREF at 0 V. The bench in CI keeps rx_dq straight into the
  slicer, as the plan's bench table gives, at 12 to 19 CPU s a sample.
- **Before and after.** The old bench on the old rx_dq read 1 of 8 decisions wrong (tt sample 5,
  six samples, residual −10.6 to +9.1 mV). The old bench on the new rx_dq read none wrong in six
  samples at each corner (residual 1.0 to 5.5 mV, 12 to 19 CPU s a sample), so the receiver change
  alone meets the row, and the lane's path in the bench costs the CPU noted above.
- **Lane at tt with the new rx_dq.** 0 errors in 128 bits at 1.6 Gb/s and at 1.866 Gb/s, an eye
  of 0.820 UI (0.813 before), 6.83 pJ/b, d of −0.004 UI at deskew code 31.

Strobe load, gate retiming and path matching
--------------------------------------------

Figures come from the cell testbenches in ``benches/cells`` on the schematics unless a note says
otherwise.

- **c2c against the byte's clock load.** With seven more bits on ``clk_e`` and ``clk_o`` (about 340
  and 270 fF in all, ``byte_strobe_load`` in ``spice/byte_load.spice``), the old c2c (one 4/2
  inverter after each amplifier) took 650 ps to raise ``clk_e`` at tt and left up to 358 ps of
  duty-cycle error in its own testbench. The output now tapers through four inverters (1/0.5, 4/2,
  14/7, then 56/34 on ``clk_e`` and 38/23 on ``clk_o``).
- **c2c duty error from its amplifiers.** Each amplifier rises through its mirror and falls
  directly. With the taper alone, ``clk_e`` held its high time 36 ps longer than the line at ss, and
  the first interlock (2/1 after stage 2) left 49 ps between the two phases. Interlocks after stages
  2 and 3 and a stronger final NMOS (34u) give at most 1.7 ps of duty error and 7.2 ps of spacing
  error at tt, 2.4 and 5.3 ps at ff, and 7.5 and 9.2 ps at ss from 60 µA up. At 40 µA and ss,
  ``clk_e`` still shows 11 ps, because the line's own output is distorted there. The old c2c, at its
  one-bit load, showed 35, 103 and 23 ps of duty error at tt, ss and ff in the same testbench.
- **Replica clock power.** A first replica load of eight dummy slicers and eight full deser clock
  buffers (with their flip-flops' gates) cost 4.2 mA at tt in the c2c testbench, about 4.7 pJ/b. The
  flip-flops sit behind the buffer and leave the 7.5 fF that ``clk_e`` sees unchanged, so the byte
  load and the replica keep only the two buffer inverters. The replica's slicer inputs are MOS gates
  sized to the measured 10.8 fF of a slicer, and only the copy that ``sel_fall`` selects runs.
- **Gate close at ss.** The retiming flip-flop first took its clock from ``ck`` and ``ck_b``, which
  carry the 31 chain latches; the open instant still spread 180 ps from tt to ss. An own ck800
  buffer and transmission-gate picks without restoring inverters bring the spread from ff to ss to
  234 ps for the opening edge and 144 ps for the closing edge (about 465 ps before), and code 7
  closes the testbench's burst 300 to 425 ps before the first chatter pulse at every corner.
- **dq_match rise and fall.** Attempt 1: an interlock of 2/1 between ``out`` and the unused
  amplifier's output, with 10 fF on that side to balance the deskew input, gave 26, 53 and 17 ps at
  tt, ss and ff (47, 102 and 31 ps before). Attempt 2: the same interlock at 3/1.5 gives 19, 34 and
  13 ps, which is kept. Attempt 3 was not run. The rest at ss is thought to come from the CML cells,
  which show the same low-current asymmetry as the line.
- **Strobe duty error at ss.** The line, driven through a copy of the gate's output stage, holds
  ``clk_o`` 87 ps late at 40 µA and ss (near code 63) with the new c2c. Tracing the stages shows
  46 ps added by the first stage, which sees CMOS levels, and 3 to 4 ps more in each of the next
  eleven stages, which no longer settle at that current. Attempt 1: the new c2c removes its own share
  (103 ps at ss before). Attempt 2: cross-coupled inverters between ``out`` and ``out_b`` made it
  worse (210 ps), because they sped up the rising edges only; at 2/1 they latched. Attempt 3: the
  gate's last output inverter at P 2u and N 3u gives 47 and -21 ps at ss for 40 and 90 µA, 31, 8
  and -7 ps at tt and 8, 5 and -2 ps at ff for 40, 60 and 90 µA. The 25 ps budget is met from about
  mid-range at every corner but not near code 63 at ss and tt; the current-dependent part grows
  along the line and a fixed skew cannot follow it. Attempt 4 (after the CI run of ``bae6a10``,
  whose lanes read -15.9, -28.1 and -5.7 ps of strobe duty at tt, ss and ff): the last output
  inverter's N at 2 and 2.4 µm instead of 3 µm, with the replica copies in phase_cmp changed alike,
  moved the tt strobe deck's duty error at code 32 from -24.1 to -17.7 and -20.4 ps. The output
  stage alone is too weak a lever for the 28 ps at ss, so it was not kept; the cause lies in the
  line's stages, and is left to the line's first stage when the line is drawn.
- **Strobe duty error from the gate's single-ended path.** Traced stage by stage in the strobe
  timing deck at code 32 (schematic, trims from the blocks bench's own line table, run by hand on
  the cells of ``7e0137c``), the duty error at ss builds up as follows: −3 ps at the pad, −4 ps
  differential at rx_dqs, −29 ps differential at the gate's output, +3 ps more through the line
  and −12 ps through c2c, for −38 ps at ``clk_e`` and ``clk_o``. The gate takes only ``in_b``, so its
  output carries that node's single-ended duty (a high time 23 ps short at ss, against 4 ps
  differentially) and the rise and fall difference of each CMOS stage after it. The line adds only
  +3, +5 and +7 ps at ss, tt and ff, whether ``out`` lags ``out_b`` by 60 ps or not, so at code 32
  the old output skew is not what sets the duty error. The old last inverter, at P 2u and N 3u,
  had been offsetting about 20 ps of the chain at ss.

  The output stage is now a phase splitter from ``m``. ``out`` leaves through two inverters and
  ``out_b`` through an always-on transmission gate and one inverter, all at P 2u and N 1u, so the
  two cross within 13 ps of each other at ss (38 to 79 ps apart before). The PMOS of the NAND that
  drives ``m`` went from 1 to 1.4 µm. phase_cmp's two replica copies and the c2c testbench's copy of
  the multiplexer were changed alike. Attempts, all at ss unless stated:

  1. Splitter alone: −44.8 ps, because the offset of the old last inverter was gone.
  2. Splitter at P 4u and N 2u: −51.5 ps. A weak cross-coupled pair (0.42/0.42) on ``out`` and
     ``out_b``: −47.3 ps.
  3. The NAND's PMOS at 2 µm: +51.9 ps. ``m``'s high time moves about 60 ps between 1 and 2 µm at
     ss, because its rise is the slowest edge of the chain there.
  4. The NAND at P 2u and N 2u: −33.2 ps; at P 1.5u and N 1.5u: −37.9 ps; at P 2.5u and N 2u:
     −11.0 ps; at P 3u and N 2u: +6.5 ps at ss, +8.3 at tt and +14.7 at ff, where ``n1``, which now
     carries the larger gates, adds its own error.
  5. The NAND at P 1.4u and N 1u, which is kept: +7.5, −6.2 and −5.8 ps at ss, tt and ff (−37.9,
     −25.7 and −14.9 ps before).

  At the crossings the same deck gives −29.9 ps at ss_cold, +48.7 ps at ff_hot_low and +26.0 ps at
  ss_rc_low (−52.1, +30.7 and −19.7 ps before). These follow rx_dqs's single-ended duty, whose high
  time is 18, 59 and 38 ps short on ``in_b`` there against about 4 ps differentially. A gate that
  takes both rx_dqs outputs would remove that term. An example is a latch set by ``in_b`` and reset
  by ``in`` through equal NOR gates, so both edges come from falling inputs. It needs a second
  multiplexer for ``out_b`` and new replica copies in phase_cmp, and was not attempted.

  With the splitter the blocks bench at ss (run by hand through ``signoff sim``, schematic) reads a
  model duty error of +6.6 ps. The recal bench, run the same way, reads a centre error of 29.2 ps at
  ss, with the even slicer 29.2 ps and the odd one 19.0 ps early (42.5 ps before), and 5.8 ps at ff
  (9.7 ps before). Both anchors' path offsets at ss moved by about +29 ps, to +9.1 and −10.2 ps
  (−19.6 and −39.7 ps before). The logic's trims then hold the line faster (trims 112 and 136,
  ``t0`` 625 ps and ``t63`` 1238 ps, against 104 and 110 and a line bench reading of 664 and
  1276 ps in the CI run of ``065f955``). Its slowest step, from code 62 to 63, grew from 23.9 to
  25.35 ps, over the 25 ps of ``vcdl_step``. The old margin came from the replica's mismatch, not
  from the line. At tt the blocks bench reads a model duty error of −4.6 ps and a largest step of
  22.7 ps (22.2 ps before), with path offsets of +23.1 and +15.8 ps.

  The vcdl testbench at ss, run by hand with its multiplexer copy changed to the splitter, gives a
  rise and fall difference of 26.7, 12.3, 8.1 and 6.1 ps at 60, 90, 130 and 190 µA (36.6, 20.8,
  15.6 and 13.8 ps with the old copy). The rest at low current lies in the line's first stage.

  In the cell testbenches at ss_cold the gate opens codes 4, 7 and 8 at 6.42, 9.53 and 10.42 half
  cycles as before, its delay from ``in`` to ``out`` is 355 ps (385 ps before), its power 488 µW
  (470 µW) and its deck's CPU time 89 s (89 s). phase_cmp's offset is at most 1.9 ps at clk_e duty
  of 30 to 70 %. c2c switches both clocks from 40 to 190 µA at all six crossings, with a duty error
  of at most 5.9 ps where the line is in use.

  Merged with the line's faster settling (``6d06386``), the blocks bench at ss reads a largest step
  of 23.6 ps, within ``vcdl_step``, and the recal bench at ss a centre error of 21.4 ps. The lane at
  tt reads 12.08 pJ/b against the stretch limit of 12 (11.93 on the faster line before the
  splitter). Its trims are 109 and 91 against 89 and 72 in the CI run of ``065f955``, because the
  path offsets moved about +30 ps and the line runs at more current for the same anchors. The
  energy is taken to follow the line's current, which was not isolated from the splitter's own
  power. Open (energy_stretch).
- **Common offset d.** The deskew's mid-code delay moves 482 ps from ff to ss, while the strobe path
  is anchored, so d spreads about 360 ps over the corners whatever is done to its mean. The new c2c
  adds 96 to 159 ps to the strobe path and the flat path offset removes the old 122 ps spread of t0,
  which nearly cancel in the spread. Estimates from the cell figures before the widening were
  +0.12, -0.31 and +0.34 UI at tt, ss and ff. Two more dq_match cells (52 ps each, tracking the
  range trim) were tried first and dropped, because the widened deskew's own delay then put d at
  ss near -0.87 UI. Deskew units of 1.25 x 1.25 µm with 1.5x switches give 380 ps of range at ff and
  a largest step of 16.9 ps at ss, with a mid-code delay of 602, 843 and 1216 ps at ff, tt and ss.
  The estimated d is then -0.14, -0.68 and +0.16 UI at tt, ss and ff, which the deskew's half-range
  still covers with 0.09 UI of per-bit skew (17 ps to spare at ss, 35 ps at ff). The real fix is a
  deskew biased from the code-0 current like dq_match, so that its delay follows the range trim;
  it needs an ``i0`` port on deskew and was not attempted.
- **Lane at ss with the byte load.** The lane at ss (commit ``927ff1e``, before the gate's output
  skew) read 0 errors in 128 bits, an eye of 0.809 UI (0.700 before), 20 of 20 words, a path offset
  of -9.7 ps (-85 before), t0 and t63 of 627 and 1262 ps, a largest line step of 24.6 ps (limit 25,
  20.8 before), a deskew range of 992 ps with a 16.9 ps step, d of -0.60 UI and 9.81 pJ/b (6.18
  before). The line's largest step at ss has almost no margin left with the byte load.
- **Gate latency at 1.866 Gb/s and ss.** The same signoff run also ran the lane at 1.866 Gb/s and
  ss, outside the rows. The retimed gate opened 2.2 ns after its launch edge, past the lane bench's
  window of two clock periods, and the bench stopped with "no strobe at the gate, or the gate never
  opened". The bench's window and its first-pass latency guess (0.7 ns) predate the retiming
  flip-flop; at 1.6 Gb/s the gate latency at ss is 1.72 ns.
- **Lane at tt with the byte load.** The lane at tt and 1.6 Gb/s (commit ``9b62da3``) read 0 errors
  in 128 bits, an eye of 0.779 UI (0.813 before), 20 of 20 words, a sampling error of 3.7 ps, a path
  offset of 30.3 ps (20 before), a largest line step of 19.9 ps (22.3 before), d of -0.15 UI and
  10.68 pJ/b (6.92 before, limit 12). The energy now counts the clock inputs of seven more bits, the
  larger c2c and the replica's byte load, so about 3.8 pJ/b of it belongs to the byte rather than to
  one bit. The 1.866 Gb/s point was not run.

Block measurements
------------------

- **Range trim decisions cost 40 to 75 CPU s each.** Each decision was its own deck, and ngspice's
  subcircuit and parameter expansion of the strobe path (dqs_path with the gate's 31 latches,
  phase_cmp, idac and the line, plus dq_match, two slicers and div4 as loads) took about 31 CPU s
  of a 48 CPU s decision at tt. The operating point took about 3 s and the 7 ns transient about
  14 s. A first single-session version still paid the expansion every decision, because ngspice's
  ``reset`` parses the deck again. The 16 decisions and the anchor run now share one ngspice
  session that only alters the code sources between transients, with no reset, and the loads stay
  in the deck. The same change was made to the line and deskew sweeps and the line table.
- **Second DC solution with the bias start-up on.** A DC operating point of bias, idac and the
  line's bias input lands at some trim codes on a solution in which the bias cell's start-up
  (``kick``) stays on, ``vbp`` sits at 0.28 V and about 2 mA flows into the line's bias input
  instead of 33 to 64 µA. This looks like the state recorded for the lane at ff (the start-up left
  on after the operating point). Attempts: (1) a fresh operating point at each code: 4 of 256 codes
  wrong at tt; (2) a DC sweep of the trims from one control voltage: 10 wrong, and 17 of 52 wrong at
  35 °C with 1 % droop, because the bench had loaded the unused bias outputs with 10 kΩ to ground;
  (3) a transient stepping the trims every 4 ns: no wrong state, but the currents had not settled
  (5 % scatter); (4) a node set on the bias core did not move the solution. The DC sweep is kept
  with the unused bias outputs open, as in the lane, which leaves 2 wrong points of 52 at 35 °C,
  and the fit leaves out every point above 1 mA. At ff (−20 °C, 1.89 V) 42 of 52 points landed on
  the second solution and the blocks bench failed there (its transistor range trim had found
  trim_base 81 and trim_fs 115 before). Fix (attempt 5): both DAC tables now come from one
  transient that ramps the supply up from 0 V, as at power-up, and then steps each trim every 8 ns;
  it gives every point on the right solution at tt and ff, within 5 % of the DC sweep's good
  points at tt, for 31 CPU s. Whether the bias cell can hold the second state on silicon was not
  examined.
- **Pulse response tail.** The victim's one-UI pulse still holds 3 mV 8 ns after the pulse, from the
  channel's skin-effect tail, and the sum of an 8 ns record reaches only 0.358 V of the 0.394 V DC
  high at tt. The records are 40 ns long, whose sum is 0.3925 V. A first version ran the
  neighbour's pulse in the same transient after the victim's and picked up the victim's tail as a
  false DC crosstalk of −12 mV; the two pulses now run in separate decks.
- **Strobe duty wanders at the start of a burst.** In the strobe timing deck the DQS crossings at
  our pad alternate 665 and 589 ps after the static preamble and approach 625 ps only slowly, with
  the channel's low-frequency tail, so clk_o came 144 ps early on the first cycle and 39 ps early
  on the eighth, and a 16-bit burst gave a duty error of −57 ps at tt. The deck now carries 48 bits
  and takes its delays from bit 8 on. The model holds one duty figure for the whole burst, so the
  wander at the start of every burst is not in the model.
- **Model's strobe 70 ps late against the transistor lane.** The first tt parameters had the
  strobe delays counted from the DQS pad crossing, while the model places that crossing at the DQ
  victim's step response crossing mid-swing (472 ps after launch at tt). Our DQS pair crosses at
  402 ps, so the model sampled about 68 ps later than the transistors. A diagnostic lane run with
  the model's own centring codes (line 36, deskew 33) gave −67 and −77 ps of sample error on
  transistors against +9 and −12 ps in the model, and training on the model ended in
  ``centre_fail`` because the eye's left edge fell before code 0. The strobe delays are now
  counted from the launch at the DRAM less the model's DQ edge delay; with them the logic trains
  at tt (line code 41, deskew 33, gate 6).
- **d outside ±0.1 UI at tt by the launch-referred count.** Counted from the launch at the DRAM
  pins, the strobe path at code 0 (355 ps to the line input beyond the DQ edge delay, 607 ps of
  line, 355 ps of c2c) less the DQ path at deskew mid-code (1399 ps mean of rise and fall) gives
  d = −82 ps, −0.13 UI. The first lane gave −0.04 UI at tt from a different count (the sampling
  phase against the phase of the eye's edges at the slicer input, through the same channel); the
  two counts were not reconciled. The logic still trains at tt with the left eye edges at codes 6
  to 12. Open; ss and ff were not run with this count.
- **Line table edge count at ss.** At ss and 25 °C the slowest line point (27 µA) delays by about
  1.7 ns, and its output ran one edge ahead of the input's count, so a fixed edge count read 3.0 ns.
  The table now takes three candidate edges around the input's and follows the 1/I trend from the
  fast end; its first version also ran out of simulated time for the later candidate, which ended
  the recal bench at ss. The transient is eight periods long.
- **Receiver threshold sweep at ss.** At ss and 105 °C a DC sweep of ±80 mV about VREF read the
  threshold at trim 0 as 0.122 V (the sweep's first point) and found no crossing at trim 16. A
  ±150 mV sweep in 0.5 mV steps crosses once at every trim (0.274 to 0.129 V, 3.6 to 4.6 mV a
  code). With the supply drooped by 1 % (1.693 V) at ss and 105 °C the same sweep jumped between
  DC states at trims 0, 8 and 16 (up to 31 crossings, the first at 0.121 V for trim 0), so the
  recal bench failed there. The bench now takes crossings within 2 mV of each other as one
  switching point and fails otherwise, and the recal bench carries the receiver trim figures of
  25 °C to the corner's temperature. Whether the receiver has two DC states there, or only the
  solver, was not examined.
- **Recalibration at ss within 0.6 ps of its limit.** The recal bench at ss (trained at 25 °C,
  ramped to 105 °C with 1 % droop over 320 windows, largest move one code) put the final codes
  (line 60 and trims 183 and 244 after training at 25 °C, line 54 and trims 66 and 124 at the end
  of the ramp) on the transistor lane at 105 °C: the
  even slicer sat 39.4 ps early and the odd one 8.0 ps late (limit 40 ps), with an eye of
  0.544 UI over a 96-bit burst. The model's duty error at 105 °C is −13.5 ps against the 47 ps
  spread between the two slicers on transistors. The transistor lane takes bit 0's receiver trim
  (17), which the logic set against a random offset that the model drew for bit 0, because
  training.recalibrate took no offsets, while the transistor receiver has no such offset.
  recalibrate now takes the receiver offsets, and the recal bench runs the model with zero offsets
  as the lane does. This run predates the byte load and the other cell changes above.

- **CI longer than 30 minutes.** The clean-clone CI of ``793c686`` took 55 minutes, 45 of them in
  the rows, for about 19 500 CPU s of benches on 8 cores. The blocks bench at ff alone took 3544 CPU
  s, and its range trim and line sweep run one after the other for about 2100 CPU s (17 decisions of
  about 90 s, each paying an operating point that ngspice finds only by its transient method, and
  64 transients of 9 s). The strobe timing deck, which runs five times a corner (twice in blocks,
  once in lane, twice in recal), took 272 CPU s at tt and 595 at ff, 73 % of it in device
  evaluation (20 542 Newton iterations over 3657 time points). Three ways to shorten the chain
  were tried and dropped, because each changed the figures:

  1. The whole SAR as one transient that stops at the end of each decision window, sets the next
     trial and resumes, with one operating point. The line's delay settles over tens of ns after a
     trim step (at tt, clk_e against the reference moved from 263 to 133 ps in the 20 ns after the
     switch to code 0), so 5 ns windows found trims 63 and 143 against 109 and 145.
  2. The line sweep as one transient stepping the code every four or five periods. The last two
     edges at a code still differed by 1.4 to 2.1 ps, against the 1 ps we set for a settled code.
  3. The operating point by the transient method directly (``optran 0 0 0 100n 10u 0``), skipping
     the failing gmin and source stepping: 71 against 90 CPU s for the first decision at ff, but
     the first decision at tt flipped from early to late. The phase comparator's reading after five
     periods therefore depends on the state that the operating point leaves, which is open.

  Tolerances did not help either: abstol 1e-10 and vntol 1e-5 took 2788 iterations against 2837,
  and reltol 2e-3 2580. Each ngspice run holds about 0.94 GB, so the benches now run two decks at a
  time instead of three, which keeps CI's eight benches within the machine's 23 GB, and the line
  sweep runs as two decks side by side (the same delays to the picosecond at tt). The CI run of
  ``bae6a10`` took 51 minutes, with the blocks bench at ff at 3156 CPU s (open). The levers left are fewer transistors in the strobe path (the gate's 31-tap
  latch line is 545 of its about 1100 devices and clocks at 800 MHz in every mode) and a range
  trim decision that does not need its own operating point.

  Tried after the CI run of ``bae6a10``, on its decks, each run alone by hand:

  4. Node sets from one operating point at the first trial's codes, included in the range trim
     deck so that each trial's operating point starts from them: two trials at ff took 90 against
     152 CPU s. Over the whole search, the ff decisions from the third on all read late up to
     trim_base 127 (71 in CI), and at tt one trim_fs decision flipped. The node sets steer trials
     at other trims into another DC solution of the bias and DAC (the second solution noted under
     Block measurements). Dropped.
  5. KLU in the decks without the channel. The range trim's operating point at ff then failed
     altogether in one trial (with and without ``gminsteps=50``), and the deskew, line table,
     comparator and line sweep decks were not faster. Dropped.
  6. A shorter strobe burst (24 or 32 bits against 48, for 16 or 6 % less CPU): the duty error
     read -31.9 and -27.5 ps against -24.1 ps at tt, because the strobe's duty still drifts along
     the burst. Dropped.
  7. How much of the strobe deck the gate's latch line costs: with its 310 latch devices taken
     out (a measurement only, not a circuit), the tt strobe deck took 12 to 27 % less CPU, so a
     leaner gate alone would not bring CI near 30 minutes.

  Kept: the kit's ESD diodes on the pads (the note on the cause of the first-step stops), which let the tt lane run on
  trapezoidal integration instead of its Gear rerun (1164 against 1845 CPU s), and the recal
  bench's two sets of block figures side by side, four decks at a time, which shortens the longest
  bench but not the CPU. The 1.866 Gb/s stretch lane now runs through, which adds about 800 CPU s.
  The clean-clone CI of ``1b7f804`` with these changes took 78 minutes (4668 s): 3663 s of rows
  for about 19 250 CPU s of benches, and 946 s of faults. signoff starts the stretch lane after
  every corner run, so it ends the rows alone, and the third fault (idac) splits the faults' cores
  three ways, so that the rx_dq trim fault's 90 offset samples take 16 minutes at two at a time.
  CI's time stays open.

  Tried after the CI run of ``ac19e30`` (73 minutes, about 27 700 CPU s of rows), on its decks:

  8. Counting what the decks cost. The anchor runs took 37 % of the rows' CPU, the lane decks 15 %,
     the strobe deck 12.5 % and the data path deck 9 %, in 27 runs where 9 served a model that
     measured it again at the logic's final trims. Seven of nine in-place block sets needed a
     second anchor pass, because the first range trim gave both anchors the strobe deck's rising
     path offset while the falling one lies 20 ps off at ss and ff, and the first pass then read
     every trial late (or every trial early) at the falling anchor.
  9. Gmin stepping left out (``gminsteps=0``) in the anchor decks: at ff, where gmin stepping fails
     on every trial, a trial took 18.4 against 27.5 s alone with the same waveforms; at tt, where
     it succeeds, 19.3 against 13.5 s, and clk_e differed by up to 72 mV in the first periods.
     ``rshunt`` of 1e12 or 1e10 Ω, ``itl1`` of 300 to 1000 and node sets on the bias did not
     shorten a trial's operating point either. Dropped: it would be a solver setting that depends
     on the corner.
  10. Why every strobe path deck costs about 33 s before its first analysis: ngspice's subcircuit
      and parameter expansion grows as the square of the kit device count, because every kit
      transistor carries its own copies of the model's bins (200 nfets 1.3 s, 800 nfets 14.5 s,
      ``rusage`` in a deck of our header). A strobe path deck holds about 1200 kit devices, 545 of
      them in dqs_gate.
  11. How the load costs CPU: eight copies of one anchor trial run at once took 1.33 times the CPU
      of one alone, and sixteen copies 1.44 times, while CI ran about twenty ngspice runs on the 8
      cores through most of the rows.

  Kept: the range trims before the whole training run alone (they read no data-path delay, and a
  run on the CI's ff set gave the same trims and receiver trims as the whole training), so the
  data path deck runs once a set, at the final trims, and the lane and recal sets leave out
  phase_cmp's own deck, whose offsets the anchor runs replace; a probe of one transient an anchor
  at the first trims gives both path offsets before the anchor runs read t−1 to t+2 (t−2 to t+3 in
  the blocks bench, so that its last anchor run serves the trim check); and one pool of ten
  ngspice slots, lock files in the build folder, that the long benches of a run draw from, so that CI
  runs about one deck a core and a bench that runs alone at the end can use up to three.
  The clean-clone CI of ``b7a93b0`` with these changes took 53 minutes (3205 s): 2885 s of rows for
  about 18 900 CPU s of benches, and 268 s of faults. Every anchor bracketed its flip in its last
  anchor run, six of the eleven in-place sets needed one pass (the four at ss and the 1.866 Gb/s
  lane two), and the blocks bench read its trim check from its last pass at every corner. At ss,
  where the trims stayed, the lane's figures came out as before; at tt and ff, where trim_fs moved
  one step (90 to 89, 65 to 64), its slicers moved by about 1 ps. The
  1.866 Gb/s lane, queued by signoff behind the 90 offset samples, started after 1985 s and ran
  its last 487 s alone. CI's time stays open against 50 minutes; the cut left is idac's settling
  (V9), which lets an anchor run and the line sweep step their trims and codes in one transient.

  Tried after the clean-clone CI run of ``bf39ced`` (63 minutes), on the decks of that run, each
  run outside CI, one to four at a time:

  12. What one anchor trial costs. At tt, 4.8 s of netlist set-up, 3.9 s of operating point (471
      iterations, dynamic gmin stepping) and about 18 s of transient for its 7.25 ns (2.6 CPU s a
      ns, about 4 iterations a time point). At ff the operating point took 37 s (4666 iterations),
      because dynamic gmin stepping, true gmin stepping and mostly source stepping fail before the
      transient method finds it.
  13. One transient stepping the trim through six trials, 20 ns a trial, to see whether a settled
      DAC would pay: 390 CPU s against 167 s for the same six trials from their own operating
      points, because the transient, not the operating point, is what a trial costs at tt. So
      idac's settling (V9) would not shorten the anchor runs; the line sweep was not tried.
  14. A trial alone in its own deck against the same trial after others in one deck: the same
      waveforms at tt; at ff the errors at trim_base 70 read 3.5, 2.2 and 0.8 ps alone against 4.2,
      5.1 and 1.5 ps after another trial, because a later trial's operating point can come from
      source stepping that starts at the earlier trial's state. In that run's blocks deck at ff the
      falling anchor read late, late, late, early, late, early over six rising trims, a flip that
      depends on the order of the trials.
  15. Gmin stepping left out (``gminsteps=0``) where it fails: in a deck of one trial at ff the
      operating point came out the same (all 4088 node voltages, and the same waveforms at four
      trials of both anchors, two found by source stepping and two by the transient method) in
      about half the CPU; in the six-trial decks of that blocks run at ff, the first trial came out
      the same and the later ones did not (up to 0.31 V apart, and the falling anchor's decisions
      monotonic), so it serves only where each trial has its own deck. At tt and ss gmin stepping
      succeeds and stays (``gminsteps=2`` at tt gave an operating point with nodes of the line at
      3.5 MV).
  16. Every anchor trial in its own deck, side by side within the bench's slots, so that no
      trial's operating point depends on the trial before it; the lane and recal benches reading t
      and t+1 first and going outwards one step at a time only until the flip is bracketed; and
      gmin stepping left out of the later anchor decks where it failed in every deck of an anchor
      run. Run outside CI on these changes, two benches at a time against CI's eight, the blocks
      bench at tt gave every figure of the CI run of ``bf39ced`` in 1749 against 1572 CPU s (each
      deck pays its own netlist set-up). At ff the
      falling anchor's flip, read alone, lay two trims above the in-deck one, so the blocks and
      lane benches at ff needed two anchor passes against one, with trim_fs 66 against 64: blocks
      took 3990 against 2900 CPU s, lane 2621 against 2202 and recal 2639 against 2615, every
      row that CI judges at ff met (the lane's slicers at +1.5 / −5.2 ps from the eye centre,
      recal's centre error 17.4 against 28.6 ps, the tracking centre error 8.9 against 0.2 ps).
      Dropped, because the
      CPU rose; the decisions at ff still depend on the order of the trials, which stays open
      with the anchor runs' short transients (five periods from the operating point).

  Kept: the long benches' ngspice runs yield the processor to the short benches (nice 10), whose
  samples signoff starts one at a time as the long benches end and which hold back the
  1.866 Gb/s lane queued behind them; and the line bench's second anchor pass, whose decks hold
  one trial each, leaves gmin stepping out where it failed in both decks of the first (the same
  figures at ff, 43 against 69 CPU s a deck). The clean-clone CI of ``a53860d`` with these changes
  took 52 minutes (3122 s: 2803 s of rows, 261 s of faults), with every row's figure as in the
  run of ``1110615``: the 90 offset samples ran from 1402 to 1993 s against about 1280 to 2250 s,
  at 11 to 18 CPU s a sample against 15 to 19, so the 1.866 Gb/s lane started after 1992 s and
  ran its last 375 s alone.

  17. Then, where gmin stepping found the probe's operating points (tt, ss, and ff at 25 °C), each
      anchor trial in its own deck side by side, which gives the same figures there because such
      a trial does not depend on the trials before it. The clean-clone CI of ``e4b840d`` gave every
      figure of the run of ``a53860d`` and took 53.5 minutes (3210 s: 2885 s of rows, 265 s of
      faults); the blocks bench at tt took 1478 against 1442 CPU s and ended 366 s later, so the
      offsets and the 1.866 Gb/s lane behind them started later (2108 against 1992 s). Reverted.
- **An offset sample timed out behind the pool.** With each bench's ``minutes`` set to 1.5 times
  its longest wall time in the CI run of ``b7a93b0`` (1.75 minutes for the offset bench), the
  clean-clone CI of ``ad15cf6`` ended SIGNOFF FAIL: the first offset sample at tt, which also runs
  the RTL in ``d_cosim``, waited for a slot of the ngspice pool behind the long benches' decks and
  was stopped at 1.75 minutes, so ``offset_resolve`` had no value there. The same run was also
  slower throughout (blocks at ff 3036 against 2528 CPU s, line at ff 416 against 308) on the same
  code. Fix: only the long benches (blocks, lane, recal, line) draw from the pool, and each
  bench's ``minutes`` is 1.5 times its longest wall time over both runs, rounded up to half a
  minute, at least half a minute. The clean-clone CI of ``1110615`` with the fix ended SIGNOFF
  OPEN in 57 minutes (2947 s of rows, 431 s of faults), with every row's figure as in the run of
  ``b7a93b0``; the faults took longer because signoff started the idac fault's line bench at ff
  after the others.
- **Slicer aperture at 1.866 Gb/s.** The aperture deck placed its test edge at 2.8 ns, the clock's
  third rising edge at 1.6 Gb/s only, so at 1.866 Gb/s both searches ended at zero and the stretch
  lane stopped there. The test edge now follows the bit time (0.3 ns plus 4 UI). At 1.6 Gb/s the
  figures are unchanged (setup −8.3 ps, hold 37.5 ps at tt), and at 1.866 Gb/s the deck gives
  −8.3 and 37.6 ps.

Corner crossings
----------------

The block testbenches ran once at six crossings of the corner ranges, first on the cells of
commit ``1808752`` and again on those of ``bae6a10`` (the corner crossings note holds the figures).
On ``1808752`` the line spanned 512 ps at ss_cold and the range trim ran away at sf (trim_fs 229,
span 766 ps, no range failure). What fails on ``bae6a10``:

- **Range trim fails at ss_cold** (ss, 1.71 V, −20 °C), sweep of ``bae6a10``. The trim_base search
  reads early at every trial and ends at 0, the end of the trim. At trim_fs 127 the line runs
  t0 = 590 ps and t63 = 1473 ps, a span of 883 ps and a largest step of 32.7 ps. The path offset
  at code 63 could not be computed and the search stopped with a Python error. On ``1808752`` the
  span was 512 ps. Cause not examined.
- **clk_o lost at 40 µA at ss_cold**, still. Both the c2c and the vcdl testbenches find no
  ``clk_o`` edge there (line swing 0.35 V), and ``clk_e`` falls 938 ps after the line's falling
  crossing against 559 ps for the rise.
- **Range trim at sf** no longer runs away (trim_fs 71, span 619 ps), but both anchors sit about
  80 ps early (t0 548 ps, t63 1167 ps, path offset +83 / +78 ps). Cause not examined.
- **c2c duty error above 10 ps** at ss_cold (13.6 ps at 60 µA), ss_rc_low (11.0 ps) and sf
  (16.3 ps), and strobe spacing at 40 µA of 46.9 ps at ss_rc_low and 38.8 ps at sf.
- **Gate at ss_cold.** Codes 4 and 8 open about two half cycles late (code 8 at 12.4 half cycles,
  its first output edge 1635 ps after the first strobe edge), code 7 does not. Cause not examined.
- **Bias at 105 °C with low resistors**, unchanged (28.7 and 30.0 µA). rx_dq trips at +42 mV with
  a gain of 31 at ff_hot_low and at +20 mV at ss_rc_low, and the rx_dqs duty error is 24.5 and
  28.5 ps. Open.

- **What the later sweeps mended.** On the cells of ``a3600cb`` (symmetric loads, phase_cmp on
  edges, steering idac) ``clk_o`` ran at every crossing and c2c's duty error stayed within budget
  where the line's delay lies in 560 to 1400 ps. The range trim still failed at ss_cold (a false
  operating point, below), at ff_hot_low (the trim_base floor, below) and at sf (an anchor 7.6 ps
  from its target). On ``2c77a71`` the range trim passed at all six crossings (corner crossings
  note). The cell testbenches have not run on the merged cells since.

Delay line with symmetric loads
-------------------------------

Figures come from the cell testbenches and from characterisation runs of the line with c2c and
the byte's strobe load, on the schematic.

- **Swing lost at the slow end at ss and −20 °C.** The old stage (a 1/0.15 diode beside a 6/0.15
  biased device, swing held at vdd/3) gave 0.36 V of swing at 40 µA against 0.57 V in the replica,
  and c2c lost ``clk_o``. The PMOS threshold of a 1 µm load reaches about 1 V at ss and −20 °C
  (1.1 µA a micron at a source-gate voltage of 0.85 V), so the diode never conducted at a 0.57 V
  swing, and the wide biased device ran saturated with about 0.06 V of overdrive (vbp at 0.65 V).
  The falling output then approached its low level through output conductance alone. Fix: a
  diode and a biased device of 4/0.15 each, and a swing set by one more load diode on a resistor
  (``Mref``, ``Rref``), so that the low level sits one diode drop below vdd at every corner (0.90 V
  of swing at ss and −20 °C, 0.57 V at ff, 1.71 V and 105 °C) and the diode carries a similar
  share of the slow-end current everywhere.
- **Equal loads with a swing fixed at a fraction of vdd.** Equal 1/0.15 loads with the low level
  at vdd/2 lost regulation above 100 µA at ss and −20 °C (vbp near 0 V) and still gave 0.5 V of
  swing at 40 µA, because the diode stays off below about 1 V there. Not kept.
- **Replica without an amplifier.** Tying vbp to the replica's own low level, the classic
  symmetric-load bias, needs no amplifier, but the swing then grows with the current. Delay went
  as I^−0.61 from 45 to 150 µA at ss and −20 °C and as I^−0.67 from 30 to 100 µA at ff, 1.71 V
  and 105 °C, which makes the last line step close to 25 ps. Not kept.
- **Amplifier pair in triode.** With the old 2/0.5 mirror and a tail at I/2 the amplifier's pair
  fell into triode at 35 µA of tail current at ff, 1.71 V and 105 °C. The loop then settled with
  the replica 0.3 V above its target. The mirror is now 12/0.5 and the pair 2/1.
- **Amplifier input below its range.** Once the low level follows the PMOS threshold it falls to
  about 0.8 V at ss and −20 °C, below what an NMOS pair and its tail need. The amplifier compares
  the midpoints of vdd and the two low levels, taken from equal xhigh_po dividers, which sit near
  1.25 V there.
- **Slow replica loop.** With 300 fF on vbp, the amplifier's tail at I/4 and dividers of two
  440 kΩ halves (tt), one code at the slow end (60 to 61.2 µA at tt) took about 20 ns to settle
  within 1 ps, and a step from code 0 to 63 overshot and still drifted 20 ns later. The divider's
  resistors and the amplifier's gate formed a pole of a few nanoseconds inside the loop. The
  dividers are now 147 kΩ halves with equal MIM capacitors across the replica's two halves (a flat
  divider), the reference midpoint has its own MIM capacitor, the vbp capacitor is gone (the 26
  load gates hold vbp), and the amplifier's tail runs at I/2. One code now settles within 1 ps in
  3.1 ns at tt, and a step from code 0 to 63 at ss and −20 °C within 1 ps in about 4.4 ns. The
  step back rings and takes about 12 ns to come within 2 ps. The replica's divider takes about
  3 µA of its load current, so the stages run a slightly larger swing than the replica.
- **Line dead below 40 µA at ff.** With the swing reference resistor at 8 µm (about 17 µA), the
  line bench at ff with the old idac failed its line table, whose lowest point (36 µA) gave a
  log-log slope of −0.17. Near the reference current the biased load turns off, the rising
  outputs no longer settle in half a period, and the delay jumps (2.8 ns at 35 µA, 1.6 ns at
  40 µA). At 12 µm the line keeps a delay that falls as 1/I down to 35 µA at every corner (1.73 ns
  at ff), at the cost of 5 to 10 % less swing. The line bench at ff with the old idac then ends
  at trims 139 and 90 without ``range_fail`` (``signoff sim``, cells of ``72287d6``).
- **Line duty error with the gate's output stage.** With exactly complementary inputs the line's
  rising and falling delays agree within 2 ps at 60 and 130 µA (tt). Driven by the copy of the
  gate's output stage, whose ``out`` lags ``out_b`` by one inverter, they differ by 28 to 48 ps
  where the line's own delay lies within 560 to 1400 ps (vcdl testbench at tt, ss, ff and the six
  crossings, cells of ``72287d6``). A pure 30 ps skew between ideal inputs gives 31 ps at 60 µA,
  22 ps of it in the first stage. A first stage split into two pairs, each input against vdd/2,
  gave 28 ps at 60 µA, a first pair of 4 or 8 µm gave 37 and 38 ps, and a third steering pair on
  vdd/2 gave 43 to 48 ps. Not mended in the line: the skew comes from the gate's output stage,
  whose two outputs should leave through paths of equal depth.
- **c2c at the slow end.** With the new line, both phases of c2c switch at every current from 40
  to 190 µA at the three corners and the six crossings. Its duty error is at most 6.5 ps where the
  line's delay lies within 560 to 1400 ps, and 37.4 ps at 40 µA at ss and −20 °C, where the line's
  own delay is about 2 ns, outside the range that the trims use. c2c is unchanged.

Planted faults
--------------

- **rx_dq trim fault on the mismatch run.** The fault ``rx_dq_trim_msb_width.patch`` (M36 drawn at
  twice its width, so the trim's MSB weighs 32 unit steps) was aimed at ``offset_resolve``, and its
  rerun took all 90 mismatch samples, 16 of the 78 minutes of CI (the design review, V11). The
  clean-clone CI run of ``1b7f804`` (SIGNOFF OPEN, all three planted faults caught) is the run that
  recorded ``offset_resolve`` catching it. The fault now fails ``rx_trim_carry`` on the short
  ``rx_trim`` bench, which reads rx_dq's switching point at trim codes 0, 8, 15, 16, 24 and 31 with
  no mismatch in about 5 CPU s a corner. Run by hand through ``signoff sim``, the carry error is
  0.010, 0.007 and 0.008 LSB on the clean cells at tt, ss and ff, and 10.3, 9.8 and 10.3 LSB with
  the patch applied.

Range trim at the logic's trims
-------------------------------

- **The comparator's own deck does not give its offset in place.** With the model's comparator
  offsets taken from the phase_cmp deck (+11.1 ps at both anchors at tt), the first blocks bench
  at the logic's trims (114, 94) read phase_cmp early at every trial from t−1 to t+2 of both trims,
  so the trim check missed both anchors. Strobe path runs in calibration mode at trim_base 106 to
  114 and trim_fs 86 to 94 put the flips at 108 to 110 and 88 to 90, where clk_e lies about 2 ps
  late and 1 ps early on the edge it is compared with. The deck drives phase_cmp's input with a
  fast inverter into 60 fF, while clk_e leaves c2c into the byte's load with a 65 ps rise (20 to
  80 %), and phase_cmp reads levels (the design review, V8). Attempt: the deck's input driven
  through a c2c with the byte's load from line-like edges, which gave −124 ps at both anchors, so
  it was not kept. Fix: the anchor runs read phase_cmp in place at five trims about each of the
  logic's trims and take the comparator's offset from the flip, with the path offset from the
  waveforms at the logic's trim. The deck's figure was printed beside it (``cmp_deck_rise_ps``) until phase_cmp decided on edges and its own deck served again. With
  it, the blocks bench at tt (``signoff sim``, run of this change) ended at trims 109 and 90 with
  both transistor flips on them and the span at the flip trims 627 ps.
- **A range trim seeded with no path offset needs two passes.** The line bench has no strobe deck,
  so its first range trim runs with no path offset and lands 10 steps low (99, 78 at tt). A first
  version that stepped one trim beyond the trims read when none flipped moved 4 steps a pass and
  ended at 107 against the flip near 109 after both passes. Where no trial flips, the offset is
  now taken from the trials' measured phase errors, so the second pass brackets the flip (109, 90
  at tt, both anchors bracketed).
- **A slow first edge failed the receiver path at ss and 25 °C.** The tracking ramp's start set at
  ss (25 °C) and its far end (105 °C, 1.693 V) gave a first rising delay 110 to 130 ps above the
  rest, out of the idle line, and the check that every delay agrees within a quarter UI stopped the
  bench. The first edges are already left out of the medians; they are now left out of that check
  too.
- **Sampling points early after the anchors were measured apart.** With the trims from the logic
  on the model and both anchors measured in place, the recal bench at ss (tDQSCK 3.5 ns, ``signoff
  sim``) put both slicers early, at −29.9 and −60.4 ps from the eye centre (recal_centre_error
  60.4 ps against 40), and the lane at tt put them at −9.2 and −33.8 ps, where the CI run of
  ``1b7f804`` had +14.2 and −7.9 ps. Two causes were found.

  - The harness loaded the line's delay table once, after the power-up range trim, and never again
    in the ramp, so the re-centre turned its edges into delays through the table of the 25 °C
    trims. Rerunning the model's recalibration alone on that run's parameter sets gave a centre
    −21.6 ps off with the measured anchors and +1.8 ps with one offset at both, whose line spans
    the same at both ends (at 25 °C on the ss process the rising and falling path offsets differ
    by 55 ps). The controller now loads the table again after every window that moved a trim,
    and the same rerun gives −6.2 ps.
  - The model's data path was measured with dq_match on the code-0 current of trims estimated from
    the line table and the comparator deck's offsets, about 14 ps of the comparator's offset away
    from the logic's trims, and dq_match's delay follows that current. The data path deck now runs
    again at the logic's final trims, and the logic trains once more on its delays.

  The slicer aperture of before V10 put back in the model left the recal bench at 63.8 ps, so the
  aperture was not a cause.
- **An anchor trial's operating point stalled at ff.** In a lane bench at ff, the falling anchor's
  deck of the second pass (trim_base 71, trim_fs 55, code 0, sel_fall) failed gmin and source
  stepping, and its transient operating point had run 28 CPU minutes when the run was stopped.
  Run alone, the same trial's operating point finishes in 72 s, so the stall depends on the trials
  before it in the same session. Not mended. The bench run again went through.

Bias current and receiver trim at the crossings
-----------------------------------------------

Figures come from the cell testbenches ``bias.sp`` and ``front_end.sp`` on the schematics, run by
hand at the locked corners and the six crossings, unless a note names another bench.

- **Bias current followed the resistor corner and temperature.** The constant-gm cell on one
  res_high_po degeneration resistor gave 15.6 µA at ss_cold and ff_rc_high and 28.7 and 30.0 µA
  at ff_hot_low and ss_rc_low (sweep of ``bae6a10``), against 14 to 26 µA. Moving one variable
  at a time from tt (20.58 µA) showed the causes. The resistor corner moved the current by
  +23.0 % (low) and −15.2 % (high), temperature by −10.7 % at −20 °C and +17.7 % at 105 °C, and
  process and supply by 2 % or less. A constant-gm current rises as the mobility falls with heat,
  and the poly's small positive temperature coefficient does not offset it.

  The degeneration is now an n-diffusion resistor (res_generic_nd, W 1 µm, L 20.2 µm), which
  spreads ±10 % over the kit's corners against ±14 % for the poly, in series with a triode NMOS
  (W 5 µm, L 1 µm, gate on vdd) that takes about a quarter of the degeneration voltage at tt. The
  NMOS's resistance rises with heat as its mobility falls, and this cancels the cell's own rise.
  At commit ``52cb130`` one variable at a time moves the current by +10.8 / −8.9 % (resistor
  corner), −0.7 / +0.4 % (temperature) and about 3 % (process, supply). The cell gives 20.56 µA at
  tt, 18.86 at ss, 22.55 at ff and 18.31 to 22.42 µA at the six crossings. Over every mix of the
  five process corners, 1.71 and 1.89 V, −20, 25 and 105 °C and both R/C corners (60 points) it
  stays within 17.35 to 24.18 µA, where the old cell spread from 15.08 to 30.90 µA. Note that the
  locked ss falls by 8.8 %, because the old cell's rise at 105 °C used to offset its high resistor
  there. ngspice ignores the n-diffusion model's ``tref`` and warns about it, so the resistor's
  temperature coefficient is referred to 27 °C instead of 30 °C.
- **Front-end testbench read rx_dq in a false operating point.** Two faults showed up once the
  cells changed, both in ``front_end.sp``:

  1. The DC sweeps of the static copy followed the transient and started from its last state. With
     the new bias at ss they settled on a solution that drew 208 mA, with the bias cell's ``vbp``
     at 59 mV, and read a trip of +46.6 mV and no trip at codes 0 and 31. A sweep of the same
     receiver from its own operating point reads −2.2 mV. The testbench now runs ``reset`` before
     the sweeps.
  2. With the wider trim units below, the operating point at the start of the deck put rx_dq's
     ``high`` node at 10.7 V at ss, with the junction models in their linear extension and 55 mA
     flowing back into ``vdd_dq``, so no DQ edge was found. A node set of 0.9 V on both receivers'
     ``high`` nodes mends it.

  The sweep of ``bae6a10`` found no trip at codes 0 and 31 at ss_rc_low, which may have had the
  first cause. The old cells were not run again to check.
- **Receiver trim short at ss_cold.** On the new bias (commit ``52cb130``) the trim spanned +42.7
  and −40.0 mV at ss_cold (+38 and −36 mV in the sweep of ``bae6a10``), against ±60 mV. The input
  pair's transconductance over its current is highest on slow devices at −20 °C, so each unit
  sink moves the balance least there. The unit sinks, the MSB sink and the centring unit are now
  W 1.5 µm instead of 1.1 µm (L 1 µm). At commit ``c97bf15`` codes 0 and 31 read +65.6 / −61.4 mV
  at ss_cold, +81.1 / −76.2 mV at tt, +89.5 / −87.7 mV at ss, +80.7 / −75.0 mV at ff and at most
  +110.7 / −113.8 mV (ff_hot_low). With ``signoff sim`` on the cells of ``2bb9e75``, the rx_trim
  bench reads steps of 5.08, 5.73 and 5.03 mV at tt, ss and ff with carry errors of 0.013, 0.018
  and 0.009 LSB. The offset bench reads no wrong decision in 30 samples at each of tt, ss and ff,
  with residual offsets of 0.95 to 5.81 mV (tt), 0.88 to 7.16 mV (ss) and 0.68 to 6.14 mV (ff).
  The MSB width fault now draws M36 at 3.0 µm and reads 9.87, 9.40 and 9.91 LSB at tt, ss and ff
  on a patched copy. The wider sinks take more current from the loads, so the differential delay
  at ss_cold rose from 247.4 to 251.1 ps (budget 250 ps).
- **Receiver gain at ff_hot_low.** With the bias mended, rx_dq at ff_hot_low trips at +22.0 mV,
  inside ±25 mV, but its peak gain is 31.8 against at least 40 and ``out`` reads 0.94 V at
  VREF + 25 mV (commit ``c97bf15``). A DC sweep of the static copy splits the gain at the trip. The
  pair and loads give 0.65 (0.86 at tt), the input to ``high_b`` 3.7 (6.3 at tt) and the output
  inverter 8.5 (12.5 at tt, 16.8 at ss_rc_low). The loss is therefore spread over the three stages
  on fast devices at 105 °C and 1.71 V, and the L 0.15 µm output inverter loses most. A longer
  output inverter or a larger feedback resistor would raise the gain, but both slow the receiver,
  whose delay at ss_cold is already at its budget. The feedback resistor at L 1.9 µm instead of
  1.5 µm gave a gain of 40.1 at ff_hot_low and added 15 to 17 ps of delay at every corner (261 ps
  at ss), so it was not kept. Trimmed to its balance (code 19), the receiver at ff_hot_low takes
  ±25 mV about its trip to 1.49 and 0.24 V. Not mended.
- **idac table at ss with the lower bias.** With the idac of ``680a6c1`` and the new bias, the
  blocks bench at ss (``signoff sim``) stopped on idac's straight-line fit of the far set's trim_fs
  table. Its first point, taken right after the switch from the trim_base table, reads 87.6 µA
  against a fit near 72 µA, which is 15.6 µA off against a tolerance of 14.7 µA (10 % of full
  scale). With the old bias the same deck reads 13.7 µA off against 15.9 µA. The first point is
  idac's slow gate line (the design review, V9), and the 8.8 % lower current at ss narrows the
  tolerance. The same decks with an idac whose nodes settle within about 3 ns read 2.2 and 5.2 µA
  off against about 17.9 µA, so the bias goes in together with that idac.

Phase comparator on edges
-------------------------

- **Arbiter read levels.** The NAND arbiter let the first input to be high win, so a ``clk_e``
  still high from a stretched pulse won against the replica edge and read early at every trial at
  ss_cold (the design review, V8). Its flip in its own deck (+11.1 ps at tt) also missed the flip
  in place (about −2 ps), because its input edge was faster than ``clk_e``'s. Fix: each input sets
  a flop through the same rising-edge pulse gate, a NAND mutex keeps which flop set first, the
  output latch follows the mutex while both are set, and the replica's falling edge clears both
  flops half a period away from the decision. The phase_cmp testbench (schematic, commit
  ``e5927eb``) then puts the flip within 2.2 ps of the replica edge at both anchors, with clk_e's
  duty at 30, 50 and 70 %, at tt, ss, ff and the six crossings, and the two anchors within 0.3 ps.
  At tt the deck of the blocks bench gives −0.15 / +0.15 ps and the flip in place on the strobe
  path in calibration mode lies within one trim step of it (+0.7 / +0.2 ps).
- **Output latch never updated.** The first version loaded the output latch with a pulse on
  ``done``'s rising edge (a NOR of ``done_b`` and three inverters). At tt the pulse peaked at
  1.23 V and ``late`` stayed low. The latch now follows the mutex while both flops are set, and
  ``done`` also takes ``clr_b``, so it falls before the clear reaches the mutex and the side that
  lost never reaches the latch.
- **Clear too weak.** A clear pulse from three unit inverters took ``clr_b`` only to 0.7 V at tt,
  and both flops stayed set after the first decision. Both pulse chains now have five inverters,
  the clear NOR is 4/1 µm and ``clr_b``'s inverter 2/1 µm.
- **Own deck drove the input too fast.** The blocks bench's comparator deck drove ``in`` from an
  ideal source through a 1/0.5 and a 4/2 µm inverter into 60 fF, while ``clk_e`` leaves c2c's
  56/34 µm stage into the byte's load. The deck now copies c2c's last three stages behind 50 Ω
  and loads ``in`` with this bit's slicer, deser buffer and route and the byte's seven other bits.
  A first copy without c2c's junction areas and contact resistances was 11 ps slower and moved the
  flip by 1.5 ps at tt, so the copy carries c2c's own values.
- **Time step moved the flip.** With a 20 ps maximum step the deck's flip at tt lay 1.5 ps from
  where a 5 ps and a 2 ps step put it, and those two agree. The deck and the testbench use 5 ps.

Range trim at the crossings
---------------------------

- **The crossings' range trim was not the logic's.** ``make crossings`` ran a SAR on transistors
  (``trim_search.py``), one deck a trial. It took 11 028 of the 16 500 CPU seconds of the sweep of
  ``bae6a10``, and a search that ended far from its target short of an end of its trim passed
  unnoticed. Fix: each crossing measures the DAC, the line and phase_cmp on transistors as the line
  bench does, and the logic's range trim runs on the model of that line, with the path offsets
  measured in place. The runner fails ``range_fail``, a span or largest step outside the vcdl rows,
  and an anchor error beyond two trim steps at the final trims. At sf this took 227 CPU s against
  1570 to 2190 s for the search (commit ``ebe665f``).
- **Trims still moving after the second anchor pass at sf.** The logic's trims went from (107, 50)
  on no path offset to (141, 86) and then (143, 100), 14 steps of trim_fs in the last pass, and the
  falling anchor's path offset rose from +122 to +156 ps between the passes. The anchor errors
  taken with the offsets that the logic ran on were 0.7 and 1.8 ps, so the far check could not see
  the move. Fix: both path offsets are measured once more at the final trims and the errors are
  taken with those. At sf the falling offset there is +178 ps, and the falling anchor ends 23.0 ps
  late, 11 trim steps, so the crossing fails (commit ``ebe665f``). The cause lies in the line, not
  in the runner: in place, the delay at code 0 (line plus path offset) fell from 744 to 652 and
  641 ps at the three trims, while the line table at the DAC's measured currents fell from 622 to
  496 and 464 ps. Not mended here.
- **clk_e does not run at the rising anchor at ss_cold.** The logic's first range trim on no path
  offset ends at trim_base 206 and trim_fs 138. In the calibration-mode transient at those trims,
  code 63, ``clk_e`` peaks at 0.69 V and never crosses mid-rail, so the anchor run stops and the
  crossing fails with its figures missing (commit ``ebe665f``). This is the line's low-current
  swing of the design review's V8. Not mended here.
- **Range trim fails at ff_hot_low and ss_rc_low on the bias cell's current.** Run alone on the
  cells of ``680a6c1`` (commit ``723fabf``), the logic ends at trim_base 0 with ``range_fail`` at
  both crossings. The DAC, fed by the bias cell as on the chip, gives 46.7 and 47.3 µA at
  trim_base 0 and code 63 (25.2 µA at ff_rc_high), so t63 at trim_base 0 is only 1237.7 and
  1203.6 ps. The bias current runs high at these two crossings (crossed_corners_bias). The SAR of
  the earlier sweeps fed idac from an ideal 20 µA source, which hid this. ff_rc_high (215, 126,
  span 644.3 ps) and fs (101, 90, span 633.5 ps) pass. Not mended here.
- **trim_base 0 too short for ff_hot_low after the line's new loads.** In the crossings' range trim
  on the cells of ``a3600cb`` (model of the line and DAC measured on the schematic), the logic ended
  at trim_base 0 with ``range_fail`` at ff_hot_low. The line with its new loads needs about 45 µA
  for the rising anchor there, less than the 47.0 µA that idac's 56-unit floor gave at trim_base 0
  and code 63, so t63 at trim_base 0 was 1201.6 ps against a target of 1248.2 ps. Code 0 at trim_fs
  0 gave 620.7 ps against 641.4 ps, so the falling anchor was out of reach too. Fix: the trim_base
  floor goes from 56 to 52 units and the trim_fs floor from 30 to 26 double units, and the dump
  floors follow them (commit ``2c77a71``). In the crossings' range trim on that commit the logic
  ends at trim_base 6 and trim_fs 22 at ff_hot_low, where t63 at trim_base 0 lies 6 trim steps and
  t0 at trim_fs 0 lies 20 steps over their targets, and every crossing passes. At ss_cold, code 63
  at trim_base 0 now gives 34.4 µA, below the 35 µA from which the line is usable, but the range
  trim there ends at trim_base 200 (65 µA).
- **The falling anchor swings at sf and fs after the gate's phase splitter.** In the sweep of
  ``292fa70`` the range trim failed at sf (falling anchor −3.1 trim steps from its target after a
  second pass that moved trim_fs two steps) and at fs (+4.2 steps, three). With up to three passes
  (``29a10d4``) ss_cold and ss_rc_low settled, but fs swung between trim_fs 63 and 66: from one to
  the other the falling path offset fell 5.9 ps while the model's t0 fell 5.5 ps, so the measured
  anchor hardly moved with trim_fs and every pass overshot. At sf the falling offsets at four
  trim_fs values spread over 2.7 ps in no order. Not mended: why the falling anchor in place stops
  following trim_fs there is not examined (crossed_corners_strobe).
- **Singular matrix at the line's replica nodes at ff_rc_high.** The c2c and vcdl testbenches of
  the same sweep print a singular-matrix warning at ``xline.lowmid`` and ``xline.repmid`` while
  ngspice searches for the operating point at 40 and 60 µA, after gmin stepping fails. Source
  stepping then finds it and every figure is printed, but the runner fails a run with that
  warning. The same warning is in five of the six anchor transients at that crossing. Not mended.

Range trim in one transient
---------------------------

- **A vote at ground read as a failed measure.** The range trim deck sets each vote to −1 before
  its ``meas``, because a failed ``meas`` keeps its old value. When low, phase_cmp's ``late`` sits
  at −0.5 µV at tt, and the first version, which took any value below zero as unread, stopped at
  the second vote of the first trial. A vote now counts as unread only below −0.5 V.
- **Device bypass gave the anchor run a false operating point at ss_cold.** The crossings' last
  anchor run at ss, 1.71 V and −20 °C (trims 185 and 128) started from an operating point with the
  line's reference ``vlow`` at 1.69 V, idac's gate line ``nb`` at 0.25 V and ``iline`` at 1.65 V.
  Mref and Rref alone settle at 0.79 V there. Both line outputs rose to vdd and ``clk_e`` never ran
  in the 7 ns of the run. The same deck without device bypass found ``vlow`` at 0.81 V and
  ``clk_e`` ran, at the same CPU time. Fix: the anchor runs, which read a few periods from their
  operating point, run without device bypass. The range trim's long transient keeps it, because
  without it the deck cost 783 CPU s at ff against 505.
- **An overflow in the operating point search failed the blocks bench at ff.** The receiver deck of
  the tracking ramp's 25 °C set printed ``Error: 1.48709e+163, 2 out of range for ^`` from a
  resistor body in dq_match during the first Newton pass. Gmin stepping went on from there and the
  transient finished, but the error line failed the bench. Fix: an error printed before the first
  analysis counts as a failed operating point, so the deck runs again on the default solver without
  device bypass, and an error after it still fails the deck.
- **The line sweep read a code before it had settled.** In the clean-clone CI run of ``bf4d192`` the
  blocks bench stopped at every corner on "a code's delay still moves 2.35 ps at its read". The
  read edge, the fourth after a code step, and the one before it differed by more than 1 ps at the
  47 to 48 carry at tt, whose delay settled to 0.5 ps only at the fourth edge. Fix: each code is
  read at the fifth edge (5.9 ns after its step) and checked against the fourth.
- **The line bench ran out of time at tt.** In the same run the line bench, which now measures the
  line over the whole DAC range, ran out of its 7 minutes at tt while it waited for ngspice slots
  behind the long benches (96 to 196 CPU s at the corners). Its time-out is now 12 minutes.
- **The lane at ss started from a false operating point.** In the clean-clone CI run of ``86e28b9``
  both lane decks at ss started with rx_dq's ``high`` node at 10.7 V and ``high_b`` at −6.0 V, with
  no error printed. The receiver never switched, the slicer input stayed at its rails and the lane
  bench stopped on "no data at the slicer input". Attempt: a deck whose printed initial solution
  holds a subcircuit node below −1 V or above 2.6 V counts as a failed operating point and takes
  its next attempt (of every deck of that run, only the two lane decks at ss were caught). In the
  run of ``546aea6`` the retry on the default solver found the same 10.7 V. Fix: the lane decks
  start both receivers' ``high`` node at mid-supply with a node set, as the front-end testbench
  does, and a short run found 0.64 V with KLU and with the default solver. The lane at ss then
  passed in the clean-clone CI run of ``065f955``, and the check stays as a guard.
- **The trim check missed with phase_cmp's own offsets.** Once the anchor runs read one transient
  each and phase_cmp's offsets came from its own deck, the clean-clone CI run of ``86e28b9`` missed
  ``trim_check`` at every corner: the range trim on transistors ended at (88, 72), (103, 111) and
  (45, 39) against the logic's (90, 72), (104, 108) and (44, 41) at tt, ss and ff. Near the flip
  the one-transient search reads split votes (two of four late at trim_base 89 at tt), and a
  trim_fs step is 1 to 1.5 ps at ss and ff, so the model's falling anchor must agree with the
  transistors to about a picosecond. The anchor run read its path offset from ck800's second to
  fourth period after a cold start, where ``clk_e`` against the replica moved −4.1, +3.6 and
  +2.1 ps from period to period at tt, and settled within ±2 ps only from the fifth.
  Attempts, the last two blocks bench runs by hand with ``signoff sim`` on the same cells:

  1. phase_cmp's own offsets with 5-period anchor runs (the CI run above): missed at tt, ss and ff.
  2. phase_cmp's offsets fitted in place from four-trial anchor decks, as before: the logic ended
     at (90, 72) at tt against (88, 72) on transistors, a miss.
  3. Anchor runs of 12 periods, read from the eighth, where the range trim takes its first vote
     (kept): met at tt (89, 72 against 88, 72) and ss (104, 110 against 103, 111), and missed at
     ff (44, 41 against 45, 39), where the search read two of four votes late at trim_fs 40.
- **The trim check missed at tt on the faster line.** On ``4177de6`` (line tails at L 0.25, the range
  trim's wait and the anchor runs two periods shorter) the blocks bench at tt ended the range trim on
  transistors at (99, 74) against the logic's (101, 76), and met at ff (54, 50 against 54, 51). The
  logic moved both trims by two steps in its second anchor pass, where the falling path offset went
  from +0.4 to −4.9 ps between the two passes' trims, and ``trained_model`` stops after two passes.
  With the gate's phase splitter merged (``6d06386``) the blocks benches missed on trim_fs at all
  three corners: (110, 90) against (110, 87) at tt, (120, 122) against (120, 120) at ss and
  (62, 54) against (62, 50) at ff. The range trim deck of that ff run, rerun alone with the
  eight-period wait of before, ended at (61, 53), within one step, and the tt deck at (109, 87),
  still three steps out. The six-period wait was too short at ff, although the settling deck reads
  4.1 ns there, so the range trim and the anchor runs went back to eight periods. At tt the logic's
  second pass still moved trim_fs by three steps, because the first pass started from offsets
  measured on the cells before the splitter. With the first pass started from the offsets of the
  merged cells (``29a10d4``) one pass served at tt, and the search on transistors ended at
  (107, 89) against the logic's (109, 91), two steps on each anchor. Open: the model's anchors and
  the transistor search disagree by two to four steps of about 1 ps, which is not isolated.

Line current DAC
----------------

Figures in this section come from the schematic in one ngspice transient of bias, idac, dq_match,
the line, c2c and the byte's clock load at 10 ps maximum step, unless a note says otherwise.

- **A DAC step settled over 20 ns and more.** In idac of ``680a6c1`` about 1000 units of W 0.5 / L 1
  µm hung on the 20 µA reference diode, and each trim or code bit switched its mirror in and out of
  saturation. Every switch changed the channel charge on the gate lines. At tt, code 63 to 0 left the
  line 4 ps away from its settled delay 20 ns after the step, and a trim_base carry (127 to 128) gave
  a 220 ps glitch and then crept by 10 ps over 50 ns. Fix, in ``f8d41c0``: every trim and code bit
  steers its current between the output and a dump, so no mirror leaves saturation; the units are
  W 0.5 / L 0.5 at four times the current density; and the arrays hang on their own gate line
  (``nb``) with an 80 µA diode fed by a ×4 copy of the reference.
- **Half and quarter units out of ratio.** With the short units, single devices of L 1 and L 2 for
  bits 1 and 0 carried more than their share, and trim_base 127 to 128 lengthened the line by about
  5 ps at tt. Bits 1 and 0 are stacks of two and four units, and the carries are monotonic (bits 0,
  1 and 2 in the ratio 1 : 2.03 : 4.27 at tt).
- **Mixed widths bent the trim_fs table.** An fs diode of W 1.5 µm units against code units of
  W 0.5 µm gave a copy ratio that fell from 1.77 to 1.46 over trim_fs at ss, because the narrow
  device's threshold shift matters less at a high overdrive, and the code-0 current flattened at the
  top. The fs diode is now built from the code unit itself.
- **Dumps into vdd kicked sb and sl.** A bit dumped into vdd moved its drain node by about 0.5 V when
  it switched, and that charge kicked sb by about 30 mV at a trim carry: a glitch of 50 to 95 ps and
  about 5.3 ns to settle within 1 ps at tt. Each side now dumps into a diode that copies its output
  diode (``qb``, ``ql``) and carries the same floor, so the drain nodes hardly move. The carry glitch
  fell to about 15 ps, and both trims settle in 3.5 to 4.7 ns at tt (``f8d41c0``).
- **Current 10 % short at ss and −20 °C.** At L 0.5, channel-length modulation took about 14 % off
  the line current at ss_cold (against about 2 % at tt), because the ×4 copy and the arrays' drains sit
  0.2 to 0.3 V below their diodes there. Code 63 then reached 65 µA against the 71 µA that the
  symmetric-load line needs at ss_cold. The ×4 copy now has L 2 on both sides, which brings ss_cold
  from 0.81 to 0.84 of tt (a base mirror twice as wide did not move it). The rest is taken by a wider
  trim_base, 2.07 to 1 (``1654d9b``).
- **ngspice's time step in the line delay.** At the benches' 30 ps maximum step, the line's delay at
  code 0 alternates between 545 and 548 ps from edge to edge at tt, against a steady 540.0 ps at 10 ps.
  The settling deck and the line sweep run at 10 ps.
- **The line's replica loop set the code settling.** Probes of the settling deck at tt showed vbn
  within 1 mV of its final level 2 ns after code 0 to 63, while vbp needed about 8 ns. vbp had to
  move 156 mV and overshot by 31 mV at 3.5 ns, and vrep swung by 270 mV meanwhile, because the
  amplifier's tail at I/2 (26 µA at code 63) gives too little gm against the load gates. A creep of
  about 1 ps then lasted for over 10 ns. The step moves the pair's common source ``ot`` by about
  100 mV, which kicks ``lowmid`` and ``repmid`` by 2 to 6 mV through the pair's gates, and both
  recover through their 57 kΩ dividers with a time constant near 15 ns. The code steps took 8.5 to
  11.6 ns at tt (``dac_settle``), and the worst took 13.5 ns at ss and 11.0 ns at ff.
- **Fix.** The amplifier (Mot, Moa, Mob, Moc, Mod) is five units in parallel instead of one. The
  current densities and so the line's DC behaviour stay as they were, and the tail carries 2.5 I.
  A resistor of about 4 kΩ (Rvbp) between the amplifier and the load gates lets the gates lag the
  replica, which puts a damping zero in the faster loop. Cla is 1.1 times Cpa and Cpb together
  (400 against 2 × 180 fF), so that the two kicks cancel at vrep while they decay. The line table
  stays within 0.25 % of the old one from 45 to 160 µA at tt, ss and ff, and within 0.93 % at 35 µA.
  The slow-end swing is unchanged to 3 mV. clk_e and clk_o still toggle at 35 µA at tt, ss, ff
  and ff_hot_low, and at ss_cold they stop there with the old line as with the new one. The line
  draws 2 I more, about 70 µA at 35 µA.

  .. list-table:: Settling to 1 ps of the line's delay (``dac_settle`` on the schematic of ``890ea4e`` at trim_base 73 and trim_fs 55, one deck a corner; the blocks bench at tt read the same 5.96 ns at trim_base 74)
     :header-rows: 1

     * - Step
       - tt
       - ss
       - ff
       - ss_cold
       - ff_hot_low
     * - code 63 to 0
       - 5.96 ns
       - 7.21 ns
       - 5.34 ns
       - 5.96 ns
       - 6.59 ns
     * - code 0 to 63
       - 5.34 ns
       - 6.59 ns
       - 4.71 ns
       - 7.84 ns
       - 7.84 ns
     * - largest trim carry
       - 3.46 ns
       - 4.09 ns
       - 2.84 ns
       - 4.71 ns
       - 3.46 ns

- **Settling misses 5 ns by about one edge.** The rest is vbn itself, which approaches its level
  with a time constant of 0.6 ns at tt and 0.8 ns at ss, set by the line diode's gm against about
  0.2 pF of tail gates and idac's output. A vbn error of 1 mV moves the delay by about 1.5 ps, so the
  edge that enters 4.7 ns after code 63 to 0 is still 1 to 3 ps off. Attempts, each at tt unless
  named:

  1. Tail alone at twice its width: vrep moved 36 mV in DC, because the pair and the mirror then
     ran at twice their current density, and code 0 to 63 took 14.7 ns.
  2. Amplifier of two to four units without Rvbp: faster, but it rang for 10 ns (12.2 to 14.1 ns).
  3. Three units with Rvbp at about 3 kΩ: 6.6, 7.8 and 5.3 ns at tt, ss and ff. Four units with
     caps twice the old ones: 5.3 ns at ff, but 11.0 ns at ss from the heavier vrep.
  4. Pair at W 1 and L 0.5, which quarters the kick: 4.7 ns at ff, but the line table moved by
     2.2 % at ff and 1.4 % at ss.
  5. Five units with Rvbp at about 3.5 kΩ: 5.34 ns at tt and ff, but 8.5 ns at ss, where the low
     current end rings.

  A faster vbn needed the tail devices, the line diode or idac's output stage to change (next note).
- **vbn and the amplifier's mirror after the five-unit loop.** Probes of the settling deck showed
  two causes in series. The line's delay follows vbp more than vbn, because a stage's delay is set
  by its load's conductance, so vbp could only start once vbn and the replica had moved, and vbn
  approached its level with a time constant of about 0.6 ns at tt and 0.8 ns at ss. Once vbn was
  faster, the slow end rang at ss: the mirror Moc/Mod of five 12/0.5 units put about 0.5 pF on
  ``om``, a pole near 200 MHz inside the loop's band.
- **Fix** (``4177de6``).

  * The line diode, the twelve tails, Mrt and Mot have L 0.25 at their old widths, a quarter of the
    gate area on vbn at twice the W/L. vbn settles with a time constant of about 0.35 ns at tt and
    0.45 ns at ss.
  * The amplifier has four units (tail 2 I) with a 3/0.5 pair (was 2/1) and a 6/0.25 mirror (was
    12/0.5). Rvbp is about 3.8 kΩ (L 3.0).
  * idac's ×4 copy is a ×3 copy (60 µA into an nb diode of 75 units, so the unit current stays),
    and the dump floors Mq0 and Mq1 have 26 units instead of 52. With the amplifier's half unit less,
    this takes back most of the five-unit amplifier's energy: the lane bench of ``4177de6`` reads
    11.93 pJ/b at tt, against 12.01 with five units and 11.86 before them.
  * The decks that wait on the DAC are shorter: the line sweep holds each code five periods and
    reads the fourth edge (were six and the fifth), and the settling deck holds each step eight
    periods (was 12). The range trim's wait and the anchor runs were cut to six and 10 periods as
    well and went back to eight and 12, because the range trim at ff then ended three trim_fs steps
    from where the eight-period wait ends it (the trim check missed at tt on the faster line).

  .. list-table:: Settling to 1 ps of the line's delay (``dac_settle`` on the schematic at trim_base
     73 and trim_fs 55, one deck a corner; the ss and ff columns are from ``4177de6``, the others
     from the same line with idac's old copy and floors, which leave the code steps unchanged at ss;
     the blocks bench read 4.09 ns at tt and ff at the logic's trims)
     :header-rows: 1

     * - Step
       - tt
       - ss
       - ff
       - ss_cold
       - ff_hot_low
     * - code 63 to 0
       - 4.09 ns
       - 5.34 ns
       - 4.09 ns
       - 4.71 ns
       - 4.71 ns
     * - code 0 to 63
       - 4.09 ns
       - 4.09 ns
       - 3.46 ns
       - 4.71 ns
       - 4.09 ns
     * - largest trim carry
       - 3.46 ns
       - 4.09 ns
       - 2.84 ns
       - 3.46 ns
       - 3.46 ns

  Attempts, each at tt unless named:

  1. Tails and diode at W 1 / L 0.25: 5.3 ns. The diode's Vgs rose by 0.1 V, so its gm fell and vbn
     gained only 15 %. At W 1 / L 0.5: 7.2 ns.
  2. W 2 / L 0.25 with the amplifier of before: vbn settled in about 2 ns, but code 0 to 63 rang,
     6.6 ns. W 3 / L 0.25 and W 2.8 / L 0.35: 6.0 ns.
  3. Rvbp from L 2.2 to L 5: a smaller resistor rings after code 0 to 63, a larger one slows code 63
     to 0 (7.2 to 6.0 ns).
  4. Three units with Rvbp at L 3.3 to 4.5: 5.3 to 6.6 ns at tt and 6.6 to 7.8 ns at ss.
  5. The 6/0.25 mirror: 6.6 ns at ss with three units, 5.3 ns with five.
  6. The pair's gates straight on vrep and vlow, without the dividers: 5.3 ns at ss, but the loop
     oscillated at ss_cold.
  7. The replica at half width, to save 0.5 I: it rang at ss (9.7 ns).
  8. Tails at L 0.18: 5.3 ns at ss, where code 0 to 63 then overshoots.
  9. Four units, 3/0.5 pair and Rvbp at L 2.8, 2.9 and 3.0: at ss one falling edge 4.1 ns after
     code 63 to 0 stays 0.8 to 1.2 ps off, and code 0 to 63 overshoots by 1.0 to 1.3 ps at the same
     edge. L 3.0 is kept, which leaves code 0 to 63 inside.

  Open at ss. The edge that enters 4.1 ns after code 63 to 0 is 1.2 ps off, so ss reads 5.3 ns.
  Rvbp trades the two code steps there, and the next lever is vbn itself at ss.

Strobe gate at ss and −20 °C
----------------------------

Figures come from ``benches/cells/dqs_gate.sp`` and from probe runs of the same testbench on the
schematic, which sweep every gate code with a 20 ps maximum step.

- **Even gate codes opened a period late at ss_cold.** On ``680a6c1`` every even code from 2 to 30
  opened two half cycles late at ss_cold (code 2 at 6.41 half cycles after ``read_en``, code 8 at
  12.41), while code 0 and every odd code opened in line (code 7 at 9.52). At ss every code was in
  line. The retiming flip-flop missed its set-up time. Even taps are launched by ``ck``, the
  spine's second inverter, which switched 226 ps after ck800 with 31 latches on each phase, and
  they are caught by the flip-flop's own, lightly loaded ck800 buffer 116 ps after ck800. Odd taps
  are launched by ``ck_b`` and caught by ``rk_b``, which lie closer together. The selected tap then
  took 598 ps through the mux, and the minimum-size C2MOS master took 258 ps more to follow its
  input. Delaying ``read_en`` at code 0 put the master's set-up time at about 365 ps at ss_cold,
  against 312 to 322 ps left by the even codes and 404 to 421 ps by the odd ones.
- **Fix.** The spine's inverters go from 1/2 µm to 3/6 µm (``ck_b``) and 5/10 µm (``ck``). The tap
  mux is restored after levels 2, 4 and 5 instead of after level 3, so an inverter drives the
  master. The master is 2 µm P and 1 µm N with a 1.26/0.64 µm inverter. At ss_cold the set-up
  time falls to about 240 ps (20 ps of push-out) and the selected tap reaches the master 465 to
  485 ps before the capturing edge. On ``0b52cfc`` codes 4, 7 and 8 open at 6.42, 9.53 and 10.42
  half cycles at ss_cold, code 8 passes the first strobe pulse (385 ps from ``in`` to ``out``), and
  the steps from code 4 and code 7 to code 8 are 4.00 and 0.89 to 0.93 half cycles at tt, ss, ff
  and all six crossings. The gate draws 470 µW at ss_cold against 387 µW before. The lane at ss
  (``signoff sim``) trained gate code 6 and read ``gate_pre`` 1 with 0 errors in 128 bits.
- **Spine wire load.** The schematic carries no wire on ``ck`` and ``ck_b``. With 25 fF on each
  (about 125 µm at 0.2 fF/µm) the old cell failed every code from 2 at ss_cold, odd ones too, and
  in the new one the selected tap still reaches the master 415 ps before the capturing edge.
- **Odd codes open later than even ones.** The step from an odd code to the even code above it is
  0.89 to 0.93 half cycles. The slave opens when ``rck_b`` falls, which is ``rk_b`` (one inverter
  after ck800) for an even code and ``rk`` (two inverters) for an odd one, so odd codes open 45 to
  70 ps later. The push-out of the old cell hid this at ss. The model takes one gate latency,
  measured at code 7, so it places an even code's opening up to 70 ps late. Open. Picking ``rck``
  and ``rck_b`` from a phase splitter whose two outputs switch together would remove it.

Bench CPU time
--------------

- **Device bypass in the strobe deck.** The strobe timing deck of the blocks bench at ff took 96
  CPU s with device bypass beside KLU against 139 s without it (the deck of the clean-clone CI run
  of ``065f955`` run alone in ngspice, both ways), but the line's delay in place moved by 1.7 ps and
  c2c's delay by 0.9 ps, more than the 1 ps that a cut in run time may move a delay. The deck still
  runs without bypass.
