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

The range trim runs in a refresh window with the strobe gate in calibration mode, so the line
carries ck800. A successive-approximation search of `trim_base` at code 63 lines `clk_e` up with the
next rising edge of ck800, and a search of `trim_fs` at code 0 lines it up with the falling edge
half a period earlier. The line then spans one UI over its 64 codes at every corner, so a code is a
fixed fraction of a UI. These anchors, and the strobe delay's figures below, hold for ck800 as every
strobe path, range trim and lane deck drives it: an ideal pulse of 50 ps edges (0 to 100 %) and 50 %
duty behind 50 ohm. With that drive the transistor search at ss ends at `trim_fs` 120 against the
logic's 122, and the line's largest step at ss at the logic's trims is 23.6 ps (blocks bench, CI run
of `e530837`, schematic). The trim compares `clk_e` with replicas of ck800's edges, so a slower or
uneven ck800 edge moves the falling anchor: in a run of the strobe path at ss outside the benches,
with ck800 from a kit `sky130_fd_sc_hd__buf_4`, the search ends at a higher `trim_fs`, the line runs
at more full-scale current, and its largest step at ss exceeds the specification's 25 ps. No bench
drives ck800 from a cell, so CI does not check this.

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
error and the slicer's aperture. Every read starts from the idle bus, where ODT holds DQ and both
strobe lines at 0 V, so the model holds the receiver's crossing delays by the edge's bit position
from the burst's first bit and the strobe's edge times period by period from the first, both
measured on transistors at the corner, and it samples and takes the eye from the first bit. The
logic therefore centres and trains VREF on the whole burst's eye. It adds seeded random jitter of 3 ps rms on each strobe edge,
shared by the eight bits that sample on it, 2 mV rms of noise on each decision, 2 ps rms on each
phase comparator decision and a 10 mV spread of receiver offsets, because the devices are silent
in a transient simulation. Every error count from the model is an estimate under those terms.
The blocks, lane and recal benches measure the model's parameters on the transistor blocks at
their own corner, then run the real RTL in Icarus under cocotb with the model in the loop. The
lane takes its codes from the logic's registers and runs once on transistors with them.

The range trim runs on the model first, and the strobe path on transistors then gives the model its
anchors. The blocks, lane and line benches start the logic's first range trim from the path offsets
that the blocks bench of `6d06386` measured at each locked corner (`FIRST_PASS_OFFSETS`), and the
recal bench from the strobe timing deck's path offset at code 63. The strobe path then runs in
calibration mode at the logic's trims, one transient of 12 ck800 periods for each anchor (code 63
on ck800's rising edge, code 0 with `sel_fall`), without device bypass, and the path offset outside
the line is read from the eighth period on. phase_cmp's own offsets come from its own deck, which
drives it through a copy of c2c's output stage into the byte's load. The model takes both path
offsets and the logic runs its range trim again. We repeat this anchor pass while either trim moves
by more than one step, up to three passes (`ANCHOR_PASSES`), and after the third the last trims
are kept even if they moved. In the blocks, lane and recal benches the data path deck then runs at
the final trims and the logic runs its whole training once on the result.

The blocks bench also runs the sequencer's range trim on the transistor strobe path in calibration
mode, in one transient from one operating point (`range_trim.py`). An ngspice control loop sets
each trial's trims from the majority of its votes of `late`, and the bench replays the printed
decisions through the Python mirror of the search. The final trims must lie within one step of the
logic's on the model (project row `trim_check`). This deck keeps device bypass, which saves about a
third of its CPU time, and its trial is shorter than the sequencer's:

| Range trim trial | Transistor deck (`range_trim.py`) | Sequencer (`wandqs_sequencer`) |
|---|---|---|
| Wait after the trims move | 8 ck800 periods (`SETTLE_PERIODS`, 10 ns) | 8 word cycles (`TRIM_SETTLE`, 80 ns) |
| Path of `late` to a vote | read in the deck 50 ps before a ck800 rising edge | two-flop synchroniser (`SYNC_STAGES` 2), so the first vote samples `late` 70 ns after the trims move |
| Votes | 4 (`VOTES`), one a ck800 period, 11.25 to 15 ns after the step | 16 (`VOTES`), one a word cycle, 70 to 220 ns after the step |
| Decided late on | 3 or 4 of 4 | 9 or more of 16 |
| Trial length | 12 ck800 periods (15 ns) | 25 word cycles (250 ns) |

A few transistor decks still run at codes picked in Python rather than by the logic:

- The strobe timing deck (blocks, lane and recal benches, and the blocks bench's tracking sets) runs
  at trims that Python fits to the DAC and line tables with no path offset (`anchor_trims`). It
  steps from calibration mode at code 63 to one read at line code 32 (`STROBE_CODE`) with gate
  code 5 (`STROBE_GATE_CODE`), and drives the strobe at a tDQSCK of 2.5 ns at every corner behind
  the lane's 2 tCK static preamble, failing if the gate opens outside it. The model's strobe
  delays, duty error and gate latency come from it, and so do the edge times of `clk_e` and `clk_o`
  in the first 16 periods against their settled instants (`strobe_edge_error`).
- The data path deck of the blocks bench's tracking sets (the far end of the ramp, and its 25 °C
  start at ss and ff) runs at trims that Python estimates from the same tables with the strobe
  deck's path offset and phase_cmp's offsets added. The trained sets measure the data path at the
  logic's final trims.
- The offset bench picks its VREF code in Python, the code nearest the pad's mid level, and finds
  each sample's receiver trim with a Python mirror of `wandqs_offset_cal` at 2 settling cycles and
  5 votes, where the byte builds that module with 8 and 16. The RTL runs through `d_cosim` on the
  first sample of each corner with the same 2 and 5 and must agree with the mirror.

Elsewhere the DRAM model drives the strobe 2.5 ns after the read command at tt, 3.5 ns at ss and
1.5 ns at ff, the middle and the two ends of the tDQSCK range, and the model's training uses the same
figure. The DRAM model, in the lane and recal decks and in the Python model, sends its reads with
the 2 tCK static preamble (one logic case leaves it out) and the 1.5 tCK read postamble, and the
lane needs that postamble: the deserialiser loads a burst's last byte on the strobe cycle that the
postamble puts after the last bit (design review, R5), so with LPDDR4's 0.5 tCK read postamble the
last byte of each read is not loaded.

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
Every figure below comes from the sign-off run in `.ci/run` on a clean clone of commit `e530837`
with an empty HOME, which met 25 of 30 items and caught 3 of 3 planted faults, and ended SIGNOFF
OPEN. The five items it missed are in `signoff/pending` with their figures: the flow's three rows
(not built), `trim_check` and `recal_centre_error` at ff. Each lane runs 128 bits of PRBS7 through
the channel as two decks side by side, each its own read from the idle bus with its own read
command, preamble and a spare word. Every bit is compared from the first bit after the preamble,
and the eye, both slicers' sampling instants, every bit's own margin and the strobe spacing are
taken over every bit and strobe period from the first. 128 error-free bits say nothing about a low
error rate. Model figures are estimates under the noise and jitter stated above, with parameters
that the same bench measured at the same corner.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s (bits compared) | 0 (128) | 0 (128) | 0 (128) | 0 (at least 127) | schematic, lane |
| Deserialiser words received of 20 | 20 | 20 | 20 |  | schematic, lane |
| Gate opened inside the preamble (tDQSCK) | 1 (2.5 ns) | 1 (3.5 ns) | 1 (1.5 ns) | 1 (project row) | schematic, lane |
| Eye width at the slicer input, whole burst (UI) | 0.741 | 0.718 | 0.742 | at least 0.5 | schematic, lane |
| Sampling margin, model against transistors (%) | 4.9 | 15.4 | 6.9 | at most 20 | model and schematic, lane |
| Line span at the logic's trims (ps) | 625.1 | 613.1 | 626.7 | 562.5 to 687.5 | schematic, blocks |
| Line steps that decrease / largest step (ps) | 0 / 22.1 | 0 / 23.6 | 0 / 19.9 | 0 / at most 25 | schematic, blocks |
| Anchors where the transistor range trim ends over a step from the logic's | 2 | 1 | 1 | 0 (project row) | schematic, blocks |
| Line span at the transistor range trim's trims (ps) | 625.1 | 606.5 | 630.8 | 562.5 to 687.5 (project row) | schematic table, blocks |
| Deskew range / largest step (ps) | 428 / 7.1 | 715 / 11.9 | 244 / 4.0 | at least 200 / at most 20 | schematic, blocks |
| Training time (µs) | 63.9 | 64.0 | 63.6 | at most 100 | model and RTL, blocks |
| Tracking errors from 25 °C to the far end (bits checked) | 0 (1 024 000) | 0 (1 024 000) | 0 (1 013 760) | 0 (at least 10^6) | model and RTL, blocks |
| Centre error with recalibration off at the far end (ps) | 105.3 | 75.0 | 67.3 | at least 40 (project row) | model and RTL, blocks |
| Short line flagged by range_fail | 1 | 1 | 1 | at least 1 | model and RTL, blocks |
| Wrong decisions at VREF ±25 mV, worst of 30 samples | 0 | 0 | 0 | 0 | schematic, offset |
| Residual offset after trim, 30 samples (mV) | 0.9 to 5.8 | 0.9 to 7.2 | 0.7 to 6.1 |  | schematic, offset |
| rx_dq trim carry error (LSB) | 0.013 | 0.018 | 0.009 | at most 0.5 (project row) | schematic, rx_trim |
| range_fail of the logic's range trim on the model of the measured line | 0 | 0 | 0 | 0 (project row) | model from the schematic line, RTL, line |
| Recalibration centre error, farthest instant of either slicer (ps) |  | 31.2 | 46.8 | at most 40 | schematic, recal |
| Gate inside the preamble after recalibration |  | 1 | 1 | 1 (project row) | schematic, recal |
| Energy, DQ bit and strobe path with the byte's clock load (pJ/b) | 12.05 | 10.85 | 13.58 | at most 12 at tt (stretch) | schematic, lane |
| PRBS7 bit errors at 1.866 Gb/s (bits compared) | 0 (128), eye 0.712 UI, 11.66 pJ/b |  |  | 0 at tt (stretch) | schematic, lane |

The first bits of a read are the front end's worst case, so the lane prints the first word's
figures beside the whole burst's. The first word (bits 0 to 15) sets the whole burst's eye at every
corner, and its centre lies within 6 ps of the settled eye's (bits 16 on).

| Whole burst against first word, lane | tt | ss | ff | Target |
|---|---|---|---|---|
| Eye, whole burst / first word (UI) | 0.741 / 0.741 | 0.718 / 0.718 | 0.742 / 0.742 | at least 0.55 |
| First word's eye centre less the settled eye's (ps) | −1.0 | +5.8 | +1.8 | within ±25 |
| Even slicer from the eye centre, farthest / mean (ps) | +25.2 / −3.6 | −27.5 / −23.5 | +39.5 / +8.3 | within ±20 |
| Odd slicer from the eye centre, farthest / mean (ps) | −43.2 / −10.6 | −42.9 / −17.7 | −24.4 / +2.2 | within ±20 |
| Worst bit's own margin, left (bit) / right (bit) (ps) | 252 (4) / 207 (0) | 224 (4) / 217 (0) | 266 (4) / 194 (0) | at least 100 each |
| Strobe spacing, first period / period 2 / period 40 (ps) | 557 / 586 / 624 | 574 / 605 / 638 | 562 / 591 / 624 | 625 ± 25 settled |
| Sampling margin, transistors / model (ps) | 188 / 198 | 181 / 209 | 192 / 179 |  |

The slicers' farthest instants come from the strobe's first periods, whose `clk_e` to `clk_o`
spacing starts 50 to 68 ps short of a UI and settles over about 15 periods. That start-up and the
recalibration centre error at ff are left to the strobe path work (`strobe_duty_error`,
`recal_centre_error` in `signoff/pending`). A settled 1010 pattern's high and low times at the
slicer input differ by +12.9, +18.3 and −20.9 ps at tt, ss and ff against ±15 ps in the receiver
path deck of `f34f512`, from rx_dq (`dq_duty_1010`).

The 1.866 Gb/s lane at ss and ff (`make lane-1866` runs both; the figures here come from `signoff
sim signoff/wandqs.toml lane --corner ss` and `--corner ff` on the tree of `58ac20b`, which run the
bitrate 1.866e9 case as well): at ff 0 errors in 128 bits with an eye of 0.709 UI and 13.02 pJ/b.
At ss the bench stops before its transistor run, because the logic's training on the model raises
`deskew_saturated` (`stretch_1866_ss`).

The logic bench (RTL in Icarus around the model, no corner) ran 30 cases on the parameter sets in
`tests/cases`, which `make cases` wrote from `signoff sim` blocks runs at tt, ss and ff on the tree
of `58ac20b`, one case on a second build with three-stage synchronisers. It ended with no failed
check outside six listed misses, each in `signoff/pending` with its figures: `recal_follows_drift`
and `droop_moves_model` as before, and four cases that expect the settled eye and fail now that
the model samples from the idle bus (`edge_outside_sweep`, `skew_on_ff`, `deskew_saturated`,
`vref_clipped`). The cases `stopped_clock_range_fail` and `range_trim_and_mirror` cover the range
trim's check that `clk_o` runs and the Python mirror of its search. The reset test read the 273
output bits at every cycle in reset and after it with no X or Z. Yosys synthesises `wandqs_byte`
into 18 088 generic cells with no latch (`make rtl`). All three planted faults were caught: the
logic's tracking majority, the rx_dq trim's MSB width (on the short `rx_trim` bench) and idac's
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
| Trims from the logic (trim_base, trim_fs), blocks | 109, 91 | 120, 122 | 62, 53 |
| Trims of the range trim on transistors, blocks | 107, 89 | 120, 120 | 61, 56 |
| Anchor passes, blocks | 1 | 1 | 1 |
| Line delay t0 / t63 at the logic's trims (ps) | 602 / 1227 | 626 / 1239 | 603 / 1229 |
| Line swing at the slow end (mV) | 676 | 560 | 649 |
| DAC settling of the slowest step to 1 ps (ns) | 4.09 | 5.34 | 4.09 |
| Path offset at the rising / falling anchor, blocks (ps) | 18.1 / 13.3 | 9.0 / -9.2 | 17.2 / 13.4 |
| phase_cmp offset in its own deck, rising / falling (ps) | -0.1 / 0.1 | -1.3 / -1.3 | 0.4 / 0.4 |
| d at code 0 and deskew mid-code (UI) | -0.05 | -0.38 | +0.13 |
| Centre error with the trims tracked and the re-centre off (ps) | 19.1 | 12.4 | 2.0 |
| Codes from the logic in the lane (line, deskew, gate, VREF, rx trim) | 32, 25, 5, 24, 15 | 31, 9, 6, 28, 14 | 30, 46, 3, 21, 16 |
| Recalibration, slicers from the eye centre, farthest even / odd (ps) |  | +19.1 / -31.2 | +46.8 / +14.5 |
| Line bench trims (trim_base, trim_fs) and model t0 / t63 (ps) | 109, 91; 612 / 1234 | 120, 122; 636 / 1245 | 62, 53; 612 / 1234 |

The range trim on transistors ran its 16 trials in one transient at every corner and ended two
trim steps from the logic's at tt (both anchors) and ss (trim_fs) and three at ff (trim_fs),
against the one step that `trim_check` allows (`signoff/pending`). The deskew's off loads now
follow their stage nodes, which shortened its delay at mid-code, so d moved from −0.19, −0.60 and
+0.06 UI to the figures above.

`doc/eye_tt.png` is the slicer input of the tt lane run, `doc/bathtub_tt.png` the model's margin
scan and `doc/training_tt.png` the training trace of the logic in its blocks bench at tt, all
three from the same CI run of `e530837` (`make plots` with `RUN` set to a run folder draws the
last two again, and `python3 -m wandqs.plots eye` the first). `doc/channel_loss.png` is computed
from the channel model by `channel/make_channel.py`. The corner crossings are in `doc/corners.rst`.

### CPU time

CPU seconds of each bench in the same run, and its costliest decks (from `decks.log`). The benches
ran eight at a time on 8 cores and drew their ngspice runs from one pool of ten slots, run at a
lower priority than the short benches', so every figure carries the machine's load. The budgets
are the plan's, in CPU seconds. The blocks bench at ff (1944 s) went over its budget in this run
(`bench_cpu_budget` in `signoff/pending`).

| Bench | tt | ss | ff | Budget at the slowest corner | Costliest decks at ff (CPU s) |
|---|---|---|---|---|---|
| blocks (s) | 1350 | 1610 | 1944 | 1800 | range_trim 584, strobe_timing 190, strobe_timing 133 |
| lane (s) | 800 | 849 | 1227 | 1500 | lane_1 324, lane_2 309, strobe_timing 191 |
| recal (s) | — | 1416 | 1645 | 1800 | lane_recal 280, strobe_timing 157, strobe_timing 118 |
| line (s) | 151 | 154 | 274 | 300 | anchor_fall 93, anchor_rise 72, comparator 58 |
| rx_trim (s) | 2 | 2 | 2 | 180 |  |
| lane at 1.866 Gb/s, stretch (s) | 895 |  |  |  |  |
| offset, 30 samples (s) | 206 | 196 | 226 | 720 |  |
| logic (s, no corner) | 162 |  |  | 180 |  |

The sign-off run on a clean clone of `e530837` with an empty HOME took 34.0 minutes (2037 s) of wall
time on 8 cores: 1799 s for the rows and 192 s for the three faults. This is within the 60 minutes
that CI may take and misses the aim of 30 (`ci_time` in `signoff/pending`). A second clean-clone run
on `565ee4a`, which changes only documents and pending text, took 30.4 minutes (1826 s) and gave all
1454 figures other than CPU times equal, and a third on `e2fd720`, which reuses the model's idle gap
in the lane's model run, took 29.6 minutes (1774 s) with the same figures. A fourth, on `6690edd`,
which changes only the README and the design review, took 41.2 minutes (2474 s: 2172 s for the rows,
253 s for the faults) and ended SIGNOFF OPEN on the same five items; the lane, recal and blocks
figures compared with the tables above (eyes, margins, slicers, spacing, energy, centre errors,
trims, largest step) were equal. Its CPU times were higher: blocks 1532, 1836 and 2240 s, lane 873,
966 and 1323 s, recal 1589 and 1859 s, so blocks at ss and ff and recal at ff went over their
budgets (`bench_cpu_budget`). Commit `c7cc93f` has taken 1338 s on one 8-core machine and 2932 s on
another, so a time is only comparable within one machine. Each bench's `minutes` in
`signoff/wandqs.toml` is 1.5 times its longest wall time over the CI runs of `b7a93b0` and
`ad15cf6`, rounded up to half a minute, except the line bench's, which ran out of 7 minutes at tt in
the clean-clone run of `bf4d192` and has 12.

## Commands

Run the lane at the typical corner and write its eye plot (`doc/eye_tt.png`):

    make lane-tt

Run the tests (pytest, then the whole sign-off run):

    make test

`make lane-1866` runs the lane at 1.866 Gb/s at ss and ff (outside CI) and writes
`build/lane-1866/results.txt`, `make cell CELL=<bench> CORNER=<tt|ss|ff>` runs one block testbench from `benches/cells/`,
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
| `wandqs/` | benches (blocks, lane, recal, line, offset, rx_trim, logic), deck helpers (`decks`), block measurements (`front_end`, `strobe_path`), the model's parameters (`blocks`), anchoring and training on the model (`anchoring`), model, training harness, plots |
| `tests/` | pytest, the cocotb cases and reset test (`tests/logic/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, failures, corner crossings, plots |
