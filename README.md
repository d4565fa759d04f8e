# wandqs

wandqs is the read side of an LPDDR4-style DRAM PHY in SKY130 at 1.8 V. A lane is one DQ bit and the
DQS strobe at 1.6 Gb/s, built from transistors: pad and ODT, receivers against a trained VREF, a
strobe gate trained on the preamble, a delay line of symmetric-load cells whose range is anchored to
the controller's 800 MHz clock by a transistor phase comparator, per-bit deskew, two StrongARM
slicers and a deserialiser. The strobe carries the clock load of a whole byte. The training logic
is SystemVerilog for a byte of eight DQ bits sharing one strobe, and a bit-by-bit Python model of
that byte stands in for the analog side when the logic is simulated.

```
DQ ─ pad_esd ─ odt ─ rx_dq ─ dq_match ─ deskew ─┬─ slicer_e (clk_e) ─┐
            vref_dac ─┘                          └─ slicer_o (clk_o) ─┴─ deser ─ q[7:0] @ 200 MHz ─ wandqs_byte
DQS_t/c ─ pad_esd ─ odt ─ rx_dqs ─ dqs_gate ─ vcdl ─ c2c ─ clk_e / clk_o ─ div4 (clk_o) ─ clk_div
                       ck800 ─┘        └ idac (code, trim_base, trim_fs; i0 to dq_match)
ck800 ─ replica of the gate multiplexer and c2c ─ phase_cmp (clk_e against it) ─ late
bias ─ rx_dq, rx_dqs, idac
```

The range trim runs in a refresh window with the strobe gate in calibration mode, so the line carries
ck800. A successive-approximation search of `trim_base` at code 63 lines `clk_e` up with the next
rising edge of ck800, and a search of `trim_fs` at code 0 lines it up with the falling edge half a
period earlier. The line then spans one UI over its 64 codes at every corner, so a code is a fixed
fraction of a UI.

## Training

The sequencer in `rtl/` trains the byte in this order: range trim, offset calibration of every
receiver (5-bit trim, one successive approximation per bit on the slicer's decisions with the input
tied to VREF), gate training on `pre`, strobe centring, VREF search on the PRBS7 checker, per-bit
deskew and a second centring. The deskew aims every bit's eye centre at the line's middle code, so it
takes the byte's common offset between data and strobe as well as each bit's own skew, and the
second centring leaves the line near code 32 with room to track either way. Every step has a
time-out counted in word-clock cycles and a flag in the registers. The centring turns the two eye
edges into delays through the line's delay table, which the controller loads after the range trim,
so the chosen code is the centre in time and not in codes. Each training read carries eight words
of PRBS7 a bit, a whole period, so every bit sees the pattern's longest runs of ones and zeros. In
refresh windows the logic tracks the range trim (a trim moves one step, and only when 12 of 16
comparator decisions agree) and re-centres by probing ±3 codes around each recorded edge.

Words reach the controller through a read FIFO of depth 8 from the divided strobe to the word
clock. `read_valid` marks each word once, with the word on `read_data` in that cycle, and
`read_pop` acknowledges the marked words in order, in the same cycle or later, so a controller that
registers `read_valid` before it pops keeps the full rate. The widen's write enable is latched on
the gate-open pulse in the static preamble and cleared at once by `cal_en` and `rx_cal`. A
recalibration window or a training run starts only on an idle read path, once `read_en` has been
low for the read latency and the FIFO is empty, and `window_pending` is high while a window waits.
Every clock crossing goes through a flop synchroniser (`wandqs_sync`, two stages by default) or a
reset synchroniser (`wandqs_reset_sync`), and the strobe domain's reset is released only while its
clock is stopped.

The model (`wandqs/model.py`) sums shifted pulse responses of the channel for every bit, with
crosstalk from its neighbours, and samples them at each slicer's instant through the line's delay
against its DAC current, the deskew table, the receiver's rise and fall delays, the strobe's duty
error and the slicer's aperture. It adds seeded random jitter of 3 ps rms on each strobe edge,
shared by the eight bits that sample on it, 2 mV rms of noise on each decision, 2 ps rms on each
phase comparator decision and a 10 mV spread of receiver offsets, because the devices are silent
in a transient simulation. Every error count from the model is an estimate under those terms.
The blocks, lane and recal benches measure the model's parameters on the transistor blocks at
their own corner, then run the real RTL in Icarus under cocotb with the model in the loop. The
lane takes its codes from the logic's registers and runs once on transistors with them.

Every code on transistors comes from the logic, the two range trims included. phase_cmp decides
on the rising edge of `clk_e` against the replica edge, so its offsets come from its own deck,
driven through c2c's output stage into the byte's load. After the first training, the strobe
path runs in calibration mode at the logic's trims, one transient for each anchor (code 63 on
ck800's rising edge, code 0 with `sel_fall`), and the waveforms give the path offset outside the
line. The model takes it, and the logic trains again, once more if a trim moved by more than a
step. The blocks bench also runs the range trim on the transistor strobe path in calibration
mode, in one transient from one operating point: an ngspice control loop that mirrors the
sequencer's search sets each trial's trims from the majority of four decisions of `late` after
six ck800 periods of settling. Its trims must lie within one step of the logic's on the model
(`trim_check`). The DRAM model drives the strobe 2.5 ns after the read command at tt, 3.5 ns at
ss and 1.5 ns at ff, the middle and the two ends of the tDQSCK range, and the model's training
uses the same figure.

## Registers

The byte's logic (`wandqs_byte`) is controlled from a synchronous register bus on the word clock.
A read returns its data in the cycle after `reg_read`. Codes are written as overrides and read back
as the codes in use, which are the trained ones unless the override bit of that code is set.

| Address | Name | Bits | Access | Contents |
|---|---|---|---|---|
| 0x00 | MODE | 2:0 | read/write | read mode (0), recalibration in refresh windows (1), PRBS checker counting (2) |
| 0x01 | COMMAND | 3:0 | write | start training (0), run a window (1), clear the flags (2), restart the checker (3) |
| 0x02 | STATUS | 11:0 | read | busy (0), trained (1), window running (2), current step (7:4), step in which the last run stopped (11:8) |
| 0x03 | FLAG | 12:0 | read, write 1 to clear | sticky flags, below |
| 0x04 | STEP_ENABLE | 6:0 | read/write | range trim, offset calibration, gate, centring, VREF, deskew, second centring |
| 0x05 | OVERRIDE | 6:0 | read/write | override of line code, `trim_base`, `trim_fs`, gate, VREF, deskew, receiver trims |
| 0x06 | UI_PS | 11:0 | read/write | bit time in ps (625) |
| 0x07 | RECAL_INTERVAL | 7:0 | read/write | refresh windows between two recalibrations (64) |
| 0x08 to 0x0C | VCDL_CODE, TRIM_BASE, TRIM_FS, GATE_CODE, VREF_CODE | | read/write | override written, code in use read |
| 0x0D | CAL_FAIL_BITS | 7:0 | read | receivers whose offset trim ended at an end code |
| 0x0E, 0x0F | CYCLES | 31:0 | read | word-clock cycles of the last training |
| 0x10 | WINDOW_COUNT | 15:0 | read | recalibration windows run |
| 0x11 | WINDOW_MOVE | 5:0 | read | largest line code move in one window |
| 0x12, 0x13 | BITS_CHECKED | 31:0 | read | bits counted by the checker of bit 0 |
| 0x18 to 0x1F | SKEW_CODE | 5:0 | read/write | deskew code of each bit |
| 0x20 to 0x27 | RX_TRIM | 4:0 | read/write | offset trim of each receiver |
| 0x28 to 0x2F | EYE_WIDTH | 11:0 | read | eye width of each bit in ps, from the last centring |
| 0x30 to 0x37 | EDGES | 15:0 | read | left (7:0) and right (15:8) eye edge of each bit in line codes, signed, below 0 or above 63 on the neighbouring bit |
| 0x38 to 0x3F | ERROR_COUNT | 15:0 | read | PRBS errors of each bit, saturating |
| 0x40 to 0x7F | LINE_TABLE | 10:0 | read/write | line delay of each code in ps, loaded by the controller after the range trim |
| 0x80 to 0xBF | SKEW_TABLE | 10:0 | read/write | deskew delay of each code in ps from code 0 |

The two tables hold entries of up to 2047 ps, have no reset value and share their read port with
the sequencer, so a table read while the sequencer is busy returns 0. Every flag is sticky until a
1 is written to its bit, and the `fail` output is the OR of all of them. Flags 9 to 11 are
warnings, and training goes on past them with the nearest code, the old centre or the middle of
the clipped window. The benches treat any flag as a failed training.

| Bit | Flag | Raised when |
|---|---|---|
| 0 | range_fail | the range trim ends at an end of a trim, or tracking would step past one |
| 1 | cal_fail | a receiver's offset trim ends at code 0 or 31 |
| 2 | gate_timeout | no gate code finds the preamble on two codes in a row |
| 3 | centre_fail | a bit has no passing code in the centring sweep |
| 4 | vref_fail | no VREF code passes |
| 5 | read_timeout | a training read's words do not all arrive within its wait |
| 6 | step_timeout | a step runs past its cycle budget |
| 7 | fifo_overflow | the strobe side writes a word into a full read FIFO |
| 8 | fifo_underflow | a pop comes with no marked word to acknowledge |
| 9 | deskew_saturated | a bit's deskew target lies beyond code 0 or 63 |
| 10 | recentre_lost | a re-centre finds no passing probe for some bit on one side |
| 11 | vref_clipped | the passing VREF window reaches code 0 or 63 |
| 12 | command_dropped | a read command or a training command comes while the sequencer runs |

## Results

Figures on the schematics: no block is drawn yet, so nothing here comes from an extracted layout.
Every figure below comes from the sign-off run in `.ci/run` on a clean clone of commit `065f955`,
which ended SIGNOFF OPEN with 25 of 30 rows met and 3 of 3 planted faults caught. The rows
that it missed are in `signoff/pending` with their figures: the flow's three rows (not built),
`trim_check` and `recal_centre_error`. Each lane runs 128 bits of PRBS7 through the channel as two decks side by
side, each with its own read command, preamble, 16 lead-in bits and a spare word, so 128
error-free bits say nothing about a low error rate. Model figures are estimates under the noise
and jitter stated above, with parameters that the same bench measured at the same corner.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s (bits compared) | 0 (128) | 0 (128) | 0 (128) | 0 (at least 127) | schematic, lane |
| Deserialiser words received of 24 | 24 | 24 | 24 |  | schematic, lane |
| Gate opened inside the preamble (tDQSCK) | 1 (2.5 ns) | 1 (3.5 ns) | 1 (1.5 ns) | 1 (project row) | schematic, lane |
| Eye width at the slicer input (UI) | 0.840 | 0.841 | 0.839 | at least 0.5 | schematic, lane |
| Sampling margin, model against transistors (%) | 0.5 | 0.8 | 2.8 | at most 20 | model and schematic, lane |
| Line span at the logic's trims (ps) | 634.4 | 612.3 | 654.2 | 562.5 to 687.5 | schematic, blocks |
| Line steps that decrease / largest step (ps) | 0 / 22.2 | 0 / 23.9 | 0 / 20.8 | 0 / at most 25 | schematic, blocks |
| Anchors where the transistor range trim ends over a step from the logic's | 0 | 0 | 1 | 0 (project row) | schematic, blocks |
| Line span at the transistor range trim's trims (ps) | 631.8 | 612.4 | 629.8 | 562.5 to 687.5 (project row) | schematic table, blocks |
| Deskew range / largest step (ps) | 618 / 10.3 | 992 / 16.9 | 379 / 6.6 | at least 200 / at most 20 | schematic, blocks |
| Training time (µs) | 63.9 | 64.0 | 63.6 | at most 100 | model and RTL, blocks |
| Tracking errors from 25 °C to the far end (bits checked) | 0 (1 024 000) | 0 (1 024 000) | 0 (1 013 760) | 0 (at least 10^6) | model and RTL, blocks |
| Centre error with recalibration off at the far end (ps) | 104.0 | 73.3 | 65.6 | at least 40 (project row) | model and RTL, blocks |
| Short line flagged by range_fail | 1 | 1 | 1 | at least 1 | model and RTL, blocks |
| Wrong decisions at VREF ±25 mV, worst of 30 samples | 0 | 0 | 0 | 0 | schematic, offset |
| Residual offset after trim, 30 samples (mV) | 0.9 to 5.8 | 0.9 to 7.2 | 0.7 to 6.1 |  | schematic, offset |
| rx_dq trim carry error (LSB) | 0.013 | 0.018 | 0.009 | at most 0.5 (project row) | schematic, rx_trim |
| range_fail of the logic's range trim on the model of the measured line | 0 | 0 | 0 | 0 (project row) | model from the schematic line, RTL, line |
| Recalibration centre error (ps) |  | 42.5 | 9.7 | at most 40 | schematic, recal |
| Gate inside the preamble after recalibration |  | 1 | 1 | 1 (project row) | schematic, recal |
| Energy, DQ bit and strobe path with the byte's clock load (pJ/b) | 12.01 | 10.82 | 13.56 | at most 12 at tt (stretch) | schematic, lane |
| PRBS7 bit errors at 1.866 Gb/s (bits compared) | 0 (128), eye 0.804 UI, 11.63 pJ/b |  |  | 0 at tt (stretch) | schematic, lane |

The logic bench (RTL in Icarus around the model, no corner) ran 30 cases on the parameter sets in
`tests/cases`, which `make cases` wrote from the blocks bench of the clean-clone CI run of
`b7a93b0`, one of them on a second build with three-stage synchronisers. It ended with no failed
check outside two listed misses, `recal_follows_drift` (60 ps of DQ drift on three seeds, two of
which end 14 ps from the eye centre against a 10 ps code) and `droop_moves_model` (no committed
set gives the model a supply sensitivity), each in `signoff/pending` with its figure. The cases
`stopped_clock_range_fail` and `range_trim_and_mirror` cover the range trim's check that `clk_o`
runs and the Python mirror of its search. The reset test read the 273 output bits at every cycle
in reset and after it with no X or Z. Yosys synthesises `wandqs_byte` into 18 088 generic cells
(4 386 flops) with no latch (`make rtl`). All three planted faults were caught: the logic's
tracking majority, the rx_dq trim's MSB width (on the short `rx_trim` bench) and idac's
full-scale mirror, the last through the model's row `line_range_model`.

The stock OpenROAD flow (`make flow-trial`, sky130hd, slow and fast Liberty with a 5 % derate, the
word clock at 10 ns and the divided strobe at 5 ns, two threads) ran on the RTL of `f28c72a` to
global route outside CI, beside the CI run of that commit, in about 11 minutes. The RTL has
since gained the offset search's single busy bit and the range trim's clock probe (17 971 and
then 18 088 generic cells in Yosys), and the trial has not run on it again. The flow bench that routes the
logic and reports to signoff is not built, so the flow rows stay open.

| Flow trial figure | Slow | Fast |
|---|---|---|
| sky130hd cells after synthesis | 14 933 | |
| Worst setup slack, word clock (ns) | 0.113 | 4.419 |
| Worst setup slack, divided strobe (ns) | 0.293 | 0.695 |
| Worst setup slack, gate-open pulse (ns) | 2.669 | 4.216 |
| Worst hold slack, word clock / divided strobe (ns) | 0.366 / 0.720 | 0.172 / 0.223 |
| Failing endpoints | 0 | 0 |

The same trial on the RTL of `c7cc93f` gave 24 956 cells and −16.16 ns on the word clock at the
slow corner.

Diagnostics from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Trims from the logic (trim_base, trim_fs), blocks | 89, 72 | 104, 110 | 44, 41 |
| Trims of the range trim on transistors, blocks | 88, 72 | 103, 111 | 45, 39 |
| Anchor passes, blocks | 1 | 2 | 2 |
| Line delay t0 / t63 at the logic's trims (ps) | 626 / 1260 | 652 / 1265 | 607 / 1261 |
| Line swing at the slow end (mV) | 634 | 531 | 623 |
| DAC settling of the slowest step to 1 ps (ns) | 6.0 | 6.6 | 4.7 |
| Path offset at the rising / falling anchor, blocks (ps) | -11.9 / -9.9 | -20.4 / -38.3 | -6.6 / 4.0 |
| phase_cmp offset in its own deck, rising / falling (ps) | -0.1 / 0.1 | -1.0 / -1.0 | 0.4 / 0.4 |
| d at code 0 and deskew mid-code (UI) | -0.19 | -0.59 | +0.03 |
| Centre error with the trims tracked and the re-centre off (ps) | 25.9 | 0.7 | 2.6 |
| Codes from the logic in the lane (line, deskew, gate, VREF) | 32, 19, 5, 25 | 32, 6, 6, 28 | 30, 35, 3, 21 |
| Slicers' distance from the eye centre in the lane, even / odd (ps) | 3.7 / -21.4 | 13.2 / -20.8 | -8.1 / -17.9 |
| Strobe duty error, clk_o spacing less one UI (ps) | -23.0 | -31.4 | -8.2 |
| Recalibration, slicers from the eye centre, even / odd (ps) |  | -8.8 / -42.5 | 9.7 / 0.3 |
| Line bench trims (trim_base, trim_fs) and model t0 / t63 (ps) | 90, 71; 637 / 1261 | 103, 110; 664 / 1276 | 44, 41; 621 / 1258 |

The anchor runs read each anchor's path offset from ck800's eighth to eleventh period of one
transient, and phase_cmp's offsets come from its own deck, within about 1 ps of zero at every
corner. The range trim on transistors ran its 16 trials in one transient at every corner and
ended within one step of the logic's trims at tt and ss. At ff it ended at trim_fs 39 against
the logic's 41, two steps of about 1.2 ps (`trim_check` in `signoff/pending`). The line bench reads the same comparator deck, so its trims sit within a
step or two of the blocks bench's.

`doc/eye_tt.png` is the slicer input of the tt lane run of the CI run of `1110615`, whose codes
and eye at tt are those of this run,
`doc/bathtub_tt.png` the model's margin scan and `doc/training_tt.png` the training trace of the
logic in its blocks bench at tt from the CI run of `f28c72a`, whose figures are those of this run (`make plots` with `RUN` set to a run folder draws
the last two again). `doc/channel_loss.png` is computed from the channel model by
`channel/make_channel.py`. The corner crossings are in `doc/corners.rst`.

### CPU time

CPU seconds of each bench in the same run, and its costliest decks (from `decks.log`). The benches
ran eight at a time on 8 cores and drew their ngspice runs from one pool of ten slots, run at a
lower priority than the short benches', so every figure carries the machine's load. The budgets
are the plan's, in CPU seconds. The blocks bench at ff (2182 s) and the line bench at ff (392 s) went over
theirs in this run (`bench_cpu_budget` in `signoff/pending`).

| Bench | tt | ss | ff | Budget at the slowest corner | Costliest decks at ff (CPU s) |
|---|---|---|---|---|---|
| blocks (s) | 1443 | 1675 | 2182 | 1800 | range_trim 572, strobe_timing 155, strobe_timing (far) 148 |
| lane (s) | 890 | 977 | 1377 | 1500 | lane_1 360, lane_2 353, strobe_timing 138 |
| recal (s) | — | 1280 | 1580 | 1800 | lane_recal 373, strobe_timing (corner) 149, strobe_timing (train) 107 |
| line (s) | 231 | 216 | 392 | 300 | comparator 80, anchor_rise (model/anchors_1) 72, anchor_fall (model/anchors_2) 71 |
| rx_trim (s) | 2 | 2 | 2 | 180 |  |
| lane at 1.866 Gb/s, stretch (s) | 1026 |  |  |  |  |
| offset, 30 samples (s) | 224 | 225 | 240 | 720 |  |
| logic (s, no corner) | 122 |  |  | 180 |  |

Since that run, the first range trim of the blocks and line benches starts from the anchors' path
offsets last measured at the corner, so one anchor pass serves at every locked corner. The
comparator deck searches a 75 ps window in 8 trials, each stopped after its read, at the same
0.29 ps resolution, and a deck whose operating point search printed an error stops at its first
analysis instead of running its transient. Runs of `signoff sim` on `292fd38`, one bench at a
time on a machine shared with other runs, gave these CPU seconds:

| Bench | tt | ss | ff | Budget at the slowest corner |
|---|---|---|---|---|
| blocks (s) | 1351 | 1494 | 1925 | 1800 |
| line (s) | 215 | 172 | 230 | 300 |

The blocks bench at ff is still over its budget. The range trim on transistors (549 s in that run)
and the line sweep and settling decks (313 s) are the next cuts, once the DAC settles faster.

The sign-off run on a clean clone of `065f955` with an empty HOME took 40.5 minutes (2428 s) of wall time on
8 cores: 2002 s for the rows and 390 s for the three faults. This is within the 60 minutes
that CI may take and misses the aim of 30 (`ci_time` in `signoff/pending`). The run of
`8c34fcc`, before the range trim on transistors, the settling deck and the line sweep over the
whole DAC range, took 33.6 minutes. The same commit has taken 1338 s on one 8-core machine and
2932 s on another, so a time is only comparable within one machine. Each bench's `minutes` in
`signoff/wandqs.toml` is 1.5 times its longest wall time over the CI runs of `b7a93b0` and
`ad15cf6`, rounded up to half a minute, except the line bench's, which ran out of 7 minutes at tt
in the clean-clone run of `bf4d192` and has 12.

## Commands

Run the lane at the typical corner and write its eye plot (`doc/eye_tt.png`):

    make lane-tt

Run the tests (pytest, then the whole sign-off run):

    make test

`make cell CELL=<bench> CORNER=<tt|ss|ff>` runs one block testbench from `benches/cells/`,
`make crossings` runs all of them once at the corner crossings (outside CI), `make rtl` synthesises
the logic, prints its generic cell and flop counts and fails on a latch, `make logic` runs the logic
bench, `make flow-trial` runs the stock OpenROAD flow on the logic to global route outside CI and
prints the cell count after synthesis and the worst slack of each clock at both corners, `make plots RUN=<folder>`
draws the margin scan and the training trace from a sign-off run folder, and `make cases
RUN=<folder>` writes the logic bench's parameter sets (`tests/cases/params_<corner>.json`) from the
blocks bench of a sign-off run folder. Every ngspice run logs its deck and CPU seconds in
`decks.log` in its bench's run folder.

## Tools

The project needs ngspice 45, xschem, Icarus Verilog 13, Yosys with `read_slang`, the SKY130 PDK
under `PDK_ROOT`, Python 3.11 with the packages in `pyproject.toml` (cocotb among them),
OpenROAD-flow-scripts under `FLOW_HOME` for the flow trial, and `signoff`, the machine's tested
sign-off command, which runs every bench at every corner and compares each figure with the locked
limits. Only a run whose last line
is SIGNOFF PASS is signed off. While anything stands in `signoff/pending`, the run ends SIGNOFF OPEN.

CI (`.ci/run`) installs the Python packages, builds the netlists from the schematics and runs
`make test`. Its time is recorded under Results.

Run a bench through `signoff sim`, not by hand: signoff gives ngspice a start-up file with
`ngbehavior=hsa`, and without it the offset bench found other operating points and other trims on
the same sample (design failures, "A test on a VREF still starting up").

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | `dq_slice`, `dqs_path`, `lane` and `byte_load`, the levels above the leaf cells |
| `channel/` | the RLGC channel and its generator |
| `benches/` | block testbenches and the DRAM driver model |
| `rtl/` | the byte's logic, one SystemVerilog module a file |
| `flow/` | the stock OpenROAD flow's configuration, constraints and hooks for the logic |
| `wandqs/` | benches (blocks, lane, recal, line, offset, logic), block measurements, model, training harness, plots |
| `tests/` | pytest, the cocotb cases and reset test (`tests/logic/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, failures, corner crossings, plots |
