Corner crossings
================

The locked corners move every variable together. tt is 1.80 V and 25 °C, ss is 1.71 V and 105 °C
with resistors and capacitors high, and ff is 1.89 V and −20 °C with both low. The specification
allows any mix of the kit's five process corners, 1.71 to 1.89 V, −20 to 105 °C and either
resistor and capacitor corner, and some blocks are worst at a mix that none of the locked corners
reaches. We run every block testbench once at a small set of such crossings, outside CI, and hold
each figure to the plan's budget. The locked corners are unchanged. Every figure here comes from
the schematic (no block is drawn yet).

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
each testbench in ``benches/cells`` once at each crossing, two ngspice runs at a time, into
``build/crossings/<crossing>/``. ``trim.sp`` is a single trial of the range trim, so the SAR search
``trim_search.py`` runs in its place, with its window check. Every log is kept.
``build/crossings/figures.json`` collects each run's ``name = value`` figures, its CPU time and its
failed measurements. The target exits non-zero when a run fails, prints an error or a figure
without a number, or misses a figure that another crossing printed. Some testbenches probe past
their last edge (the gate's pulse count on purpose, the receiver's eighth edge by mistake), so a
failed measurement is listed and does not by itself fail the sweep.

The sweep of commit ``1808752`` took 10 082 CPU seconds for the six crossings, 87 minutes of
wall time at two runs at a time. The range trim search alone took 6352 s (about 1060 s a
crossing), and the other testbenches took 590 to 650 s a crossing.

Results
-------

Figures from that sweep, schematic. The tt, ss and ff columns come from the same runner at the
locked corners, for comparison. The lane, recal and offset benches were not run at the crossings.
dq_match runs at the tt trims (103, 117) at every crossing, so its delays are not those of a
trimmed line. The range trim testbench carries one bit's strobe load (60 and 40 fF), not the
byte's. A dash marks a figure that the run did not print.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - pad_esd capacitance (fF)
     - 180 to 220
     - 200
     - 231
     - 171
     - 223
     - 179
     - 206
     - 196
     - 191
     - 208
   * - odt at 0.4 V (Ω)
     - 48 to 72
     - 59.6
     - 70.5
     - 49.5
     - 65.6
     - 56.1
     - 56.9
     - 62.7
     - 59.3
     - 60.0
   * - bias output current (µA)
     - 14 to 26
     - 20.6
     - 20.7
     - 22.4
     - 15.6
     - 28.7
     - 30.0
     - 15.6
     - 20.5
     - 20.6
   * - rx_dq differential delay (ps)
     - at most 250
     - 212
     - 254
     - 176
     - 262
     - 187
     - 227
     - 202
     - 217
     - 209
   * - rx_dq peak gain
     - at least 40
     - 129
     - 156
     - 95
     - 143
     - 64
     - 114
     - 115
     - 129
     - 125
   * - rx_dq output at VREF + 25 mV (V)
     - a rail
     - 1.77
     - 1.67
     - 1.82
     - 1.71
     - 0.20
     - 0.78
     - 1.88
     - 1.75
     - 1.77
   * - rx_dq single-ended trip, out / out_b (mV)
     - inside ±25
     - 11 / -11
     - 11 / -11
     - 12 / -12
     - 10 / -10
     - 38 / -42
     - 26 / -27
     - 5 / -5
     - 13 / -13
     - 9 / -9
   * - rx_dq trim at codes 0 / 31 (mV)
     - ±60
     - 62 / -58
     - 74 / -71
     - 62 / -58
     - 43 / -40
     - no trip in 0.1 to 0.3 V
     - 92 / -92
     - 50 / -47
     - 67 / -63
     - 59 / -56
   * - rx_dq supply current (mA)
     - 1.0
     - 1.09
     - 1.09
     - 1.21
     - 0.78
     - 1.52
     - 1.50
     - 0.86
     - 1.04
     - 1.13
   * - rx_dqs duty-cycle error (ps)
     - at most 15
     - 10.5
     - 15.9
     - 5.6
     - 13.1
     - 24.5
     - 28.5
     - 8.3
     - 9.5
     - 10.5
   * - vref_dac code 0 / 63 (V)
     - 0.08 / 0.33
     - 0.080 / 0.332
     - 0.076 / 0.316
     - 0.084 / 0.347
     - 0.077 / 0.320
     - 0.075 / 0.311
     - 0.077 / 0.318
     - 0.083 / 0.345
     - 0.080 / 0.332
     - 0.080 / 0.332
   * - vref_dac settling to 1 mV (ns)
     - at most 100
     - 52
     - 66
     - 41
     - 61
     - 43
     - 46
     - 60
     - 51
     - 54
   * - dq_match delay rise / fall (ps)
     - 
     - 431 / 478
     - 463 / 565
     - 382 / 413
     - 602 / 560
     - 353 / 461
     - 463 / 565
     - 382 / 413
     - 528 / 492
     - 401 / 465
   * - deskew range (ps)
     - at least 240 at ff (limit 200)
     - 419
     - 704
     - 246
     - 745
     - 282
     - 349
     - 484
     - 450
     - 396
   * - deskew largest step (ps)
     - at most 12 at ss (limit 20)
     - 6.9
     - 11.7
     - 4.0
     - 12.2
     - 4.6
     - 5.8
     - 7.9
     - 7.4
     - 6.6
   * - slicer aperture (ps)
     - at most 40
     - 29.4
     - 37.8
     - 20.3
     - 38.7
     - 30.0
     - 37.8
     - 20.3
     - 26.2
     - 33.1
   * - slicer clock to q (ps)
     - at most 250 at ss
     - 165
     - 215
     - 132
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
     - 77, 178
     - 77, 178
     - 77, 178
   * - deser even hold margin (ps)
     - above 0
     - 111
     - 162
     - 81
     - 155
     - 105
     - 162
     - 81
     - 107
     - 120
   * - dqs_gate code 8 open (half cycles)
     - 
     - 9.0
     - 9.5
     - 8.7
     - 9.6
     - 8.8
     - 9.5
     - 8.7
     - 8.9
     - 9.1
   * - dqs_gate pulses passed at code 8
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
   * - phase_cmp offset rise / fall (ps)
     - at most 5
     - 0.3 / 0.3
     - 3.2 / 2.6
     - 0.3 / -0.3
     - 3.2 / 2.6
     - -1.5 / -2.0
     - -3.2 / -3.8
     - 2.1 / 2.1
     - 1.5 / 0.9
     - -0.3 / -0.3
   * - clk_e to clk_o spacing error at 40 µA (ps)
     - ±25
     - 16.1
     - 65.0
     - -7.8
     - no clk_o edge
     - -3.9
     - 65.1
     - -7.9
     - 16.7
     - 13.4
   * - clk_e to clk_o spacing error at 90 µA (ps)
     - ±25
     - -12.4
     - -20.1
     - -9.3
     - -22.0
     - -13.9
     - -20.2
     - -9.3
     - -15.7
     - -12.1
   * - trims found (trim_base, trim_fs)
     - neither 0 nor 255
     - 103, 117
     - 61, 117
     - 108, 111
     - 139, 139
     - 86, 99
     - 75, 132
     - 100, 101
     - 140, 229
     - 88, 106
   * - line t0 / t63 after range trim (ps)
     - 625 / 1250
     - 634 / 1216
     - 704 / 1288
     - 611 / 1215
     - 574 / 1086
     - 669 / 1278
     - 672 / 1252
     - 634 / 1239
     - 359 / 1125
     - 665 / 1258
   * - line span (ps)
     - 562.5 to 687.5
     - 582
     - 585
     - 605
     - 512
     - 609
     - 580
     - 606
     - 766
     - 593
   * - largest line step (ps)
     - at most 25
     - 17.7
     - 17.4
     - 18.2
     - 14.8
     - 18.6
     - 17.6
     - 17.9
     - 24.5
     - 18.3
   * - path offset rise / fall (ps)
     - 
     - 35 / -8
     - -35 / -77
     - 34 / 14
     - 165 / 52
     - -28 / -46
     - -6 / -50
     - 13 / -7
     - 127 / —
     - -10 / -41

Misses at the crossings
-----------------------

The strobe path is where the crossings hurt. Three findings break the range trim or the strobe
itself, and none of them shows at the locked corners.

- **Line span at ss_cold.** The trim finds t0 = 574 ps and t63 = 1086 ps, a span of 512 ps against
  562.5 to 687.5 ps. The replica leaves +165 ps of path offset on the rising anchor and +52 ps on
  the falling one. phase_cmp's copy of c2c sees CMOS levels, while the real c2c sees the line's CML
  swing (0.37 V at code 63). This is the open anchor error of the failure notes. At the locked ss
  the anchors miss by +79 ps (t0) and +39 ps (t63), and at ss_cold by −51 ps and −164 ps, so on
  slow silicon t63 moves about 200 ps between 105 °C and −20 °C.
- **clk_o lost above about code 56 at ss_cold.** At the trims found, ``clk_o`` peaks at 0.23 V at
  code 63, 0.57 V at code 61 and 1.47 V at code 56, and switches fully at code 48 and below. We
  measured this in trial decks of the sweep with ``clk_e``, ``clk_o`` and the line output added.
  In the vcdl testbench at 40 µA no ``clk_o`` edge is found. Without ``clk_o`` the odd slicer and
  div4 stop, so a centring sweep or a recalibration that reaches the top codes loses the odd bits
  and the word clock.
- **Range trim at sf.** At the first trim_fs trial the path offset is +134 ps (rise) and +126 ps
  (fall). The comparator reads "late" while the line at code 0 already runs 518 ps against its
  625 ps target, so the search raises the current up to trim_fs 229. At that current c2c stops switching (``clk_e`` below 30 mV). The result is
  t0 = 359 ps, a span of 766 ps and a largest step of 24.5 ps, with no range failure raised.
  ``trim_search.py`` then stops on the missing falling path offset.

The bias current and the receivers miss at the two hot crossings with low resistors:

- The bias reference gives 28.7 µA at ff_hot_low and 30.0 µA at ss_rc_low, against 20 µA ±30 %.
  Its degeneration resistor is a kit poly resistor, so the current follows the resistor corner.
  rx_dq then draws 1.5 mA, and rx_dqs 1.6 to 1.7 mA.
- rx_dq does not resolve +25 mV there. Its single-ended outputs trip at +38 and −42 mV at
  ff_hot_low and at +26 and −27 mV at ss_rc_low, and ``out`` reads 0.20 V and 0.78 V with
  VREF + 25 mV. At ff_hot_low the trim sweep finds no trip within 0.1 to 0.3 V at codes 0 and 31,
  so the testbench's trim figures there are void.
- The rx_dqs duty-cycle error is 24.5 ps at ff_hot_low and 28.5 ps at ss_rc_low, against 15 ps.

Smaller misses repeat the locked corners' open entries:

- rx_dq delay of 264 ps (262 ps differential) at ss_cold, against 250 ps.
- Pad capacitance of 223 fF at ss_cold and 179 fF at ff_hot_low, against 180 to 220 fF.
- Strobe spacing error beyond ±25 ps. It is 65 ps at 40 µA at ss_rc_low, as at ss, since the line
  and c2c carry no kit resistor or capacitor. In trial decks at code 0 it is −39 ps at ss_cold and
  −34 ps at ss.
- dq_match rise and fall 108 ps apart at ff_hot_low and 102 ps at ss_rc_low (102 ps at ss).
- Largest deskew step of 12.2 ps at ss_cold, against the plan's 12 ps. The limit of 20 ps holds.

ff_rc_high and fs show no miss of their own. The deserialiser, slicers, gate, phase comparator,
ODT and deskew range meet their budgets at every crossing. The VREF DAC's levels scale with the supply (0.075 to 0.311 V at 1.71 V and
ff_hot_low, 0.083 to 0.345 V at 1.89 V), as they do at the locked ss and ff. The pad's DC level
follows the driver in the same way, so the trained VREF still has room at both ends.

Testbench faults
----------------

The sweep also showed faults in the testbenches themselves:

- ``bias.sp``, ``front_end.sp``, ``pad_odt.sp`` and ``vref_dac.sp`` do not set ``num_threads=1``.
  Run by hand, front_end used 1.6 cores. The runner sets ``OMP_NUM_THREADS=1``.
- In ``front_end.sp`` the eighth DQ edge lies beyond the run at every corner. The failed
  measurement keeps the seventh edge's value, so the loop counts that edge twice.
- ``trim_search.py`` stops on a failed measurement with a Python error instead of reporting a
  range failure, and a search that converges far from its target passes unnoticed.
