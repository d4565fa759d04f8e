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
- **Deskew sweep window at 1.866 Gb/s.** At ss the deskew's largest delay pushed the second falling
  output edge past a three-period window. The sweep runs four periods.
