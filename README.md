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

Every code on transistors comes from the logic, the two range trims included. After the first
training, the strobe path runs in calibration mode at the logic's trims and at trims a few steps
either side, for each anchor apart (code 63 on ck800's rising edge, code 0 with `sel_fall`). The
waveforms give the path offset outside the line, and the trims where phase_cmp flips give its
offset in place. The model takes both, and the logic trains again, once more if a trim moved by
more than a step. The blocks bench then sweeps the line at the logic's trims and reads phase_cmp
at t−1 to t+2 of each trim, whose flip must lie within one step of the logic's trim. The DRAM
model drives the strobe 2.5 ns after the read command at tt, 3.5 ns at ss and 1.5 ns at ff, the
middle and the two ends of the tDQSCK range, and the model's training uses the same figure.

## Results

Figures on the schematics: no block is drawn yet, so nothing here comes from an extracted layout.
Every figure below comes from the sign-off run in `.ci/run` on a clean clone of commit `1b7f804`,
which ended SIGNOFF OPEN with 21 of 24 rows met (the flow's three rows are not built). Each lane
run carries 16 lead-in bits, 128 bits of PRBS7 and a spare word through the channel, so 128
error-free bits say nothing about a low error rate. Model figures are estimates under the noise
and jitter stated above, with parameters that the same bench measured at the same corner.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s (bits compared) | 0 (128) | 0 (128) | 0 (128) | 0 (at least 127) | schematic, lane |
| Deserialiser words received of 20 | 20 | 20 | 20 |  | schematic, lane |
| Eye width at the slicer input (UI) | 0.837 | 0.845 | 0.840 | at least 0.5 | schematic, lane |
| Sampling margin, model against transistors (%) | 0.3 | 7.5 | 0.1 | at most 20 | model and schematic, lane |
| Line span after range trim (ps) | 620.3 | 602.6 | 642.4 | 562.5 to 687.5 | schematic, blocks |
| Line steps that decrease / largest step (ps) | 0 / 22.5 | 0 / 20.2 | 0 / 19.9 | 0 / at most 25 | schematic, blocks |
| Deskew range / largest step (ps) | 618 / 10.3 | 992 / 16.9 | 379 / 6.6 | at least 200 / at most 20 | schematic, blocks |
| Wrong decisions at VREF ±25 mV, worst of 30 samples | 0 | 0 | 0 | 0 | schematic, offset |
| Residual offset after trim, 30 samples (mV) | 0.8 to 4.3 | 1.1 to 5.6 | 0.7 to 4.6 |  | schematic, offset |
| Training time (µs) | 36.7 | 36.7 | 36.7 | at most 100 | model and RTL, blocks |
| Tracking errors (bits checked) | 0 (1 003 520) | 0 (1 003 520) | 0 (1 003 520) | 0 (at least 10^6) | model and RTL, blocks |
| Short line flagged by range_fail | 1 | 1 | 1 | at least 1 | model and RTL, blocks |
| range_fail of the logic's range trim on the model of the measured line | 0 | 0 | 0 | 0 (project row) | model from the schematic line, RTL, line |
| Recalibration centre error (ps) |  | 35.5 | 33.9 | at most 40 | schematic, recal |
| Energy, DQ bit and strobe path with the byte's clock load (pJ/b) | 10.75 | 9.98 | 12.12 | at most 12 at tt (stretch) | schematic, lane |
| PRBS7 bit errors at 1.866 Gb/s (bits compared) | 0 (128) |  |  | 0 at tt (stretch) | schematic, lane |

The logic bench (RTL in Icarus around the model, no corner) ran 19 cases with no failed check, and
the reset test read 272 output bits with no X or Z. Yosys synthesises `wandqs_byte` into 26 462
generic cells with no latch (`make rtl`). The RTL in `d_cosim` found the same trim as the Python
mirror on the first sample of each corner (16, 16 and 17). All three planted faults were caught: the
logic's tracking majority, the rx_dq trim's MSB width and idac's full-scale mirror, the last through
the model's row `line_range_model`.

The pads now use the kit's ESD diode models. The plain diode models carry a series resistance of
about 1 nΩ, whose internal node stopped the tt lane and the 1.866 Gb/s lane at their first time
steps (design failures, "Cause of the first-step stops"). The tt lane now runs on trapezoidal
integration, and its worse slicer moved from 24.0 to 14.2 ps from the eye centre; the run of
`bae6a10` had taken its Gear rerun. The 1.866 Gb/s stretch lane runs through for the first time: 0
errors in 128 bits, an eye of 0.803 UI, 10.53 pJ/b, and its worse slicer 66.5 ps from the eye centre
(stretch rows, which gate nothing). The line bench is new: it measures idac and the line on
transistors at each corner and runs the logic's range trim on the model of that line, with the other
model figures typed in as the corner's nominal ones; of those the range trim reads only the path and
comparator offsets. Its row guards the circuit fault that moves a row of the model (idac's full-
scale mirror drawn at mult 240). Each open row is in `signoff/pending`.

Diagnostics from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Line delay t0 / t63 after range trim (ps) | 603 / 1223 | 629 / 1232 | 597 / 1239 |
| Trims found by the transistor range trim (trim_base, trim_fs) | 109, 90 | 104, 102 | 70, 66 |
| Path offset left by the replica (ps) | 31 | 20 | 15 |
| d at code 0 and deskew mid-code (UI) | −0.17 | −0.55 | +0.04 |
| Codes from the logic (line, deskew, gate, VREF) | 33, 17, 5, 25 | 32, 5, 5, 29 | 30, 35, 5, 22 |
| Slicers' distance from the eye centre, even / odd (ps) | 14.2 / −7.9 | 6.2 / −24.0 | 2.2 / −5.1 |
| Strobe duty error, clk_o spacing less one UI (ps) | −20.1 | −28.4 | −6.0 |
| Model's line after the logic's range trim, t0 / t63 (ps), line bench | 603 / 1229 | 707 / 1334 | 587 / 1212 |

The line bench's ss figures hold the corner's typed-in path offset (−85 ps), so its t63 sits
above 2 UI by that much; the blocks and lane benches use the measured one.

`doc/eye_tt.png` is the slicer input of the tt lane run of the CI run of `1b7f804`,
`doc/bathtub_tt.png` the model's margin scan and `doc/training_tt.png` the training trace of the
logic in its blocks bench at tt from the same run (`make plots` with `RUN` set to a run folder draws
the last two again). `doc/channel_loss.png` is computed from the channel model by
`channel/make_channel.py`. The corner crossings are in `doc/corners.rst`.

### CPU time

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks (s) | 2009 | 1908 | 3310 |
| lane (s) | 1345 | 1333 | 1751 |
| lane at 1.866 Gb/s, stretch (s) | 1350 |  |  |
| recal (s) |  | 1803 | 2105 |
| line (s) | 84 | 79 | 101 |
| offset, 30 samples (s) | 706 | 578 | 658 |
| logic (s, no corner) | 134 |  |  |

The sign-off run on a clean clone of `1b7f804` took 78 minutes of wall time on 8 cores (4668
s): 42 s of pytest, 3663 s for the rows and 946 s for the three faults. This misses the aim of
30 minutes for CI by more than the run of `bae6a10` (51 minutes). The benches of the rows add up
to about 19 250 CPU s; the tt lane is 500 CPU s cheaper without its Gear rerun, but the
1.866 Gb/s stretch lane now runs through (1350 CPU s) and signoff starts it after every corner
run, so it ends the rows alone. The third fault splits the faults' cores three ways, and the
rx_dq trim fault's 90 offset samples then take 16 minutes. Every bench that needs codes measures
the blocks again at its corner. The attempts to shorten this are under design failures, "CI
longer than 30 minutes"; the figure stands in `signoff/pending` as `ci_time`. Two runs shared the
machine with this CI run: the recal bench at ss for its first 10 minutes and a trim search at a
crossing (one ngspice at a time) for its first 38 minutes.

## Commands

Run the lane at the typical corner and write its eye plot (`doc/eye_tt.png`):

    make lane-tt

Run the tests (pytest, then the whole sign-off run):

    make test

`make cell CELL=<bench> CORNER=<tt|ss|ff>` runs one block testbench from `benches/cells/`,
`make crossings` runs all of them once at the corner crossings (outside CI), `make rtl` synthesises
the logic and fails on a latch, `make logic` runs the logic bench, `make plots RUN=<folder>`
draws the margin scan and the training trace from a sign-off run folder, and `make cases
RUN=<folder>` writes the logic bench's parameter sets (`tests/cases/params_<corner>.json`) from the
blocks bench of a sign-off run folder. Every ngspice run logs its deck and CPU seconds in
`decks.log` in its bench's run folder.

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
| `wandqs/` | benches (blocks, lane, recal, line, offset, logic), block measurements, model, training harness, plots |
| `tests/` | pytest, the cocotb cases and reset test (`tests/logic/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, failures, corner crossings, plots |
