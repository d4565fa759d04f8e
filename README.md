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
time-out counted in word-clock cycles and a flag in the registers. The centring turns the two eye edges into delays through the line's delay table,
which the controller loads after the range trim, so the chosen code is the centre in time and not
in codes. In refresh windows the logic tracks the range trim (a trim moves one step, and only when
12 of 16 comparator decisions agree) and re-centres by probing ±3 codes around each recorded edge.

The model (`wandqs/model.py`) sums shifted pulse responses of the channel for every bit, with
crosstalk from its neighbours, and samples them at each slicer's instant through the line's delay
against its DAC current, the deskew table, the receiver's rise and fall delays, the strobe's duty
error and the slicer's aperture. It adds seeded random jitter of 3 ps rms on each sampling instant,
2 mV rms of noise on each decision, 2 ps rms on each phase comparator decision and a 10 mV spread
of receiver offsets, because the devices are silent in a transient simulation. Every error count
from the model is an estimate under those terms. The blocks, lane and recal benches measure the
model's parameters on the transistor blocks at their own corner, then run the real RTL in Icarus
under cocotb with the model in the loop. The lane takes its codes from the logic's registers and
runs once on transistors with them.

## Results

Figures on the schematics: no block is drawn yet, so nothing here comes from an extracted layout.
The lane, blocks and recal figures come from the sign-off run in `.ci/run` on a clean clone of
commit `3da9065`. The offset figures come from `signoff sim signoff/wandqs.toml offset --corner C`
at tt, ss and ff on the offset bench of commit `9b459d3`, because in that sign-off run the RTL's
cosimulation on each corner's first sample could not open its program (ngspice lowercased a path
with capitals, mended in `6a098a7`). Each lane run carries 16 lead-in bits, 128 bits of PRBS7 and a
spare word through the channel, so 128 error-free bits say nothing about a low error rate. Model
figures are estimates under the noise and jitter stated above, with parameters that the same bench
measured at the same corner.

| Row | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s (bits compared) | 0 (128) | 0 (128) | 0 (128) | 0 (at least 127) | schematic, lane |
| Deserialiser words received of 20 | 20 | 20 | 20 |  | schematic, lane |
| Eye width at the slicer input (UI) | 0.826 | 0.852 | 0.831 | at least 0.5 | schematic, lane |
| Sampling margin, model against transistors (%) | 12.7 | 18.8 | 8.0 | at most 20 | model and schematic, lane |
| Line span after range trim (ps) | 619.5 | 601.5 | 637.3 | 562.5 to 687.5 | schematic, blocks |
| Line steps that decrease / largest step (ps) | 0 / 22.7 | 0 / 20.2 | 0 / 22.5 | 0 / at most 25 | schematic, blocks |
| Deskew range / largest step (ps) | 618 / 10.3 | 992 / 16.9 | 379 / 6.6 | at least 200 / at most 20 | schematic, blocks |
| Wrong decisions at VREF ±25 mV, worst of 30 samples | 0 | 0 | 0 | 0 | schematic, offset |
| Residual offset after trim, 30 samples (mV) | 0.8 to 4.3 | 1.1 to 5.6 | 0.7 to 4.6 |  | schematic, offset |
| Training time (µs) | 36.7 | 36.7 | 36.7 | at most 100 | model and RTL, blocks |
| Tracking errors (bits checked) | 0 (1 003 520) | 0 (1 003 520) | 0 (1 003 520) | 0 (at least 10^6) | model and RTL, blocks |
| Short line flagged by range_fail | 1 | 1 | 1 | at least 1 | model and RTL, blocks |
| Recalibration centre error (ps) |  | **not measured** | **46.6** | at most 40 | schematic, recal |
| Energy, DQ bit and strobe path with the byte's clock load (pJ/b) | 10.74 | 9.99 | 12.12 | at most 12 at tt (stretch) | schematic, lane |

The logic bench (RTL in Icarus around the model, no corner) ran 19 cases with no failed check, and
the reset test read 272 output bits with no X or Z. Yosys synthesises `wandqs_byte` into 26 442
generic cells with no latch. The deskew step now aims every bit at the line's middle code, so the
line ends at codes 32, 31 and 30; before, the line ran to code 63 at ss, where it drops the first
strobe edge after the preamble, and 64 of 128 bits were wrong. The recal bench at ss stops because
the model's range trim at 25 °C on the ss process runs trim_fs to its end, and at ff the final codes
put the sampling point 46.6 ps after the eye centre. The stretch row at 1.866 Gb/s stops in the
slicer aperture measurement. Each open row is in `signoff/pending`.

Diagnostics from the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| Line delay t0 / t63 after range trim (ps) | 604 / 1223 | 631 / 1232 | 600 / 1238 |
| Trims found by the transistor range trim (trim_base, trim_fs) | 109, 145 | 104, 161 | 71, 111 |
| Path offset left by the replica (ps) | 31 | 20 | 13 |
| d at code 0 and deskew mid-code (UI) | −0.22 | −0.61 | +0.00 |
| Codes from the logic (line, deskew, gate, VREF) | 32, 14, 5, 25 | 31, 2, 5, 28 | 30, 30, 5, 22 |
| Slicers' distance from the eye centre, even / odd (ps) | 35.5 / 12.6 | 47.2 / 17.2 | 27.4 / 20.1 |
| Strobe duty error, clk_o spacing less one UI (ps) | −21.9 | −28.3 | −5.7 |
| rx_dq peak gain | 86 | 113 | 55 |

`doc/eye_tt.png` is the slicer input of a tt lane run of `signoff sim` with the logic of `9126dd6`,
`doc/bathtub_tt.png` the model's margin scan and `doc/training_tt.png` the training trace of the
logic in that run (`make plots` with `RUN` set to a run folder draws them again). That run gave the
same codes and lane figures as the sign-off run above. `doc/channel_loss.png` is computed from the
channel model by `channel/make_channel.py`. The corner crossings are in `doc/corners.rst`.

### CPU time

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks (s) | 1799 | 1676 | 3488 |
| lane (s) | 1428 | 1423 | 3963 |
| recal (s) |  | 989 (stopped early) | 2464 |
| offset, 30 samples (s) | 556 | 533 | 617 |
| logic (s, no corner) | 131 |  |  |

The sign-off run on a clean clone of `3da9065` took 80 minutes of wall time on 8 cores, of which
73 minutes went to the rows; it was stopped in the faults. The ff lane's operating point fell back
to the default solver there (3963 CPU s against about 1430 at tt and ss), and a lane run at ff from
`signoff sim` shared the cores for its first 20 minutes. The lane decks now hang 1 TΩ on every node,
which lets KLU find that operating point. This misses the aim of 30 minutes for CI by far: every
bench that needs codes measures the blocks again at its corner (about 10 minutes of wall time
each), and each lane run takes about 20 minutes of one core.

## Commands

Run the lane at the typical corner and write its eye plot (`doc/eye_tt.png`):

    make lane-tt

Run the tests (pytest, then the whole sign-off run):

    make test

`make cell CELL=<bench> CORNER=<tt|ss|ff>` runs one block testbench from `benches/cells/`,
`make crossings` runs all of them once at the corner crossings (outside CI), `make rtl` synthesises
the logic and fails on a latch, `make logic` runs the logic bench, and `make plots RUN=<folder>`
draws the margin scan and the training trace from a sign-off run folder.

## Tools

The project needs ngspice 45, xschem, Icarus Verilog 13, Yosys with `read_slang`, the SKY130 PDK
under `PDK_ROOT`, Python 3.11 with the packages in `pyproject.toml` (cocotb among them), and `signoff`, the machine's tested sign-off command, which runs every
bench at every corner and compares each figure with the locked limits. Only a run whose last line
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
| `wandqs/` | benches (blocks, lane, recal, offset, logic), block measurements, model, training harness, plots |
| `tests/` | pytest, the cocotb cases and reset test (`tests/logic/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, failures, corner crossings, plots |
