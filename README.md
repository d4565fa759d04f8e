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
Every figure below comes from the sign-off run in `.ci/run` on a clean clone of commit `bae6a10`,
which ended SIGNOFF OPEN with 20 of 23 rows met (the flow's three rows are not built). Each lane
run carries 16 lead-in bits, 128 bits of PRBS7 and a spare word through the channel, so 128
error-free bits say nothing about a low error rate. Model figures are estimates under the noise
and jitter stated above, with parameters that the same bench measured at the same corner.

| Row | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s (bits compared) | 0 (128) | 0 (128) | 0 (128) | 0 (at least 127) | schematic, lane |
| Deserialiser words received of 20 | 20 | 20 | 20 |  | schematic, lane |
| Eye width at the slicer input (UI) | 0.834 | 0.846 | 0.833 | at least 0.5 | schematic, lane |
| Sampling margin, model against transistors (%) | 5.7 | 7.3 | 0.1 | at most 20 | model and schematic, lane |
| Line span after range trim (ps) | 622.7 | 602.6 | 641.6 | 562.5 to 687.5 | schematic, blocks |
| Line steps that decrease / largest step (ps) | 0 / 21.8 | 0 / 20.2 | 0 / 20.3 | 0 / at most 25 | schematic, blocks |
| Deskew range / largest step (ps) | 618 / 10.3 | 992 / 16.9 | 379 / 6.6 | at least 200 / at most 20 | schematic, blocks |
| Wrong decisions at VREF ±25 mV, worst of 30 samples | 0 | 0 | 0 | 0 | schematic, offset |
| Residual offset after trim, 30 samples (mV) | 0.8 to 4.3 | 1.1 to 5.6 | 0.7 to 4.6 |  | schematic, offset |
| Training time (µs) | 36.7 | 36.7 | 36.7 | at most 100 | model and RTL, blocks |
| Tracking errors (bits checked) | 0 (1 003 520) | 0 (1 003 520) | 0 (1 003 520) | 0 (at least 10^6) | model and RTL, blocks |
| Short line flagged by range_fail | 1 | 1 | 1 | at least 1 | model and RTL, blocks |
| Recalibration centre error (ps) |  | 35.1 | 33.4 | at most 40 | schematic, recal |
| Energy, DQ bit and strobe path with the byte's clock load (pJ/b) | 10.72 | 9.98 | 12.13 | at most 12 at tt (stretch) | schematic, lane |

The logic bench (RTL in Icarus around the model, no corner) ran 19 cases with no failed check, and
the reset test read 272 output bits with no X or Z. Yosys synthesises `wandqs_byte` into 26 462
generic cells with no latch (`make rtl`). The RTL in `d_cosim` found the same trim as the Python
mirror on the first sample of each corner (16, 16 and 17). Both planted faults were caught.

The model's data path is now measured on a PRBS7 burst at the trims that the range trim settles
on, and the strobe path carries the line's excess in place (design failures, "Sampling points late
against the model"). The worse slicer then sits 24.0, 23.4 and 5.5 ps from the eye centre at tt,
ss and ff, against 33.9, 46.9 and 29.0 ps in the run of `6a098a7`, and the sampling margin error
fell to 7.3 % or less. At tt and ss the two slicers straddle the centre, split by the strobe's duty
error. The recal bench now runs at ss, because idac's fs mirror divides by 24 instead of 32 and
the range trim at 25 °C on the ss process no longer runs out. The tt lane ran with Gear
integration after its first attempt stopped at 0.67 ns on a time step too small in a pad diode.
The stretch row at 1.866 Gb/s now gets past the slicer aperture, and its lane transient then stops
at its first step in the same way, with Gear integration too (design failures, "Lane transient
stopped at its first step"). Each open row is in `signoff/pending`.

Diagnostics from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Line delay t0 / t63 after range trim (ps) | 601 / 1223 | 629 / 1232 | 596 / 1238 |
| Trims found by the transistor range trim (trim_base, trim_fs) | 109, 91 | 104, 102 | 71, 66 |
| Path offset left by the replica (ps) | 31 | 19 | 13 |
| d at code 0 and deskew mid-code (UI) | −0.17 | −0.55 | +0.03 |
| Codes from the logic (line, deskew, gate, VREF) | 33, 19, 5, 25 | 32, 5, 5, 29 | 30, 34, 5, 22 |
| Slicers' distance from the eye centre, even / odd (ps) | −6.1 / −24.0 | 6.5 / −23.4 | 5.5 / −1.6 |
| Strobe duty error, clk_o spacing less one UI (ps) | −15.9 | −28.1 | −5.7 |
| rx_dq peak gain | 86 | 113 | 55 |

`doc/eye_tt.png` is the slicer input of the tt lane run of that CI run, `doc/bathtub_tt.png` the
model's margin scan and `doc/training_tt.png` the training trace of the logic in its blocks bench
at tt (`make plots` with `RUN` set to a run folder draws the last two again).
`doc/channel_loss.png` is computed from the channel model by `channel/make_channel.py`. The
corner crossings are in `doc/corners.rst`.

### CPU time

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks (s) | 1826 | 1765 | 3156 |
| lane (s) | 1845 | 1449 | 1850 |
| lane at 1.866 Gb/s, stretch (s) | 530 (stopped) |  |  |
| recal (s) |  | 1808 | 2359 |
| offset, 30 samples (s) | 501 | 530 | 517 |
| logic (s, no corner) | 90 |  |  |

The sign-off run on a clean clone of `bae6a10` took 51 minutes of wall time on 8 cores: 44 s of
pytest, 2589 s for the rows and 406 s for the faults. This misses the aim of 30 minutes for CI.
The benches of the rows add up to about 18 200 CPU s. The blocks bench at ff alone takes 3156 CPU
s, of which its range trim and line sweep run one after the other, and every bench that needs codes
measures the blocks again at its corner. The attempts to shorten this are under design failures,
"CI longer than 30 minutes".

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
