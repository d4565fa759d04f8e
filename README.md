# wandqs

wandqs is the read side of an LPDDR4-style DRAM PHY in SKY130 at 1.8 V. A lane is one DQ bit and the
DQS strobe at 1.6 Gb/s, built from transistors: pad and ODT, receivers against a trained VREF, a
strobe gate trained on the preamble, a delay line of symmetric-load cells whose range is anchored to
the controller's 800 MHz clock by a transistor phase comparator, per-bit deskew, two StrongARM
slicers and a deserialiser. The logic and the bit-by-bit model for a byte of eight bits sharing one
strobe are still to come (see `signoff/pending`).

```
DQ ─ pad_esd ─ odt ─ rx_dq ─ dq_match ─ deskew ─┬─ slicer_e (clk_e) ─┐
            vref_dac ─┘                          └─ slicer_o (clk_o) ─┴─ deser ─ q[7:0] @ 200 MHz
DQS_t/c ─ pad_esd ─ odt ─ rx_dqs ─ dqs_gate ─ vcdl ─ c2c ─ clk_e / clk_o ─ div4 (clk_o) ─ clk_div
                       ck800 ─┘        └ idac (code, trim_base, trim_fs; i0 to dq_match)
ck800 ─ replica of the gate multiplexer and c2c ─ phase_cmp (clk_e against it) ─ late
bias ─ rx_dq, rx_dqs, idac
```

The range trim runs in a refresh window with the strobe gate in calibration mode, so the line carries
ck800. A successive-approximation search of `trim_base` at code 63 lines `clk_e` up with the next
rising edge of ck800, and a search of `trim_fs` at code 0 lines it up with the falling edge half a
period earlier. The line then spans exactly one UI over its 64 codes at every corner, so a code is a
fixed fraction of a UI.

## Results

Figures from the CI run of commit `c019d0b` (`signoff run signoff/wandqs.toml -j 8` in `.ci/run`,
clean clone), lane bench on the schematics: no block is drawn yet, so nothing here comes from an
extracted layout. Each lane run carries 16 lead-in bits, 128 bits of PRBS7 and a spare word
(160 bits) through the channel, so 128 error-free bits say nothing about a low error rate. The
figures below the first four rows are the bench's own diagnostics.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s (bits compared) | 0 (128) | 0 (128) | 0 (128) | 0 (at least 127) |
| Eye width at the slicer input (UI) | 0.813 | 0.700 | 0.815 | at least 0.5 |
| Deserialiser words received of 20 | 20 | 20 | 20 |  |
| Energy, DQ bit and strobe path (pJ/b) | 6.92 | 6.18 | 7.98 | at most 12 at tt (stretch) |
| Line delay t0 / t63 after range trim (ps) | 607 / 1228 | 687 / 1336 | 587 / 1208 | span 562.5 to 687.5 |
| Largest line step (ps) | 22.3 | 20.8 | 19.8 | at most 25 |
| Trims found (trim_base, trim_fs) | 108, 143 | 65, 136 | 81, 115 |  |
| Path offset left by the replica (ps) | 20 | -85 | 37 |  |
| Deskew range / largest step (ps) | 418 / 6.9 | 703 / 11.7 | 246 / 4.0 | at least 200 / at most 20 |
| d at code 0 and deskew mid-code (UI) | -0.04 | -0.40 | +0.18 | ±0.1 in the plan |
| Codes used (line, deskew, gate) | 42, 28, 6 | 42, 11, 5 | 42, 61, 6 |  |
| rx_dq peak gain | 129 | 4265 | 95 | at least 40 in the plan |

At 1.866 Gb/s and tt (stretch) the same bench found 0 errors in 128 bits, an
eye of 0.771 UI and 6.45 pJ/b. The plan's ±0.1 UI for d is missed at ss and ff
(see `doc/failures.rst`). The channel's loss plot (`doc/channel_loss.png`) is computed from the
channel model by `channel/make_channel.py`. The eye plot (`doc/eye_tt.png`) is the slicer input of
the tt lane run of that CI, drawn by `python3 -m wandqs.plots eye` from its run folder.

## Commands

Run the lane at the typical corner and write its eye plot (`doc/eye_tt.png`):

    make lane-tt

Run the tests (pytest, then the whole sign-off run):

    make test

`make cell CELL=<bench> CORNER=<tt|ss|ff>` runs one block testbench from `benches/cells/`.

## Tools

The project needs ngspice 45, xschem, the SKY130 PDK under `PDK_ROOT`, Python 3.11 with the
packages in `pyproject.toml`, and `signoff`, the machine's tested sign-off command, which runs every
bench at every corner and compares each figure with the locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. While anything stands in `signoff/pending`, the run ends SIGNOFF OPEN.

CI (`.ci/run`) installs the Python packages, builds the netlists from the schematics and runs
`make test`. The last CI run took 22 minutes (1294 s) of wall time on 8 cores.

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | `dq_slice`, `dqs_path` and `lane`, the levels above the leaf cells |
| `channel/` | the RLGC channel and its generator |
| `benches/` | block testbenches and the DRAM driver model |
| `wandqs/` | lane bench, measurements, plots |
| `tests/` | pytest |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, failures, plots |
