Corner crossings
================

The locked corners move every variable together. tt is 1.80 V and 25 °C, ss is 1.71 V and 105 °C
with resistors and capacitors high, and ff is 1.89 V and −20 °C with both low. The specification
allows any mix of the kit's five process corners, 1.71 to 1.89 V, −20 to 105 °C and either
resistor and capacitor corner, and some blocks are worst at a mix that none of the locked corners
reaches. We run every block testbench once at a small set of such crossings, outside CI, and hold
each figure to the plan's budget. The locked corners are unchanged. Every figure here comes from
the schematic (no block is drawn yet), and the range trim's from the model of the line measured
on it.

Crossings
---------

Each crossing moves one locked corner in one or two directions, so that a miss points at its
cause. The DRAM model's driver level (``vdrv``) follows the supply and is taken from the locked
corner at the same supply.

.. list-table::
   :header-rows: 1
   :widths: 12 7 7 7 10 57

   * - Crossing
     - Process
     - Supply
     - Temp.
     - R and C
     - Why
   * - ss_cold
     - ss
     - 1.71 V
     - −20 °C
     - high
     - Slow devices at −20 °C have the highest thresholds, so the stages with the least overdrive
       (the line at its lowest current, c2c on the line's CML swing, the bias start-up and the
       receivers' PMOS inputs near ground) are weakest here.
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 °C
     - low
     - Fast devices at 105 °C leak most and have the least gain, and the low supply leaves the
       least headroom, so the receivers' offset, the gate's latches and the slicer see their
       worst leakage against drive here.
   * - ss_rc_low
     - ss
     - 1.71 V
     - 105 °C
     - low
     - The locked ss with the passive corners turned over separates delays set by transistors
       from those set by resistors and capacitors, and puts the lowest ODT and bias resistor and
       the smallest deskew steps against the slowest drivers.
   * - ff_rc_high
     - ff
     - 1.89 V
     - −20 °C
     - high
     - The locked ff with the passive corners turned over puts the largest ODT, pad capacitance
       and bias resistor against the strongest devices.
   * - sf
     - sf
     - 1.80 V
     - 25 °C
     - typical
     - Slow NMOS and fast PMOS pull rising and falling edges apart, which tests the strobe's duty
       cycle (rx_dqs, c2c, the line), dq_match's rise against fall and the deserialiser's hold.
   * - fs
     - fs
     - 1.80 V
     - 25 °C
     - typical
     - The same test as sf with the opposite skew.

Running the sweep
-----------------

``make crossings`` runs the sweep. ``wandqs/crossings.py`` writes a header for each crossing
(``build/corner/<crossing>.spice``) with the locked corners' own header code. It checks that the
process, the supply and temperature ranges and every included model file are valid. It then runs
each testbench in ``benches/cells`` once at each crossing, and the range trim below, into
``build/crossings/<crossing>/``. ``--jobs`` sets how many runs go at a time (two in the target),
and every run, the range trim included, holds one ngspice thread at a time. Every log is kept.
``build/crossings/figures.json`` collects each run's ``name = value`` figures, its CPU time and
its failed measurements, and the CPU time of each crossing.

Range trim
----------

The range trim is judged as the chip runs it, by the logic on the line measured at the crossing.
At each crossing we measure on transistors the DAC's currents against both trims, the line's
delay against its bias current and phase_cmp's offsets from its own deck, as the line bench does
at the locked corners. The logic's range trim (the RTL in Icarus) then runs on the model of that
line and DAC. Its first range trim runs with no path offset outside the line. Those offsets are
then measured in place, one calibration-mode transient of the strobe path an anchor at the trims
that the logic found, and the logic runs again on them. A pass of anchor runs and range trim is
repeated at the new trims until neither trim moves by more than one step, for up to three passes.
The trims can still move in the last pass, so both path offsets are measured once more at the
final trims, and the anchor errors are taken with those.

Each anchor transient runs 12 periods of ck800 and leaves out the first eight before it reads the
offset, as the range trim waits eight periods before its first vote. At tt, ``clk_e`` still moves
2 to 4 ps a period against the replica edge over the first four periods after the operating point.
The anchor runs go without device bypass. With it, the last anchor run at ss_cold in the sweep of
``a3600cb`` started from an operating point with the line's reference at 1.69 V instead of 0.79 V,
and ``clk_e`` never ran.

The range trim reads only the line, the DAC and the offsets. The other figures of the model
(channel, receiver, gate) are the typed-in figures of the locked corner nearest in process: ss
for ss_cold and ss_rc_low, ff for ff_hot_low and ff_rc_high, and tt for sf and fs.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``range_fail``
     - The logic's flag, raised when a search ends at an end of its trim
   * - ``trim_base``, ``trim_fs``
     - The trims that the logic found
   * - ``t0_ps``, ``t63_ps``, ``span_ps``, ``step_max_ps``
     - The model's line at those trims
   * - ``path_offset_rise_ps``, ``path_offset_fall_ps``
     - ``clk_e`` against the replica edge that phase_cmp compares it with, less the line's table
       delay, measured at the final trims
   * - ``path_offset_moved_rise_ps``, ``path_offset_moved_fall_ps``
     - The same less the offsets that the logic's last range trim ran on
   * - ``cmp_offset_rise_ps``, ``cmp_offset_fall_ps``
     - phase_cmp's offsets from its own deck
   * - ``rise_error_ps``, ``fall_error_ps``
     - The model's anchor error at the final trims, the line's delay plus both offsets less 2 UI
       (code 63) or 1 UI (code 0 with ``sel_fall``)
   * - ``rise_trim_step_ps``, ``fall_trim_step_ps``
     - The larger of the two line steps beside the final trim_base (code 63) or trim_fs (code 0)
   * - ``t63_trim_base_0_ps``, ``t63_trim_base_255_ps``, ``t0_trim_fs_0_ps``, ``t0_trim_fs_255_ps``
     - Each search's window on the measured table, with the other trim at its final value
   * - ``anchor_passes``
     - The passes of anchor runs and range trim after the first range trim
   * - ``last_trim_shift``
     - The larger of the two trim moves in the last pass, in steps

The window figures are printed and not checked. They show whether each target lies inside its
trim, and how far the first trials sit from it. Note that phase_cmp reads the neighbouring edge
beyond half a period of error, and the model's comparator does the same.

This replaces the SAR on transistors of the earlier sweeps, whose every trial was a deck of its
own. It was not the logic's search, and it took most of the CPU time of the sweep of ``bae6a10``.

How a crossing fails
--------------------

The target exits non-zero when a run fails, prints an error or a figure without a number, or
misses a figure that another crossing printed. A singular-matrix warning counts as an error, even
where the operating point search then completes. The gate's testbench counts pulses past the last
strobe edge on purpose, so a failed measurement is listed and does not by itself fail the sweep.

The range trim fails its crossing on any of these:

- ``range_fail`` is raised.
- The span or the largest step misses the limits of the ``vcdl_span`` and ``vcdl_step`` rows,
  which the runner reads from the locked limits.
- Either anchor error is larger than two trim steps. This is how a search that ends far from its
  target short of an end of its trim shows, whether the logic or the offsets it ran on put it
  there.
- Any of the figures above is missing or printed twice. A deck that stops the run (``clk_e``
  not running in an anchor transient, say) leaves them missing, and the log then says where the
  logic's last range trim on the model ended.

CPU time
--------

The sweep of commit ``292fa70`` ran every testbench and the range trim at the six crossings in
9076 CPU s, six runs at a time. The range trim took 4475 s of it, about half.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range trim (CPU s)
     - Its anchor runs (CPU s)
     - Other testbenches (CPU s)
     - Whole crossing (CPU s)
   * - ss_cold
     - 713
     - 423
     - 741
     - 1454
   * - ff_hot_low
     - 691
     - 399
     - 744
     - 1435
   * - ss_rc_low
     - 711
     - 418
     - 741
     - 1452
   * - ff_rc_high
     - 992
     - 673
     - 885
     - 1877
   * - sf
     - 665
     - 371
     - 750
     - 1415
   * - fs
     - 703
     - 407
     - 740
     - 1443

Every crossing made two anchor passes, so each ran three pairs of anchor transients with the final
measurement, at 48 to 125 s a transient. The range trim's phase_cmp deck took 146 to 172 s a
crossing, the DAC deck 56 to 81 s and the line table deck 49 to 88 s. The three range trims in
Icarus took about 5 s a crossing. The range trim cost twice as much as in the sweep of ``a3600cb``,
mainly because each anchor transient now runs 12 periods instead of seven and goes without device
bypass. Its phase_cmp deck also took about half as much again at every crossing. The same deck on
the same cells took 81 to 90 s in the rerun on commit ``29a10d4`` below, four runs at a time, and
its anchor transients 46 to 65 s. The cause of the spread was not examined. The other testbenches
cost about as much as before, 739 to 750 s a crossing and 885 s at ff_rc_high, with phase_cmp (259
to 374 s), deskew (126 to 132 s), c2c (109 to 129 s) and dqs_gate (90 to 100 s) the longest.
ff_rc_high again costs most, in its anchor runs (673 s) and phase_cmp (374 s).

The sweep of commit ``a3600cb`` ran every testbench and the range trim at the six crossings in
6617 CPU s, two runs at a time, and finished in about 50 minutes of wall time. The range trim
alone on commit ``2c77a71`` took 3251 CPU s. Both runs are described below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range trim, a3600cb (CPU s)
     - Other testbenches, a3600cb (CPU s)
     - Whole crossing, a3600cb (CPU s)
     - Range trim, 2c77a71 (CPU s)
   * - ss_cold
     - 340
     - 730
     - 1070
     - 640
   * - ff_hot_low
     - 286
     - 720
     - 1006
     - 535
   * - ss_rc_low
     - 338
     - 735
     - 1073
     - 525
   * - ff_rc_high
     - 456
     - 872
     - 1328
     - 729
   * - sf
     - 360
     - 715
     - 1075
     - 429
   * - fs
     - 359
     - 707
     - 1066
     - 393

The range trim took 2140 s of the sweep of ``a3600cb``, about a third. Its own phase_cmp deck took
92 to 129 s a crossing, the DAC and line table decks 25 to 50 s each, and each pair of anchor runs
57 to 99 s. The logic's range trims in Icarus took about 4 s a crossing. At ss_cold the range trim
stopped in its last anchor run, and ff_hot_low made one anchor pass instead of two. phase_cmp
(243 to 373 s), deskew (128 to 142 s), c2c (102 to 121 s) and dqs_gate (85 to 100 s) are the
longest of the other testbenches. ff_rc_high costs most, mainly in phase_cmp (373 s) and the range
trim (456 s).

The range trim of ``2c77a71`` took half as much again. At ss_cold, ff_hot_low, ss_rc_low and
ff_rc_high its phase_cmp deck alone took 162 to 228 s against 92 to 129 s in the sweep, although
that deck's cells did not change. The cause was not examined.

A trial of commit ``ebe665f`` at ss_cold and sf alone, one run at a time, took 601 and 744 CPU s
for the whole crossing. The SAR on transistors of the sweep of ``bae6a10`` took 1570 to 2190 s a
crossing for the range trim alone.

Sweep of 292fa70
----------------

This is the sweep of commit ``292fa70`` (schematic), run by ``make crossings`` six runs at a time
in 9076 CPU s. Its cells carry these changes since the sweep of ``a3600cb``:

- idac's floors at 52 units (trim_base) and 26 double units (trim_fs), its dump floors at 26 units
  and its bias copy at x3.
- The line's diode and tails at L 0.25 µm, with a replica amplifier of four units (tail current
  2 I) and a damping resistor before the load gates.
- The gate's output stage as a phase splitter of equal depth, its NAND's PMOS at W 1.4 µm, with
  phase_cmp's copies and those in the c2c and vcdl testbenches built alike.

The range trim waited eight periods before its first vote, and each anchor transient ran 12 periods
and was read from the eighth. This commit allowed at most two anchor passes. The c2c, vcdl and
dq_match testbenches judge the line as in the sweep of ``a3600cb`` below. The pad, ODT, bias,
receiver, VREF DAC, deskew, slicer and deserialiser cells did not change, and their figures are
those of that sweep. The locked corners were not run with this runner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - pad_esd capacitance (fF)
     - 180 to 220
     - 223
     - 179
     - 206
     - 196
     - 191
     - 208
   * - odt at 0.4 V (Ω)
     - 48 to 72
     - 65.6
     - 56.1
     - 56.9
     - 62.7
     - 59.3
     - 60.0
   * - bias output current (µA)
     - 14 to 26
     - 18.6
     - 21.4
     - 22.4
     - 18.3
     - 20.7
     - 20.4
   * - rx_dq delay, single-ended / differential (ps)
     - at most 250
     - 228 / 251
     - 171 / 190
     - 196 / 221
     - 173 / 187
     - 195 / 212
     - 182 / 200
   * - rx_dq peak gain
     - at least 40
     - 113
     - 32
     - 75
     - 68
     - 78
     - 74
   * - rx_dq output at VREF + 25 mV (V)
     - a rail
     - 1.71
     - 0.94
     - 1.65
     - 1.86
     - 1.76
     - 1.78
   * - rx_dq single-ended trip, out / out_b (mV)
     - inside ±25
     - −1 / −2
     - 22 / 22
     - 1 / 1
     - 0 / −2
     - 5 / 3
     - −6 / −6
   * - rx_dq trim at codes 0 / 31 (mV)
     - ±60
     - 66 / −61
     - 111 / −114
     - 99 / −98
     - 71 / −66
     - 85 / −79
     - 79 / −77
   * - rx_dq / rx_dqs supply current (mA)
     - 1.0 each
     - 0.81 / 0.97
     - 1.15 / 1.35
     - 1.07 / 1.31
     - 0.91 / 1.09
     - 0.95 / 1.15
     - 1.01 / 1.22
   * - rx_dqs duty-cycle error (ps)
     - at most 15
     - 13.9
     - 15.2
     - 16.5
     - 8.3
     - 9.6
     - 10.5
   * - vref_dac code 0 / 63 (V)
     - 0.08 / 0.33
     - 0.077 / 0.320
     - 0.075 / 0.311
     - 0.077 / 0.318
     - 0.083 / 0.345
     - 0.080 / 0.332
     - 0.080 / 0.332
   * - vref_dac settling to 1 mV (ns)
     - at most 100
     - 61
     - 43
     - 46
     - 60
     - 51
     - 54
   * - dq_match delay rise / fall at t0 (ps)
     -
     - 495 / 496
     - 425 / 455
     - 503 / 531
     - 400 / 416
     - 445 / 453
     - 426 / 453
   * - deskew range (ps)
     - at least 240 at ff (limit 200)
     - 1052
     - 434
     - 538
     - 694
     - 664
     - 586
   * - deskew largest step (ps)
     - at most 12 at ss (limit 20)
     - 17.7
     - 7.2
     - 9.0
     - 11.5
     - 11.0
     - 9.8
   * - slicer aperture (ps)
     - at most 40
     - 38.7
     - 30.0
     - 37.8
     - 20.3
     - 26.2
     - 33.1
   * - slicer clock to q (ps)
     - at most 250 at ss
     - 210
     - 162
     - 215
     - 132
     - 163
     - 170
   * - deser words (77, 178)
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
   * - deser even hold margin (ps)
     - above 0
     - 155
     - 105
     - 162
     - 81
     - 107
     - 120
   * - dqs_gate code 7 / 8 open (half cycles)
     -
     - 9.5 / 10.4
     - 9.2 / 10.2
     - 9.5 / 10.4
     - 9.2 / 10.1
     - 9.3 / 10.3
     - 9.3 / 10.2
   * - dqs_gate pulses passed at code 7 / 8
     - 9 at the code that training picks
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
   * - phase_cmp offset rise / fall at 50 % duty (ps)
     - at most 5
     - −1.9 / −1.9
     - 1.0 / 1.0
     - 1.3 / 1.3
     - −0.7 / −0.7
     - −0.1 / −0.1
     - 0.1 / 0.1
   * - phase_cmp largest offset rise / fall, 30 to 70 % duty (ps)
     - at most 5
     - 1.9 / 1.9
     - 1.0 / 1.0
     - 1.9 / 2.2
     - 0.7 / 0.7
     - 0.1 / 0.1
     - 0.1 / 0.1
   * - c2c duty-cycle error, line at 560 to 1400 ps (ps)
     - at most 10
     - 5.5
     - 5.4
     - 5.4
     - 1.7
     - 4.5
     - 3.5
   * - c2c duty-cycle error, 40 to 190 µA (ps)
     -
     - 13.3
     - 5.4
     - 9.4
     - 2.7
     - 6.3
     - 3.5
   * - c2c clk_e to clk_o spacing error, line at 560 to 1400 ps (ps)
     - ±25
     - 8.8
     - 8.3
     - 9.7
     - 6.3
     - 7.7
     - 8.2
   * - vcdl duty-cycle error, line at 560 to 1400 ps (ps)
     -
     - 9.1
     - 12.5
     - 23.1
     - 17.5
     - 24.2
     - 16.6
   * - vcdl clk_e to clk_o spacing error, line at 560 to 1400 ps (ps)
     - ±25
     - 7.0
     - 10.1
     - 30.5
     - 15.7
     - 24.1
     - 18.0

Range trim of the sweep
~~~~~~~~~~~~~~~~~~~~~~~

The range trim figures come from the logic on the model of the line and DAC measured on the
schematic at each crossing, with the path offsets measured in place at the final trims. The first
range trim ran with no path offset outside the line, so its trims moved by 4 to 10 steps in the
first pass.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - range_fail
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trims found (trim_base, trim_fs)
     - neither 0 nor 255
     - 230, 180
     - 22, 34
     - 87, 98
     - 110, 83
     - 142, 126
     - 79, 63
   * - trims of the first range trim and after each pass
     -
     - (223, 187), (230, 178), (230, 180)
     - (15, 30), (23, 35), (22, 34)
     - (84, 104), (87, 95), (87, 98)
     - (105, 78), (109, 82), (110, 83)
     - (133, 127), (143, 124), (142, 126)
     - (76, 63), (80, 66), (79, 63)
   * - anchor passes
     -
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - trim move in the last pass (steps)
     -
     - 2
     - 1
     - 3
     - 1
     - 2
     - 3
   * - line t0 / t63 (ps)
     -
     - 630.3 / 1235.6
     - 611.0 / 1220.7
     - 629.2 / 1239.8
     - 613.8 / 1236.2
     - 622.5 / 1223.7
     - 623.4 / 1239.6
   * - line span (ps)
     - 562.5 to 687.5
     - 605.3
     - 609.7
     - 610.7
     - 622.4
     - 601.2
     - 616.2
   * - largest line step (ps)
     - at most 25
     - 22.1
     - 20.9
     - 22.9
     - 19.8
     - 22.3
     - 20.9
   * - path offset rise / fall at the final trims (ps)
     -
     - +17.4 / −3.9
     - +29.0 / +10.7
     - +11.3 / −6.3
     - +15.6 / +11.5
     - +28.9 / −0.5
     - +16.5 / +8.0
   * - path offset moved since the last range trim, rise / fall (ps)
     -
     - 0.0 / −0.6
     - −0.7 / −3.0
     - 0.0 / −0.7
     - +0.3 / −0.8
     - +0.1 / −2.7
     - +3.6 / +5.9
   * - anchor error rise / fall (ps)
     -
     - +1.1 / −0.5
     - +0.7 / −2.3
     - +2.4 / −0.8
     - +1.1 / −0.4
     - +2.4 / −3.2
     - +6.3 / +6.6
   * - trim step at the rising / falling anchor (ps)
     -
     - 2.45 / 0.85
     - 4.60 / 1.80
     - 3.55 / 1.06
     - 3.36 / 1.50
     - 3.10 / 1.01
     - 3.88 / 1.58
   * - anchor error rise / fall (trim steps)
     - at most 2
     - +0.5 / −0.6
     - +0.2 / −1.3
     - +0.7 / −0.7
     - +0.3 / −0.3
     - +0.8 / −3.1
     - +1.6 / +4.2
   * - t63 at trim_base 0 / 255 (ps)
     -
     - 2383 / 1177
     - 1331 / 673
     - 1667 / 852
     - 1707 / 881
     - 1890 / 956
     - 1640 / 811
   * - t0 at trim_fs 0 / 255 (ps)
     -
     - 872 / 578
     - 681 / 411
     - 776 / 521
     - 777 / 450
     - 806 / 526
     - 748 / 444

What failed
~~~~~~~~~~~

The runner failed the sweep on four runs, the range trim at sf and fs and the c2c and vcdl
testbenches at ff_rc_high. Every run printed all of its figures.

- **sf ended 3.2 ps early on its falling anchor**, more than two trim steps of 1.0 ps. The second
  pass moved trim_fs from 124 to 126. The falling path offset measured at the final trims
  (142, 126) was 2.7 ps lower than the one that the last range trim ran on, measured at
  (143, 124). Less that move, the logic ended 0.5 ps from the anchor.
- **fs ended 6.6 ps late on its falling anchor**, more than two trim steps of 1.6 ps, and 6.3 ps
  late on its rising anchor (1.6 steps of 3.9 ps). trim_fs went from 63 to 66 in the first pass
  and back to 63 in the second. The falling offset was +7.0 ps at (76, 63) in the first pass,
  +2.1 ps at (80, 66) in the second and +8.0 ps at the final trims (79, 63). At fs the falling
  offset thus moves with the trims by about as much as they move the line's delay at code 0, and
  the passes swing between the two values of trim_fs. Less the offsets' move since the last range
  trim (+3.6 and +5.9 ps), the logic ended within +2.7 ps (rising) and +0.7 ps (falling) of the
  anchors. The rerun on ``29a10d4`` below shows the swing going on in a third pass.
- **c2c and vcdl at ff_rc_high** printed a singular-matrix warning at the line's replica nodes
  (``xline.lowmid`` in c2c, ``xline.repmid`` in vcdl) while ngspice searched for the operating
  point, at 60 µA in c2c and at 40 and 60 µA in vcdl. Both kinds of gmin stepping failed there,
  and source stepping completed. The figures at those currents follow those at the currents beside
  them (c2c's duty errors at 40, 60 and 90 µA are −2.7, −1.7 and −1.7 ps on ``clk_e``), but the
  vcdl testbench's worst spacing error where the line is in use (15.7 ps) is the one at 60 µA.
  Five of the six anchor transients of the range trim at ff_rc_high show the same warning, at
  ``xdqs.xline.lowmid`` and ``xmatch.repmid``, in deck logs that the runner does not read. No other
  crossing shows it. The cause was not examined.

The runs also list failed measurements, which do not fail the sweep: the gate's past the last
strobe edge at every crossing, and dq_match's line edge at 70 µA at ss_cold, which lies beyond the
run. The dq_match figures come from the currents around a line delay of 625 ps and do not use it.

The cell testbenches miss these budgets:

- The vcdl testbench's spacing error is 30.5 ps at ss_rc_low, against ±25 ps, at 60 µA, where the
  line's delay is 1257 ps. sf reaches 24.1 ps at the same current. With the phase splitter the
  spacing error grew at every crossing but ss_cold and ff_hot_low (20.9 to 30.5 ps at ss_rc_low,
  6.6 to 15.7 ps at ff_rc_high), while the c2c testbench's stays within 9.7 ps. Not examined.
- rx_dq at ff_hot_low has a peak gain of 31.8 against at least 40, and ``out`` reaches only 0.94 V
  at VREF + 25 mV, as before. Not mended.
- rx_dq's differential delay at ss_cold is 251.1 ps against 250 ps.
- The rx_dqs duty-cycle error is 15.2 ps at ff_hot_low and 16.5 ps at ss_rc_low, against 15 ps.
- Pad capacitance of 223 fF at ss_cold and 179 fF at ff_hot_low, against 180 to 220 fF.
- The largest deskew step is 17.7 ps at ss_cold, against the plan's 12 ps. The limit of 20 ps
  holds.
- rx_dqs draws more than 1.0 mA at every crossing but ss_cold (1.35 mA at ff_hot_low), and rx_dq
  at ff_hot_low, ss_rc_low and fs (1.15 mA at ff_hot_low).

The phase splitter mended most of the line's duty error. In the vcdl testbench it is now 9.1 to
24.2 ps where the line is in use, against 28.8 to 48.1 ps in the sweep of ``a3600cb``, and 114 ps
at 40 µA at ss_cold, against 229 ps. c2c's duty error is 1.7 to 5.5 ps where the line is in use and
13.3 ps at most over every current (37.4 ps before, at ss_cold), and its spacing error is at most
9.7 ps. dq_match's rise and fall differ by at most 30 ps. The gate is unchanged at this precision:
code 7 passes exactly the nine burst pulses at every crossing, and code 8 opens at 10.1 to 10.4
half cycles. phase_cmp's offset is at most 2.2 ps at any crossing and clk_e duty of 30 to 70 %. The
range trim found trims inside both ends at every crossing, with spans of 601 to 622 ps and largest
steps of 19.8 to 22.9 ps.

Range trim on 29a10d4
~~~~~~~~~~~~~~~~~~~~~

Commit ``29a10d4`` repeats the anchor passes until neither trim moves by more than one step, for
up to three passes. Its cells are those of ``292fa70``. The range trim alone ran on it at
ss_cold, ss_rc_low, sf and fs, four runs at a time, in 2334 CPU s (571 to 597 s a crossing). Its
decks repeated the sweep's trims and offsets through the second pass. The figures come from the
logic on the model of the line and DAC measured on the schematic at each crossing, with the path
offsets measured in place at the final trims.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ss_rc_low
     - sf
     - fs
   * - range_fail
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trims found (trim_base, trim_fs)
     - neither 0 nor 255
     - 230, 179
     - 87, 98
     - 142, 122
     - 80, 66
   * - trims of the first range trim and after each pass
     -
     - (223, 187), (230, 178), (230, 180), (230, 179)
     - (84, 104), (87, 95), (87, 98), (87, 98)
     - (133, 127), (143, 124), (142, 126), (142, 122)
     - (76, 63), (80, 66), (79, 63), (80, 66)
   * - anchor passes
     -
     - 3
     - 3
     - 3
     - 3
   * - trim move in the last pass (steps)
     -
     - 1
     - 0
     - 4
     - 3
   * - line t0 / t63 (ps)
     -
     - 631.2 / 1235.6
     - 629.2 / 1239.8
     - 626.5 / 1223.7
     - 618.0 / 1235.8
   * - line span (ps)
     - 562.5 to 687.5
     - 604.4
     - 610.7
     - 597.2
     - 617.8
   * - largest line step (ps)
     - at most 25
     - 22.0
     - 22.9
     - 22.0
     - 21.1
   * - path offset rise / fall at the final trims (ps)
     -
     - +17.4 / −3.4
     - +11.3 / −6.3
     - +28.4 / +1.5
     - +13.0 / +2.1
   * - path offset moved since the last range trim, rise / fall (ps)
     -
     - 0.0 / +0.5
     - 0.0 / 0.0
     - −0.5 / +2.0
     - −3.6 / −5.9
   * - anchor error rise / fall (ps)
     -
     - +1.1 / +0.8
     - +2.4 / −0.8
     - +1.9 / +2.9
     - −1.1 / −4.8
   * - trim step at the rising / falling anchor (ps)
     -
     - 2.45 / 0.85
     - 3.55 / 1.06
     - 3.10 / 1.02
     - 3.85 / 1.55
   * - anchor error rise / fall (trim steps)
     - at most 2
     - +0.5 / +1.0
     - +0.7 / −0.7
     - +0.6 / +2.9
     - −0.3 / −3.1
   * - t63 at trim_base 0 / 255 (ps)
     -
     - 2383 / 1177
     - 1667 / 852
     - 1890 / 956
     - 1640 / 811
   * - t0 at trim_fs 0 / 255 (ps)
     -
     - 872 / 578
     - 776 / 521
     - 806 / 526
     - 747 / 444

The runner failed sf and fs again, on the falling anchor:

- **fs ended 4.8 ps early on its falling anchor**, 3.1 trim steps of 1.5 ps, at (80, 66). The
  third pass took trim_fs back to 66, so it went 63, 66, 63 and 66 over the four range trims. The
  falling offset is the same at the same trims in both runs (+2.1 ps at (80, 66)), so the swing
  does not come from scatter in the anchor runs. From (79, 63) to (80, 66) the falling offset drops
  by 5.9 ps and the model's t0 by 5.5 ps, so the anchor measured in place moves twice as far as
  the logic expects, and each pass overshoots to the other trims. More passes would not settle fs.
- **sf ended 2.9 ps late on its falling anchor**, 2.9 trim steps of 1.0 ps, at (142, 122). The
  third pass moved trim_fs from 126 to 122, four steps, and the falling offset at the new trims was
  2.0 ps above the one that the pass ran on. The four falling offsets that sf measured (+1.2, +2.2,
  −0.5 and +1.5 ps at trim_fs 127, 124, 126 and 122) do not follow trim_fs in one direction, and
  they spread over 2.7 ps, more than the two-step limit of 2.0 ps.
- ss_cold and ss_rc_low settled, with a last move of one step and none, and both anchors within
  one trim step.

Why the falling offset depends on the trims at sf and fs was not examined.


Sweep of a3600cb
----------------

This is the sweep of commit ``a3600cb`` (schematic), run by ``make crossings`` two runs at a time.
Its cells carry the strobe delay work since the earlier sweep: the bias cell on an n-diffusion
resistor with a triode NMOS, rx_dq's trim sinks at W 1.5 µm, the line with symmetric loads, its
replica loop and a 12 µm swing reference resistor, dq_match on the line's cells, idac steering
every bit between its output and a dump, phase_cmp deciding on edges and the gate's stronger ck800
spine. idac's floors were still 56 units (trim_base) and 30 double units (trim_fs), and the anchor
runs kept device bypass.

The c2c and vcdl testbenches sweep the line current from 40 to 190 µA and judge duty and spacing
where the line's own delay lies within 560 to 1400 ps, the span that holds t0 and t63 at every
corner. dq_match runs on the current at which the line's delay is 625 ps, so its delays are those
of a trimmed line at code 0. The range trim rows come from the logic on the model of the line and
DAC measured at the crossing. The locked corners were not run with this runner. A dash marks a
figure that the run did not print.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - pad_esd capacitance (fF)
     - 180 to 220
     - 223
     - 179
     - 206
     - 196
     - 191
     - 208
   * - odt at 0.4 V (Ω)
     - 48 to 72
     - 65.6
     - 56.1
     - 56.9
     - 62.7
     - 59.3
     - 60.0
   * - bias output current (µA)
     - 14 to 26
     - 18.6
     - 21.4
     - 22.4
     - 18.3
     - 20.7
     - 20.4
   * - rx_dq delay, single-ended / differential (ps)
     - at most 250
     - 228 / 251
     - 171 / 190
     - 196 / 221
     - 173 / 187
     - 195 / 212
     - 182 / 200
   * - rx_dq peak gain
     - at least 40
     - 113
     - 32
     - 75
     - 68
     - 78
     - 74
   * - rx_dq output at VREF + 25 mV (V)
     - a rail
     - 1.71
     - 0.94
     - 1.65
     - 1.86
     - 1.76
     - 1.78
   * - rx_dq single-ended trip, out / out_b (mV)
     - inside ±25
     - −1 / −2
     - 22 / 22
     - 1 / 1
     - 0 / −2
     - 5 / 3
     - −6 / −6
   * - rx_dq trim at codes 0 / 31 (mV)
     - ±60
     - 66 / −61
     - 111 / −114
     - 99 / −98
     - 71 / −66
     - 85 / −79
     - 79 / −77
   * - rx_dq / rx_dqs supply current (mA)
     - 1.0 each
     - 0.81 / 0.97
     - 1.15 / 1.35
     - 1.07 / 1.31
     - 0.91 / 1.09
     - 0.95 / 1.15
     - 1.01 / 1.22
   * - rx_dqs duty-cycle error (ps)
     - at most 15
     - 13.9
     - 15.2
     - 16.5
     - 8.3
     - 9.6
     - 10.5
   * - vref_dac code 0 / 63 (V)
     - 0.08 / 0.33
     - 0.077 / 0.320
     - 0.075 / 0.311
     - 0.077 / 0.318
     - 0.083 / 0.345
     - 0.080 / 0.332
     - 0.080 / 0.332
   * - vref_dac settling to 1 mV (ns)
     - at most 100
     - 61
     - 43
     - 46
     - 60
     - 51
     - 54
   * - dq_match delay rise / fall at t0 (ps)
     -
     - 498 / 499
     - 437 / 467
     - 502 / 530
     - 415 / 431
     - 455 / 464
     - 433 / 460
   * - deskew range (ps)
     - at least 240 at ff (limit 200)
     - 1052
     - 434
     - 538
     - 694
     - 664
     - 586
   * - deskew largest step (ps)
     - at most 12 at ss (limit 20)
     - 17.7
     - 7.2
     - 9.0
     - 11.5
     - 11.0
     - 9.8
   * - slicer aperture (ps)
     - at most 40
     - 38.7
     - 30.0
     - 37.8
     - 20.3
     - 26.2
     - 33.1
   * - slicer clock to q (ps)
     - at most 250 at ss
     - 210
     - 162
     - 215
     - 132
     - 163
     - 170
   * - deser words (77, 178)
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
   * - deser even hold margin (ps)
     - above 0
     - 155
     - 105
     - 162
     - 81
     - 107
     - 120
   * - dqs_gate code 7 / 8 open (half cycles)
     -
     - 9.5 / 10.4
     - 9.2 / 10.2
     - 9.5 / 10.4
     - 9.2 / 10.1
     - 9.3 / 10.3
     - 9.3 / 10.2
   * - dqs_gate pulses passed at code 7 / 8
     - 9 at the code that training picks
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
   * - phase_cmp offset rise / fall at 50 % duty (ps)
     - at most 5
     - −1.9 / −1.9
     - 1.0 / 1.0
     - 1.3 / 1.3
     - −0.7 / −0.7
     - −0.1 / −0.1
     - 0.1 / 0.1
   * - phase_cmp largest offset rise / fall, 30 to 70 % duty (ps)
     - at most 5
     - 1.9 / 1.9
     - 1.0 / 1.0
     - 2.2 / 2.2
     - 0.7 / 0.7
     - 0.1 / 0.1
     - 0.1 / 0.1
   * - c2c duty-cycle error, line at 560 to 1400 ps (ps)
     - at most 10
     - 6.4
     - 6.1
     - 6.3
     - 1.9
     - 4.9
     - 3.8
   * - c2c duty-cycle error, 40 to 190 µA (ps)
     -
     - 37.4
     - 6.1
     - 7.2
     - 2.2
     - 5.2
     - 3.8
   * - c2c clk_e to clk_o spacing error, line at 560 to 1400 ps (ps)
     - ±25
     - 9.6
     - 8.4
     - 10.2
     - 6.3
     - 8.3
     - 8.3
   * - vcdl duty-cycle error, line at 560 to 1400 ps (ps)
     -
     - 48.1
     - 34.8
     - 36.1
     - 28.8
     - 31.4
     - 36.6
   * - vcdl clk_e to clk_o spacing error, line at 560 to 1400 ps (ps)
     - ±25
     - 18.5
     - 11.0
     - 20.9
     - 6.6
     - 10.2
     - 7.8
   * - trims found (trim_base, trim_fs)
     - neither 0 nor 255
     - —
     - 0, 128
     - 55, 72
     - 72, 50
     - 100, 88
     - 45, 36
   * - line t0 / t63 after range trim (ps)
     - 625 / 1250
     - — / —
     - 473 / 1202
     - 664 / 1276
     - 625 / 1263
     - 640 / 1248
     - 641 / 1274
   * - line span (ps)
     - 562.5 to 687.5
     - —
     - 728.5
     - 611.7
     - 637.9
     - 608.0
     - 633.1
   * - largest line step (ps)
     - at most 25
     - —
     - 36.0
     - 22.7
     - 19.9
     - 22.4
     - 20.8
   * - path offset rise / fall (ps)
     -
     - — / —
     - 0.8 / −17.4
     - −26.9 / −40.1
     - −12.2 / 0.3
     - 9.5 / −13.8
     - −20.9 / −15.4
   * - anchor error rise / fall (ps)
     - two trim steps
     - — / —
     - −46.6 / −168.4
     - 0.3 / 0.4
     - 0.3 / 0.0
     - 7.6 / 1.4
     - 3.0 / 0.4
   * - trim step at the rising / falling anchor (ps)
     -
     - — / —
     - 4.8 / 0.7
     - 4.0 / 1.0
     - 3.7 / 1.6
     - 3.5 / 1.1
     - 4.1 / 1.6
   * - t63 at trim_base 0 / 255 (ps)
     -
     - — / —
     - 1202 / 622
     - 1539 / 821
     - 1587 / 810
     - 1727 / 884
     - 1495 / 764
   * - t0 at trim_fs 0 / 255 (ps)
     -
     - — / —
     - 621 / 408
     - 754 / 552
     - 725 / 430
     - 768 / 517
     - 708 / 442

What failed
~~~~~~~~~~~

The runner failed the sweep on the range trim at three crossings. Every cell testbench ran and
printed all of its figures.

- **ss_cold stopped in its last anchor run.** After two passes the logic ended at trim_base 185
  and trim_fs 128. The anchor run at those trims started, with device bypass, from an operating
  point that held the line's reference at 1.69 V instead of the 0.79 V at which Mref and Rref
  settle. Both line outputs rose to vdd and ``clk_e`` never ran, so every range trim figure is
  missing. The anchor runs now go without device bypass.
- **ff_hot_low raised range_fail at trim_base 0.** The line with its new loads needs about 45 µA
  for the rising anchor there, less than the 47.0 µA that idac's 56-unit floor gives at trim_base 0
  and code 63. Code 63 at trim_base 0 gave only 1201.6 ps against a target of 1248.2 ps, and code
  0 at trim_fs 0 gave 620.7 ps against 641.4 ps, so neither anchor was in reach. The span
  (728.5 ps), the largest step (36.0 ps) and both anchor errors fail with it. The lower floors of
  ``2c77a71`` mend this.
- **sf ended 7.6 ps from its rising anchor**, more than two trim steps of 3.5 ps. The logic ended
  at (100, 88) with a span of 608.0 ps, but the rising path offset measured at the final trims was
  4.8 ps larger than the one that the logic's last range trim ran on. On ``2c77a71`` sf ends at
  (118, 106) with anchor errors of −1.7 and +0.6 ps.

The cell testbenches miss these budgets:

- rx_dq at ff_hot_low has a peak gain of 31.8 against at least 40, and ``out`` reaches only 0.94 V
  at VREF + 25 mV. The gain is lost in all three stages (the pair and loads, the stage into
  ``high_b`` and the output inverter) on fast devices at 105 °C and 1.71 V. Not mended.
- rx_dq's differential delay at ss_cold is 251.1 ps against 250 ps. The wider trim sinks added
  about 4 ps.
- The rx_dqs duty-cycle error is 15.2 ps at ff_hot_low and 16.5 ps at ss_rc_low, against 15 ps.
  The earlier sweep had 24.5 and 28.5 ps on the old bias cell.
- Pad capacitance of 223 fF at ss_cold and 179 fF at ff_hot_low, against 180 to 220 fF, as before.
- The largest deskew step is 17.7 ps at ss_cold, against the plan's 12 ps. The limit of 20 ps
  holds.
- rx_dqs draws more than 1.0 mA at every crossing but ss_cold (1.35 mA at ff_hot_low), and rx_dq at
  ff_hot_low, ss_rc_low and fs (1.15 mA at ff_hot_low).

The line's own duty error in the vcdl testbench is 28.8 to 48.1 ps where the line is in use. It
comes from the gate's output stage, whose ``out`` lags ``out_b`` by one inverter, and is not
mended. At 40 µA at ss_cold, where the line's delay is about 1.8 ns and outside the trims' range,
it reaches 229 ps in the vcdl testbench and c2c's duty error 37.4 ps.

Against the earlier sweep, the bias current now lies within 18.3 to 22.4 µA, and ``clk_o``
switches at every current at ss_cold in both the c2c and the vcdl testbench. c2c's duty error is
at most 6.4 ps and its spacing error at most 10.2 ps where the line is in use. The gate at ss_cold
opens code 8 at 10.4 half cycles, as at the other crossings, and code 7 passes exactly the nine
burst pulses at every crossing. rx_dq's trim reaches ±60 mV at every crossing (+66 and −61 mV at
ss_cold), rx_dq trips within ±25 mV at ff_hot_low (+22 mV), and dq_match's rise and fall agree
within 31 ps. The pad, ODT, VREF DAC, deskew, slicer and deserialiser figures are those of the
earlier sweep. phase_cmp's offset is at most 2.2 ps at any crossing and clk_e duty of 30 to 70 %.

Range trim of 2c77a71
---------------------

On commit ``2c77a71`` idac's trim_base floor went from 56 to 52 units and its trim_fs floor from
30 to 26 double units, and the dump floors follow them, so that both anchors at ff_hot_low lie
inside the trims. The anchor runs on this commit go without device bypass. The range trim alone
ran at the six crossings, two runs at a time, and every crossing passed with no failure listed.
The figures come from the logic on the model of the line and DAC measured on the schematic at each
crossing. A margin is the distance of a window end from its target in trim steps at that end,
computed on the same model from the run's measured tables and the path offsets at the final trims.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - range_fail
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trims found (trim_base, trim_fs)
     - neither 0 nor 255
     - 200, 146
     - 6, 22
     - 72, 90
     - 88, 66
     - 118, 106
     - 62, 52
   * - line t0 / t63 (ps)
     -
     - 668.2 / 1276.8
     - 624.5 / 1257.3
     - 660.9 / 1271.0
     - 625.0 / 1264.8
     - 636.7 / 1240.7
     - 642.1 / 1270.1
   * - line span (ps)
     - 562.5 to 687.5
     - 608.6
     - 632.8
     - 610.1
     - 639.7
     - 604.0
     - 627.9
   * - largest line step (ps)
     - at most 25
     - 21.7
     - 21.4
     - 23.0
     - 20.1
     - 22.4
     - 20.9
   * - path offset rise / fall at the final trims (ps)
     -
     - −24.1 / −40.2
     - −5.3 / −1.1
     - −19.7 / −38.3
     - −13.8 / +1.9
     - +7.7 / −11.0
     - −20.3 / −16.1
   * - anchor error rise / fall (ps)
     - two trim steps
     - +0.7 / +1.4
     - +3.1 / −0.6
     - +2.6 / −1.1
     - +0.3 / +1.2
     - −1.7 / +0.6
     - −0.1 / +1.2
   * - trim step at the rising / falling anchor (ps)
     -
     - 2.74 / 0.96
     - 5.22 / 1.88
     - 3.85 / 0.96
     - 3.72 / 1.73
     - 3.44 / 1.05
     - 4.22 / 1.68
   * - t63 at trim_base 0 / 255 (ps)
     -
     - 2262.6 / 1143.3
     - 1289.3 / 639.6
     - 1628.6 / 843.9
     - 1672.7 / 835.7
     - 1837.8 / 910.3
     - 1594.4 / 783.8
   * - t0 at trim_fs 0 / 255 (ps)
     -
     - 879.3 / 587.6
     - 670.2 / 416.2
     - 785.8 / 555.5
     - 770.7 / 436.1
     - 800.2 / 523.5
     - 747.0 / 449.1
   * - rising margin at trim_base 0 / 255 (steps)
     -
     - 110 / 61
     - 6 / 555
     - 56 / 299
     - 72 / 256
     - 82 / 196
     - 49 / 331
   * - falling margin at trim_fs 0 / 255 (steps)
     -
     - 97 / 137
     - 20 / 532
     - 64 / 268
     - 53 / 325
     - 74 / 203
     - 43 / 393
   * - code 63 current at trim_base 0 / at the trims found (µA)
     -
     - 34.4 / 65.2
     - 43.7 / 44.9
     - 44.6 / 58.5
     - 37.9 / 52.9
     - 41.1 / 63.2
     - 41.1 / 52.5

At ff_hot_low the logic ends at trim_base 6, and t63 at trim_base 0 lies 6 trim steps (about
35 ps) over its target, the smallest margin at any crossing. At ss_cold, code 63 at trim_base 0
now gives 34.4 µA, below the 35 µA from which the line is usable, but the logic ends at trim_base
200 (65.2 µA) there and its search starts at 128.

Neither run used the cells as merged. The cell testbenches were not run again on the new floors
or on the line's faster replica loop of commit ``890ea4e`` (its DC table moved by less
than 1 %), which the vcdl, c2c and dq_match testbenches carry. The range trim was not run again
with anchor runs of 12 periods, since both runs above read each anchor from a transient of five
periods after the first two.

Earlier sweep of bae6a10
------------------------

This is the sweep of commit ``bae6a10`` on the cells before the strobe delay was changed for the
crossings. Its range trim rows come from the SAR on transistors that the runner no longer runs.
The sweep of ``a3600cb`` above supersedes it, and it is kept for comparison.

The sweep took 16 500 CPU seconds for the six crossings, three runs at a time, against 10 082 s
for the sweep of commit ``1808752``. The range trim search took 11 028 s of it (1570 to 2190 s a
crossing, the lowest at ss_cold, where the search stopped early), and the other testbenches took
860 to 950 s a crossing. The sweep was paused while CI ran, so its wall time is not a measure of
the runs.

The figures below come from the sweep of commit ``bae6a10`` (schematic), which carries the byte's
clock load on the strobe, the resized c2c and its copy in phase_cmp's replica, the larger deskew
units, the interlocked dq_match, the retimed gate and idac's fs mirror at 1/24. The locked corners
were not run again with this runner, so the table has no tt, ss or ff columns. Some locked-corner
figures of these cells are in the failure notes. The lane, recal and offset benches were not run
at the crossings. dq_match runs at the tt trims (103, 117) at every crossing, so its delays are not
those of a trimmed line. The range trim testbench and the c2c and vcdl testbenches carry the
byte's strobe load. A dash marks a figure that the run did not print. The runner failed this
sweep on five runs, the trim search, c2c and vcdl at ss_cold and front_end at ff_hot_low and
ss_rc_low, and each of them is explained below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - pad_esd capacitance (fF)
     - 180 to 220
     - 223
     - 179
     - 206
     - 196
     - 191
     - 208
   * - odt at 0.4 V (Ω)
     - 48 to 72
     - 65.6
     - 56.1
     - 56.9
     - 62.7
     - 59.3
     - 60.0
   * - bias output current (µA)
     - 14 to 26
     - 15.6
     - 28.7
     - 30.0
     - 15.6
     - 20.5
     - 20.6
   * - rx_dq delay, single-ended / differential (ps)
     - at most 250
     - 231 / 254
     - 167 / 187
     - 192 / 218
     - 173 / 187
     - 191 / 209
     - 179 / 196
   * - rx_dq peak gain
     - at least 40
     - 106
     - 31
     - 71
     - 65
     - 77
     - 73
   * - rx_dq output at VREF + 25 mV (V)
     - a rail
     - 1.71
     - 0.40
     - 1.19
     - 1.86
     - 1.75
     - 1.78
   * - rx_dq single-ended trip, out / out_b (mV)
     - inside ±25
     - −2 / −3
     - 42 / 42
     - 20 / 20
     - −1 / −2
     - 7 / 5
     - −5 / −5
   * - rx_dq trim at codes 0 / 31 (mV)
     - ±60
     - 38 / −36
     - no trip / −101
     - no trip / no trip
     - 45 / −42
     - 61 / −57
     - 54 / −52
   * - rx_dq supply current (mA)
     - 1.0
     - 0.73
     - 1.46
     - 1.36
     - 0.82
     - 0.98
     - 1.05
   * - rx_dqs duty-cycle error (ps)
     - at most 15
     - 13.1
     - 24.5
     - 28.5
     - 8.3
     - 9.5
     - 10.5
   * - vref_dac code 0 / 63 (V)
     - 0.08 / 0.33
     - 0.077 / 0.320
     - 0.075 / 0.311
     - 0.077 / 0.318
     - 0.083 / 0.345
     - 0.080 / 0.332
     - 0.080 / 0.332
   * - vref_dac settling to 1 mV (ns)
     - at most 100
     - 61
     - 43
     - 46
     - 60
     - 51
     - 54
   * - dq_match delay rise / fall (ps)
     -
     - 583 / 572
     - 412 / 440
     - 517 / 548
     - 394 / 406
     - 554 / 530
     - 425 / 450
   * - deskew range (ps)
     - at least 240 at ff (limit 200)
     - 1052
     - 434
     - 538
     - 694
     - 664
     - 586
   * - deskew largest step (ps)
     - at most 12 at ss (limit 20)
     - 17.7
     - 7.2
     - 9.0
     - 11.5
     - 11.0
     - 9.8
   * - slicer aperture (ps)
     - at most 40
     - 38.7
     - 30.0
     - 37.8
     - 20.3
     - 26.2
     - 33.1
   * - slicer clock to q (ps)
     - at most 250 at ss
     - 210
     - 162
     - 215
     - 132
     - 163
     - 170
   * - deser words (77, 178)
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
     - 77, 178
   * - deser even hold margin (ps)
     - above 0
     - 155
     - 105
     - 162
     - 81
     - 107
     - 120
   * - dqs_gate code 7 / 8 open (half cycles)
     -
     - 9.5 / 12.4
     - 9.2 / 10.2
     - 9.5 / 10.5
     - 9.2 / 10.1
     - 9.3 / 10.2
     - 9.3 / 10.2
   * - dqs_gate pulses passed at code 7 / 8
     - 9 at the code that training picks
     - 9 / 9
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
     - 9 / 10
   * - phase_cmp offset rise / fall (ps)
     - at most 5
     - 2.1 / 1.5
     - 0.9 / 0.9
     - 0.3 / 0.3
     - 2.1 / 2.1
     - 1.5 / 1.5
     - 1.5 / 1.5
   * - c2c duty-cycle error, 40 to 90 µA (ps)
     - at most 10
     - 13.6 (no clk_o at 40 µA)
     - 6.3
     - 11.0
     - 2.4
     - 16.3
     - 4.2
   * - clk_e to clk_o spacing error at 40 µA (ps)
     - ±25
     - no clk_o edge
     - 7.9
     - 46.9
     - 7.8
     - 38.8
     - 24.9
   * - clk_e to clk_o spacing error at 90 µA (ps)
     - ±25
     - −15.7
     - −9.9
     - −21.2
     - −2.2
     - −6.5
     - −9.8
   * - trims found (trim_base, trim_fs)
     - neither 0 nor 255
     - 0, 127
     - 90, 62
     - 87, 86
     - 96, 58
     - 120, 71
     - 88, 67
   * - line t0 / t63 after range trim (ps)
     - 625 / 1250
     - 590 / 1473
     - 646 / 1254
     - 653 / 1226
     - 630 / 1241
     - 548 / 1167
     - 650 / 1250
   * - line span (ps)
     - 562.5 to 687.5
     - 883
     - 608
     - 574
     - 611
     - 619
     - 599
   * - largest line step (ps)
     - at most 25
     - 32.7
     - 19.1
     - 17.3
     - 18.5
     - 17.1
     - 18.9
   * - path offset rise / fall (ps)
     -
     - — / —
     - −3 / −22
     - 22 / −28
     - 10 / −3
     - 83 / 78
     - 3 / −25
   * - t63 at trim_base 0 / 255 (ps)
     - 625 to 1875
     - — / —
     - 1619 / 891
     - 1480 / 927
     - 1618 / 884
     - 1588 / 891
     - 1585 / 900
   * - t0 at trim_fs 0 / 255 (ps)
     - 0 to 1250
     - — / —
     - 820 / 405
     - 860 / 460
     - 797 / 359
     - 764 / 253
     - 828 / 422

Misses at the crossings
~~~~~~~~~~~~~~~~~~~~~~~

The strobe path is still where the crossings hurt, and ss_cold is now the worst of them. The
figures are compared with the old sweep on the cells of commit ``1808752``.

- **Range trim fails at ss_cold.** The trim_base search reads "early" at every trial and ends at
  trim_base 0, the end of the trim. The line then runs t0 = 590 ps and t63 = 1473 ps at
  trim_fs 127, a span of 883 ps against 562.5 to 687.5 ps and a largest step of 32.7 ps (code 62
  to 63) against 25 ps. The logic would raise ``range_fail`` for a search that ends at either end,
  but the testbench does not check for it. The path offset at code 63 was not computed, because one
  of the measurements behind it failed, and ``trim_search.py`` stopped there with a Python error
  before the fall offset and the window trials. Which measurement failed, and why the comparator
  reads early down to trim_base 1 while t63 at trim_base 0 is 223 ps past its target, was not
  examined. The old sweep found the opposite error here (a span of 512 ps at trims 139 and 139).
  On the new cells the crossing has gone from a short span to a failed trim.
- **clk_o lost at low line current at ss_cold.** In the c2c testbench at 40 µA no ``clk_o`` edge is
  found, and ``clk_e`` rises 559 ps and falls 938 ps after the line's crossings. At 60 and 90 µA
  both phases switch. The old sweep lost ``clk_o`` above about code 56 at the trims it found, so
  this finding still stands. The vcdl testbench also finds no ``clk_o`` edge at 40 µA, where the
  line's swing is 0.35 V. The c2c testbench's duty figure (13.6 ps) leaves the 40 µA run out, so
  it understates the miss.
- **Anchors 80 ps early at sf.** The runaway of the old sweep is gone. The search ends at
  trim_base 120 and trim_fs 71, with a span of 619 ps and a largest step of 17.1 ps. Both anchors
  sit early, though, at t0 = 548 ps and t63 = 1167 ps against 625 and 1250 ps, with a path offset
  of +83 ps (rise) and +78 ps (fall). The old sweep saw +134 and +126 ps at its first trial. The
  cause of the remaining offset was not examined.
- **c2c duty-cycle error above 10 ps.** It is 13.6 ps at ss_cold (``clk_e`` at 60 µA), 11.0 ps at
  ss_rc_low (``clk_e`` at 40 µA) and 16.3 ps at sf (``clk_o`` at 40 µA). c2c had no testbench of
  its own in the old sweep.
- **Gate at ss_cold.** At code 8 the gate opens 12.4 half cycles after ``read_en`` against 10.1 to
  10.5 at the other crossings, and its first output edge comes 1635 ps after the first strobe edge
  (242 to 382 ps elsewhere), so the first strobe pulse is not passed. Code 4 opens about two half
  cycles late in the same way, while code 7 opens at 9.5 half cycles, close to the other
  crossings. The cause was not examined. At code 8 the gate closes 240 to 380 ps after the first
  chatter edge at every crossing and passes it (10 pulses, or 9 at ss_cold with the first strobe
  pulse lost). Code 7 passes exactly the nine burst pulses at every crossing, and the failure notes
  place its close before the chatter at the locked corners too, so code 8's count alone is no
  longer a miss.

The bias current and the receivers still miss at the two hot crossings with low resistors:

- The bias reference gives 28.7 µA at ff_hot_low and 30.0 µA at ss_rc_low, against 20 µA ±30 %,
  as in the old sweep (the cell has not changed). Its degeneration resistor is a kit poly
  resistor, so the current follows the resistor corner. rx_dq then draws 1.46 and 1.36 mA, and
  rx_dqs 1.71 and 1.63 mA.
- rx_dq does not resolve +25 mV at ff_hot_low. Both outputs trip at +42 mV, ``out`` reads 0.40 V
  with VREF + 25 mV, and the peak gain is 31 against at least 40. At ss_rc_low both outputs trip
  at +20 mV, inside ±25 mV, but ``out`` reaches only 1.19 V at VREF + 25 mV. The old sweep had
  +38 / −42 mV and 0.20 V at ff_hot_low, and +26 / −27 mV and 0.78 V at ss_rc_low, before the
  receiver got its single decision chain. The trim sweep finds no trip within 0.1 to 0.3 V at
  code 0 at either crossing, nor at code 31 at ss_rc_low, so the trim figures there are void. How
  the bias current sets this offset was not examined.
- The rx_dqs duty-cycle error is 24.5 ps at ff_hot_low and 28.5 ps at ss_rc_low, against 15 ps,
  unchanged from the old sweep.

Smaller misses:

- rx_dq delay at ss_cold is 231 ps single-ended and 254 ps differential, against 250 ps. The old
  sweep had 264 and 262 ps.
- The rx_dq trim spans only +38 and −36 mV at ss_cold, short of ±60 mV and of the ±40 mV of
  per-bit offset that the calibration must take. It spans +45 and −42 mV at ff_rc_high and +54 and
  −52 mV at fs. The old sweep had +43 and −40 mV at ss_cold.
- Pad capacitance of 223 fF at ss_cold and 179 fF at ff_hot_low, against 180 to 220 fF, as before.
- Strobe spacing error beyond ±25 ps at 40 µA in the vcdl testbench. It is 46.9 ps at ss_rc_low
  (65.1 ps in the old sweep), close to the locked ss, and 38.8 ps at sf, where the old sweep had
  16.7 ps, so sf is a new miss. fs reaches 24.9 ps. At 90 µA every crossing that switches is
  within ±25 ps.
- Largest deskew step of 17.7 ps at ss_cold, against the plan's 12 ps. The limit of 20 ps holds.
  The larger units raised it from 12.2 ps in the old sweep.

dq_match's rise and fall, 108 ps apart at ff_hot_low and 102 ps at ss_rc_low in the old sweep,
are now 28 and 31 ps apart (at most 31 ps at any crossing), so that miss is gone. ff_rc_high and
fs show no miss of their own apart from the trim range above. The deserialiser, slicers, phase
comparator, ODT and deskew range meet their budgets at every crossing. Every SAR window trial
that ran stays within T/2 of its target. The VREF DAC's levels scale with the supply (0.075 to
0.311 V at 1.71 V and ff_hot_low, 0.083 to 0.345 V at 1.89 V), as they do at the locked ss and
ff. The pad's DC high level follows the driver in the same way (0.37 to 0.43 V), so the trained
VREF still has room at both ends.

Testbench faults
~~~~~~~~~~~~~~~~

The sweep also shows faults in the testbenches and the runner:

- ``bias.sp``, ``front_end.sp``, ``pad_odt.sp`` and ``vref_dac.sp`` still do not set
  ``num_threads=1`` (read in the decks, since the logs do not show it). The runner sets
  ``OMP_NUM_THREADS=1``.
- In ``front_end.sp`` the eighth DQ edge still lies beyond the run at every crossing. The failed
  measurement keeps the seventh edge's value, so the loop counts that edge twice.
- ``front_end.sp`` prints a number for the trim at code 0 when no trip was found. At ff_hot_low
  and ss_rc_low the undefined trip reads as 0 V, so it prints −242 and −220 mV, the code-16 trip
  with its sign turned. The runner fails both runs on the error message, but the printed figure
  itself looks valid.
- ``trim_search.py`` still stops on a failed measurement with a Python error instead of reporting a
  range failure (at ss_cold). A search that ends at an end of a trim or far from its target still
  passes unnoticed, because the testbench does not check for either.
- The c2c testbench takes its worst duty and spacing over the currents that gave a figure, so a
  current at which a phase stops switching drops out of the printed worst case (40 µA at
  ss_cold). The runner fails the run on the expression error that follows.
- The runner keeps only the first number of a figure that prints several on one line, so
  ``steps`` in ``figures.json`` holds only the first step of the line.

Mended after the sweep of ``bae6a10`` (commit ``1b7f804``), each deck run again only where it says:

- ``bias.sp``, ``front_end.sp``, ``pad_odt.sp`` and ``vref_dac.sp`` set ``num_threads=1``.
- ``front_end.sp`` measures six DQ edges of each sign, the ones the run holds, clears each
  measure's vector before it, and divides the duty sum by the edges counted. Each trim trip starts
  at -1 V, and a code without a trip prints ``no_trip``, which the runner fails as garbled. Run at
  tt and ff_hot_low: tt prints +56.7 / -53.1 mV for codes 0 and 31; ff_hot_low prints ``no_trip``
  for code 0 and fails, where it printed -242 mV before. The comparisons first used ``>``, which a
  control line takes for an output redirection (it wrote a file named ``0``); they use ``gt``.
- The c2c testbench starts every crossing at -1 s and counts a current whose measures do not all
  find their crossing as one where a phase stops switching; with fewer than three currents it
  prints ``phase_stopped`` in place of the worst figures. Run at tt and ss_cold: tt prints a worst
  duty of 1.7 ps; ss_cold reports 40 µA as stopped and fails, where it printed the worst of the
  other two before.
- ``trim_search.py`` stops a corner's search at a trial without a comparator level and prints
  where, prints ``range_fail`` when a search ends at 0 or 255, and prints ``missing`` for a figure
  whose trial measured nothing, which the runner fails. Run at ss_cold (2306 CPU s): trim_base
  0, trim_fs 127, ``range_fail = 1``, t0 589.7 and t63 1472.8 ps, all ten steps printed (largest
  32.7 ps), and ``path_offset_rise = missing``, where the search stopped with a Python error
  before. A search that ends far from its target without reaching an end of its trim is still not
  checked.
- The runner keeps every number of a figure printed as several, and fails a figure that carries a
  word or a number that is not finite (unit tests in ``tests/test_crossings.py``).
