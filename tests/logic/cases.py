import functools
import json
import os
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from wandqs import model as bytemodel
from wandqs import range_trim, training
from wandqs.cases import measured
from wandqs.offset_cal import OffsetCal
from wandqs.training import (BITS, CAL_FAIL_BITS, COMMAND, COMMAND_CLEAR, COMMAND_WINDOW, ERROR_COUNT,
                             FLAG, Harness, LINE_TABLE, MODE, MODE_CHECK, MODE_READ, MODE_RECAL, OVERRIDE,
                             RECAL_INTERVAL, RX_TRIM, SKEW_CODE, SKEW_TABLE, STEP_ENABLE, TRIM_BASE, TRIM_FS,
                             UI, VCDL_CODE, VREF_CODE)

UI_S = 625e-12
RESULTS = os.environ.get("LOGIC_RESULTS")
BENCHES = []


class Checks:
    def __init__(self, name):
        self.name = name
        self.items = []

    def __call__(self, condition, what):
        self.items.append({"pass": bool(condition), "what": what})
        if not condition:
            cocotb.log.warning(f"{self.name}: failed: {what}")
        return bool(condition)


def record(name, items, error=None):
    if not RESULTS:
        return
    path = Path(RESULTS)
    cases = json.loads(path.read_text()) if path.exists() else []
    cases.append({"case": name, "checks": items, "error": error})
    path.write_text(json.dumps(cases, indent=1))


def case(function=None, sync_stages=None):
    """A bench case: its checks are recorded one by one, and a crash counts as one failed check.

    sync_stages names a build of wandqs_byte with that synchroniser stage count, the only build
    in which the logic bench runs the case.
    """
    if function is None:
        return functools.partial(case, sync_stages=sync_stages)

    @cocotb.test()
    @functools.wraps(function)
    async def wrapper(dut):
        checks = Checks(function.__name__)
        error = None
        BENCHES.clear()
        try:
            if sync_stages is not None:
                built = int(dut.SYNC_STAGES.value)
                checks(built == sync_stages, f"built with {sync_stages} synchroniser stages ({built})")
            await function(dut, checks)
        except Exception:
            error = traceback.format_exc()
            checks(False, "the case ran to its end")
            cocotb.log.error(error)
        faults = [fault for bench in BENCHES for fault in bench.errors]
        checks(not faults, f"the testbench saw the logic behave as agreed ({faults})")
        record(function.__name__, checks.items, error)
        failed = [item["what"] for item in checks.items if not item["pass"]]
        assert not failed, f"{len(failed)} checks failed: {failed}"
    return wrapper


async def harness(dut, params, seed=1, **options):
    model = bytemodel.ByteModel(params, seed=seed, skew=options.pop("skew", None),
                                offsets=options.pop("offsets", None))
    for previous in BENCHES:
        previous.stop()
    bench = Harness(dut, model, seed=seed, **options)
    BENCHES.append(bench)
    await bench.start()
    return bench


def centring_error(model, bit):
    """Middle of the earliest and latest sampling instant from the eye centre, and the worse margin.

    The instants spread over the burst's start-up, so each slicer's error is its farthest instant and
    not its centre; the centring is judged on the middle of the spread, as the sweep centres it.
    """
    eye = model.sampling(bit)
    offset = bytemodel.eye_offset(eye, model.params.ui)
    return offset, float(eye["margin"]), [eye[name]["slip"] for name in ("even", "odd")]


def check_centring(checks, bench, tolerance_codes=1.0, label=""):
    bench.sync_codes()
    model = bench.model
    delays = model.line_delay(np.arange(64))
    code = model.codes["vcdl_code"]
    step = delays[min(code, 62) + 1] - delays[max(code, 1) - 1]
    step = step / 2
    errors, margins, slips = zip(*(centring_error(model, bit) for bit in range(BITS)))
    mean = float(np.mean(errors))
    checks(abs(mean) <= tolerance_codes * step,
           f"{label}strobe within {tolerance_codes} code of the byte's eye centre "
           f"({mean * 1e12:.1f} ps, step {step * 1e12:.1f} ps)")
    checks(all(slip == [0, 0] for slip in slips), f"{label}no bit sampled a neighbouring bit ({slips})")
    checks(min(margins) > 100e-12, f"{label}every bit keeps 100 ps of margin ({min(margins) * 1e12:.0f} ps)")
    return mean


def check_trained(checks, result, label=""):
    checks(result["finished"], f"{label}training ended")
    checks(result["trained"], f"{label}training reported done")
    raised = [name for name in training.FLAGS if result[name]]
    checks(not raised, f"{label}no flag raised ({raised})")


def check_clean(checks, traffic, label=""):
    checks(sum(traffic["errors"]) == 0, f"{label}PRBS checker counted no error ({traffic['errors']})")
    checks(traffic["bits"] == 16 * traffic["sent"] * BITS, f"{label}checker counted every bit ({traffic['bits']})")
    checks(traffic["received"] == traffic["sent"], f"{label}every word reached the controller "
           f"({traffic['received']} of {traffic['sent']})")
    checks(traffic["bit_errors"] == 0, f"{label}words equal those sent ({traffic['bit_errors']} bits differ)")


# TRAINING
@case
async def training_then_prbs(dut, checks):
    bench = await harness(dut, measured("tt"))
    result = await bench.train()
    check_trained(checks, result)
    checks(result["training_time_us"] < 100, f"training within 100 us ({result['training_time_us']:.1f} us)")
    checks(all(400 < width < 625 for width in result["eye_width_ps"]),
           f"eye widths in ps plausible ({result['eye_width_ps']})")
    check_centring(checks, bench)
    checks(abs(result["code"] - 32) <= 4, f"the deskew takes the byte's common offset, so the line ends near "
           f"its middle code ({result['code']})")
    traffic = await bench.prbs_reads(16, words=8)
    check_clean(checks, traffic)


async def gate_case(dut, checks, tdqsck):
    bench = await harness(dut, measured("tt"), tdqsck=tdqsck)
    result = await bench.train()
    check_trained(checks, result)
    model = bench.model
    opened = model.gate_open()
    start = model.preamble_start(tdqsck)
    first_edge = start + 2 * bytemodel.PREAMBLE_TCK * model.params.ui
    checks(start + 0.5 * UI_S <= opened <= first_edge - 0.5 * UI_S,
           f"gate opens inside the preamble with half a UI to spare ({(opened - start) * 1e12:.0f} ps "
           f"after its start, {(first_edge - opened) * 1e12:.0f} ps before the first edge)")
    traffic = await bench.prbs_reads(6, words=4)
    check_clean(checks, traffic)


@case
async def gate_tdqsck_short(dut, checks):
    await gate_case(dut, checks, 1.5e-9)


@case
async def gate_tdqsck_long(dut, checks):
    await gate_case(dut, checks, 3.5e-9)


# READ PATH
PATH_FLAGS = ("fifo_overflow", "fifo_underflow", "command_dropped")


def check_path_flags(checks, flags, label=""):
    raised = [name for name in PATH_FLAGS if flags[name]]
    checks(not raised, f"{label}no FIFO or dropped-command flag ({raised})")


class FifoWrites:
    """The FIFO's writes, taken and refused, while the sequencer is busy: those under cal_en, when
    only ck800 clocks the strobe domain, and the words its own training reads should bring."""

    def __init__(self, bench):
        self.bench = bench
        self.in_calibration = 0
        self.in_window = 0
        self.training_words = 0
        fifo = bench.dut.fifo
        self.tasks = [cocotb.start_soon(self._writes(fifo.write_binary)),
                      cocotb.start_soon(self._writes(fifo.overflow_toggle)),
                      cocotb.start_soon(self._reads())]

    async def _writes(self, handle):
        while True:
            await handle.value_change
            if self.bench.value("busy"):
                self.in_window += 1
                self.in_calibration += self.bench.value("cal_en") or self.bench.value("rx_cal")

    async def _reads(self):
        dut = self.bench.dut
        while True:
            await RisingEdge(dut.read_en)
            if self.bench.value("busy"):
                self.training_words += 1 if self.bench.step() == training.STEP_GATE else training.WORDS

    def stop(self):
        for task in self.tasks:
            task.cancel()
        return self


def check_window_writes(checks, writes, label=""):
    writes.stop()
    checks(writes.in_calibration == 0, f"{label}no FIFO write under cal_en ({writes.in_calibration})")
    checks(writes.in_window == writes.training_words, f"{label}the window's FIFO writes are the words of its "
           f"own training reads ({writes.in_window} against {writes.training_words})")


async def trained_reads(dut, checks, **options):
    bench = await harness(dut, measured("tt"), **options)
    check_trained(checks, await bench.train())
    await bench.write(MODE, MODE_READ | MODE_CHECK)
    await bench.restart_checker()
    return bench


@case
async def isolated_bl16(dut, checks):
    bench = await trained_reads(dut, checks)
    for index in range(8):
        bench.pop_delay = index % 2
        before = len(bench.words)
        await bench.issue(1)
        await bench.drain()
        checks(len(bench.words) == before + 1, f"isolated BL16 read {index} (pop {bench.pop_delay} cycles after "
               f"read_valid) delivered its one word ({len(bench.words) - before})")
    errors, bits = await bench.checked()
    check_clean(checks, {"errors": errors, "bits": bits, **bench.word_errors()})
    check_path_flags(checks, await bench.flags())


@case
async def back_to_back(dut, checks):
    bench = await trained_reads(dut, checks)

    # seamless pairs, one-cycle gaps, and a long stream
    for words, gap in ((2, 0), (2, 1), (1, 1), (1, 0), (3, 2), (1, 1)):
        await bench.issue(words, gap)
    await bench.issue(48)
    await bench.drain()
    first = dict(bench.word_errors())

    # a range trim in a window clocks the FIFO side with ck800
    words_before = len(bench.words)
    writes = FifoWrites(bench)
    checks(await bench.command_window(), "the commanded window ran")
    check_window_writes(checks, writes)
    checks(len(bench.words) == words_before, "no word reached the controller during the window")

    for words, gap in ((1, 0), (2, 3), (1, 1)):
        await bench.issue(words, gap)
    await bench.drain()
    errors, bits = await bench.checked()
    traffic = {"errors": errors, "bits": bits, **bench.word_errors()}
    checks(first["received"] == first["sent"], f"no word lost before the window ({first})")
    check_clean(checks, traffic)
    check_path_flags(checks, await bench.flags())


async def stream_phases(dut, checks):
    """At 20 phases of the strobe against the word clock, a 40-word stream read by a controller that
    pops in the cycle of read_valid, and two 20-word streams one cycle apart read by one that pops
    a cycle later."""
    bench = await trained_reads(dut, checks)
    for step in range(20):
        bench.phase_ps = 500 * step
        bench.pop_delay = 0
        await bench.issue(40)
        await bench.drain()
        bench.pop_delay = 1
        await bench.issue(20)
        await bench.issue(20)
        await bench.drain()
    errors, bits = await bench.checked()
    check_clean(checks, {"errors": errors, "bits": bits, **bench.word_errors()},
                "streams at 20 phases, pop 0 and 1 cycles late: ")
    check_path_flags(checks, await bench.flags())


@case
async def stream_at_every_phase(dut, checks):
    await stream_phases(dut, checks)


@case(sync_stages=3)
async def stream_three_stage_sync(dut, checks):
    await stream_phases(dut, checks)


async def read_then_refresh(bench, words, delay):
    """A burst of read commands with refresh_window high delay cycles after the last of them
    (0 is the same cycle)."""
    dut = bench.dut
    bench.pending.append(words)
    await RisingEdge(dut.clk_word)
    for cycle in range(words + delay):
        dut.read_cmd.value = int(cycle < words)
        dut.refresh_window.value = int(cycle == words - 1 + delay)
        await RisingEdge(dut.clk_word)
    dut.read_cmd.value = 0
    dut.refresh_window.value = 0
    await FallingEdge(dut.clk_word)


@case
async def refresh_after_read(dut, checks):
    bench = await trained_reads(dut, checks)
    await bench.write(RECAL_INTERVAL, 1)
    await bench.write(MODE, MODE_READ | MODE_CHECK | MODE_RECAL)
    windows = await bench.read(training.WINDOW_COUNT)
    for delay in range(4):
        writes = FifoWrites(bench)
        await read_then_refresh(bench, 8, delay)
        checks(await bench.window_run(), f"refresh {delay} cycles after the last read ran a window")
        check_window_writes(checks, writes, f"refresh at {delay}: ")
        started = bench.window_started[1] if bench.window_started else None
        checks(started == len(bench.expected_words) == len(bench.words),
               f"refresh at {delay}: every word arrived before the window began and none in it "
               f"({started} and {len(bench.words)} of {len(bench.expected_words)})")
    ran = await bench.read(training.WINDOW_COUNT) - windows
    checks(ran == 4, f"four windows counted ({ran})")

    # the read after the last window
    await bench.issue(8)
    await bench.drain()
    errors, bits = await bench.checked()
    check_clean(checks, {"errors": errors, "bits": bits, **bench.word_errors()})
    check_path_flags(checks, await bench.flags())

    # a refresh held high over several cycles counts once
    await bench.write(RECAL_INTERVAL, 2)
    dut.refresh_window.value = 1
    await ClockCycles(dut.clk_word, 4)
    dut.refresh_window.value = 0
    await FallingEdge(dut.clk_word)
    held = await bench.window_run()
    second = await bench.refresh()
    checks(not held and second, f"a refresh four cycles long counted once (windows {held}, then {second})")

    # commands that come while a window runs are dropped and flagged
    for name, command in (("read", "read_cmd"), ("training", None)):
        await bench.write(COMMAND, COMMAND_WINDOW)
        await RisingEdge(dut.clk_word)
        await FallingEdge(dut.clk_word)
        running = await bench.window_begun()
        if command:
            dut.read_cmd.value = 1
            await ClockCycles(dut.clk_word, 1)
            dut.read_cmd.value = 0
        else:
            await bench.write(COMMAND, training.COMMAND_TRAIN)
        await bench.wait_idle()
        flags = await bench.flags()
        checks(running and flags["command_dropped"], f"a {name} command in a window raised command_dropped")
        await bench.write(FLAG, 1 << training.FLAGS.index("command_dropped"))
    checks(not bench.errors, f"no read began for the dropped commands ({bench.errors})")
    checks(not any((await bench.flags()).values()), "every flag clear at the end")


@case
async def read_mode_mid_stream(dut, checks):
    bench = await harness(dut, measured("tt"))
    check_trained(checks, await bench.train())
    await bench.write(MODE, MODE_READ)
    kept = []
    for phase_ps in (0, 7500):
        bench.phase_ps = phase_ps
        for offset in range(4):
            sent, got = len(bench.expected_words), len(bench.words)
            stream = cocotb.start_soon(bench.issue(12))
            if offset:
                await ClockCycles(dut.clk_word, offset)
            await bench.write(MODE, 0)
            await stream
            await bench.drain()

            # the gate closes after read_en, so the burst is written to the end of read_en or not at all
            cut = [fault for fault in bench.errors if fault.startswith("read_en stayed")]
            bench.errors = [fault for fault in bench.errors if fault not in cut]
            gated = int(cut[0].split()[2]) if len(cut) == 1 else None
            words = bench.words[got:]
            expected = bench.expected_words[sent:]
            kept.append(len(words))
            checks(gated is not None and len(words) in (0, gated) and words == expected[:len(words)],
                   f"mode off {offset} cycles into a stream at {phase_ps} ps: none or all of the {gated} gated "
                   f"words, whole and in order ({len(words)} of {len(expected)} sent)")

            # read mode on again, and the next burst arrives unshifted
            await bench.write(MODE, MODE_READ)
            sent, got = len(bench.expected_words), len(bench.words)
            await bench.issue(4)
            await bench.drain()
            checks(bench.words[got:] == bench.expected_words[sent:],
                   f"the burst after it whole and in order ({len(bench.words) - got} words)")
    checks(0 in kept and max(kept) > 0, f"bursts cut to whole words and bursts not written at all ({kept})")
    check_path_flags(checks, await bench.flags())


# CENTRING
@case
async def edge_outside_sweep(dut, checks):
    base = measured("tt")
    for label, shift, side in (("late data: ", 0.2, "right"), ("early data: ", -0.22, "left")):
        params = base.copy(rx_delay_rise=base.rx_delay_rise + shift * UI_S,
                           rx_delay_fall=base.rx_delay_fall + shift * UI_S)
        bench = await harness(dut, params)
        # without deskew, whose move to the line's middle code leaves the second centring's edges
        # inside the sweep
        result = await bench.train(read_steps=training.CENTRE_STEPS)
        check_trained(checks, result, label)
        if side == "right":
            checks(min(result["right_edge"]) > 63,
                   f"{label}right edges found beyond code 63 ({result['right_edge']})")
        else:
            checks(max(result["left_edge"]) < 0, f"{label}left edges found before code 0 ({result['left_edge']})")
        check_centring(checks, bench, label=label)
        check_clean(checks, await bench.prbs_reads(4, words=4), label)


@case
async def nonlinear_table(dut, checks):
    base = measured("tt")
    reference = base.line_current.size // 2
    scale = base.line_delay[reference] * base.line_current[reference] ** 1.6
    params = base.copy(line_delay=scale * base.line_current ** -1.6)
    bench = await harness(dut, params)
    # the first centring's edges, without the deskew's move to the line's middle code
    result = await bench.train(read_steps=training.CENTRE_STEPS)
    check_trained(checks, result)
    table = bench.model.line_delay(np.arange(64))
    steps = np.diff(table)
    checks(steps.max() / steps.min() > 2.2, f"the line is strongly nonlinear (steps {steps.min() * 1e12:.1f} "
           f"to {steps.max() * 1e12:.1f} ps)")
    check_centring(checks, bench)

    # the same edges averaged in codes would sit further off
    left = np.mean([table[code] for code in result["left_edge"] if 0 <= code < 64])
    right = np.mean([table[code] for code in result["right_edge"] if 0 <= code < 64])
    middle_code = int(round(np.mean(result["left_edge"] + result["right_edge"])))
    by_delay = int(np.argmin(np.abs(table - (left + right) / 2)))
    checks(abs(by_delay - result["code"]) <= 1, f"code from the table's delays ({result['code']} against {by_delay})")
    checks(middle_code != result["code"], f"averaging codes would give another code ({middle_code})")


@case
async def skew_on_ff(dut, checks):
    skew = np.array([0.09, -0.09, 0.05, -0.05, 0.0, 0.09, -0.09, 0.02]) * UI_S
    bench = await harness(dut, measured("ff"), skew=skew)
    result = await bench.train()
    check_trained(checks, result)
    codes = np.array(result["skew"])
    order = np.argsort(skew)
    checks(np.all(np.diff(codes[order]) <= 1), f"later bits get less deskew ({codes.tolist()})")
    table = bench.model.params.deskew_delay
    spread = table[codes[1]] - table[codes[0]]
    checks(abs(spread - 0.18 * UI_S) < 20e-12, f"deskew apart by the skew ({spread * 1e12:.0f} ps for 112 ps)")
    check_centring(checks, bench)
    check_clean(checks, await bench.prbs_reads(6, words=4))


LINE_MIDDLE = 32                # the line code that the deskew moves every bit's centre to


def nearest_code(table, target):
    """The first code whose table delay lies nearest the target, as the logic's scan keeps it."""
    return int(np.argmin(np.abs(np.asarray(table, dtype=np.int64) - target)))


def centre_sums(table, left, right):
    """Twice each bit's eye centre in ps from its recorded edges. An edge below code 0 reads the
    next bit, a UI earlier than its code, and one above code 63 the previous bit."""
    def delay(edge):
        return table[edge % 64] + (-training.UI_PS if edge < 0 else training.UI_PS if edge > 63 else 0)
    return [delay(low) + delay(high) for low, high in zip(left, right)]


def line_target(sums):
    """The byte's eye centre in ps, the mean of every edge rounded half up as the logic does."""
    return (sum(sums) + BITS) // (2 * BITS)


@case
async def direct_search(dut, checks):
    for corner in ("tt", "ff"):
        label = f"{corner}: "
        bench = await harness(dut, measured(corner))
        first = await bench.train(read_steps=training.CENTRE_STEPS)
        check_trained(checks, first, label)
        line = [await bench.read(LINE_TABLE + code) for code in range(64)]
        skew = [await bench.read(SKEW_TABLE + code) for code in range(64)]
        checks(line == training.line_table(bench.model, first["trim_base"], first["trim_fs"]),
               f"{label}line table reads back as loaded")
        checks(skew == training.skew_table(bench.model.params), f"{label}deskew table reads back as loaded")
        sums = centre_sums(line, first["left_edge"], first["right_edge"])
        expected = nearest_code(line, line_target(sums))
        checks(first["code"] == expected, f"{label}first centring's line code is the direct search's "
               f"({first['code']} against {expected})")

        # deskew and second centring from the first centring's edges
        finished = await bench.run_steps(training.READ_STEPS & ~training.CENTRE_STEPS)
        second = await bench.snapshot()
        checks(finished and second["trained"], f"{label}deskew and second centring ended")
        targets = [skew[code] + line[LINE_MIDDLE] - (total >> 1) for code, total in zip(first["skew"], sums)]
        expected_skew = [nearest_code(skew, target) for target in targets]
        checks(second["skew"] == expected_skew, f"{label}deskew codes are the direct search's "
               f"({second['skew']} against {expected_skew})")
        expected = nearest_code(line, line_target(centre_sums(line, second["left_edge"], second["right_edge"])))
        checks(second["code"] == expected, f"{label}second centring's line code is the direct search's "
               f"({second['code']} against {expected})")
        check_centring(checks, bench, label=label)


# RECALIBRATION
DRIFT = 60e-12                  # DQ path drift from 25 to 105 C
DRIFT_WINDOWS = 20
DRIFT_SEEDS = (1, 2, 3)


@case
async def recal_follows_drift(dut, checks):
    # A single draw of jitter and offsets says little here, because the line's step is 10 ps and
    # the edges come from single training reads, so the drift runs on three seeds.
    params = measured("tt")
    for seed in DRIFT_SEEDS:
        label = f"seed {seed}: "
        bench = await harness(dut, params, seed=seed)
        result = await bench.train()
        check_trained(checks, result, label)
        start_code = result["code"]
        await bench.write(MODE, MODE_READ)
        for index in range(DRIFT_WINDOWS):
            drift = DRIFT * (index + 1) / DRIFT_WINDOWS
            bench.model.params = params.copy(rx_delay_rise=params.rx_delay_rise + drift,
                                             rx_delay_fall=params.rx_delay_fall + drift)
            checks(await bench.command_window(), f"{label}window {index} ran")
            await bench.reload_table()
        final = await bench.snapshot()
        checks(final["windows"] == DRIFT_WINDOWS, f"{label}{DRIFT_WINDOWS} windows run ({final['windows']})")
        table = bench.model.line_delay(np.arange(64))
        moved = table[final["code"]] - table[start_code]
        checks(abs(moved - DRIFT) <= 12e-12, f"{label}line moved with the {DRIFT * 1e12:.0f} ps drift "
               f"({moved * 1e12:.0f} ps)")
        check_centring(checks, bench, label=label)
        check_clean(checks, await bench.prbs_reads(4, words=4), label)


def dither(pattern):
    return lambda cycle: pattern[cycle % len(pattern)]


@case
async def tracking_holds_on_dither(dut, checks):
    bench = await harness(dut, measured("tt"))
    check_trained(checks, await bench.train())
    trims = (await bench.read(TRIM_BASE), await bench.read(TRIM_FS))
    await bench.write(RECAL_INTERVAL, 1)
    await bench.write(MODE, MODE_READ | MODE_RECAL)
    rng = np.random.default_rng(5)
    moved = []
    for window in range(20):
        late = int(rng.integers(5, 12))           # 5 to 11 of 16 late, never 12 either way
        pattern = [1] * late + [0] * (16 - late)
        bench.late_source = dither(list(rng.permutation(pattern)))
        ran = await bench.refresh()
        now = (await bench.read(TRIM_BASE), await bench.read(TRIM_FS))
        if not ran or now != trims:
            moved.append((window, ran, now))
    checks(not moved, f"no trim moved over 20 refresh windows of dithering decisions ({moved})")

    # twelve of sixteen either way moves each anchor by exactly one step
    for late, sign in ((12, 1), (4, -1)):
        pattern = [1] * late + [0] * (16 - late)
        bench.late_source = dither(pattern)
        before = (await bench.read(TRIM_BASE), await bench.read(TRIM_FS))
        await bench.refresh()
        after = (await bench.read(TRIM_BASE), await bench.read(TRIM_FS))
        checks(after == (before[0] + sign, before[1] + sign),
               f"{late} of 16 late steps both trims by {sign:+d} ({before} to {after})")


DROOP = 0.01                    # supply droop during the tracking ramp
DROOP_FIGURES = ("line_delay", "rx_delay_rise", "rx_delay_fall", "strobe_to_line")


@case
async def tracking_ramp(dut, checks):
    start = measured("tt")
    warm = bytemodel.interpolate(start, measured("ss"), 5 / 80).copy(temp=30.0)

    # The first part ends on its tenth window, so the logic's refresh count starts the second at zero.
    before = 10 * 64 * training.REFRESH_S * training.RAMP_C_PER_S * 0.999
    middle = bytemodel.interpolate(start, warm, before / (warm.temp - start.temp))
    low = middle.copy(vdd=middle.vdd * (1 - DROOP))
    parts = (("before the droop: ", start, middle), ("after the droop: ", low, warm.copy(vdd=warm.vdd * (1 - DROOP))))


    bench = await harness(dut, start)
    check_trained(checks, await bench.train())
    for label, first, last in parts:
        ramp = await bench.ramp(first, last, interval=64, traffic_bits=30000)
        checks(ramp["windows_run"] == ramp["refreshes"] // 64 >= 10,
               f"{label}a window every 64 refreshes ({ramp['windows_run']} of {ramp['refreshes']})")
        checks(sum(ramp["errors"]) == 0, f"{label}no error while tracking ({ramp['errors']})")
        checks(ramp["bits"] >= 30000, f"{label}bits checked by the logic ({ramp['bits']})")
        checks(ramp["received"] == ramp["sent"] and ramp["bit_errors"] == 0,
               f"{label}every word arrived intact ({ramp['received']} of {ramp['sent']}, "
               f"{ramp['bit_errors']} bits differ)")
    check_centring(checks, bench)


@case
async def droop_moves_model(dut, checks):
    # No committed set was measured at a drooped supply, and the tt, ss and ff sets move process,
    # supply and temperature together, so no supply sensitivity can be taken from them and the
    # drooped figures equal the others. This case stays open until one is measured.
    middle = measured("tt")
    low = middle.copy(vdd=middle.vdd * (1 - DROOP))
    moved = [name for name in DROOP_FIGURES if not np.array_equal(getattr(low, name), getattr(middle, name))]
    checks(moved == list(DROOP_FIGURES), f"the 1 % droop moves the line's delay and the receivers' delays "
           f"(moved: {moved})")


# FAILURES THAT MUST END
@case
async def short_line_range_fail(dut, checks):
    bench = await harness(dut, measured("tt").short_line())
    result = await bench.train()
    checks(result["finished"], "training ended")
    checks(result["range_fail"], "range_fail raised")
    checks(result["stopped_in"] == "trim", f"stopped in the range trim ({result['stopped_in']})")
    checks(not result["trained"], "training not reported done")
    checks(result["cycles"] < 2000, f"ended within the range trim ({result['cycles']} cycles)")


@case
async def stopped_clock_range_fail(dut, checks):
    bench = await harness(dut, measured("tt"))
    # clk_o stops below the line current of code 63 at trim_base 120, which the search passes through
    stop = float(bench.model.line_current(63, trim_base=120, trim_fs=128))
    bench.model.clk_o_current = stop
    result = await bench.train()
    checks(result["finished"], "training ended")
    checks(result["range_fail"], "range_fail raised")
    checks(result["stopped_in"] == "trim", f"stopped in the range trim ({result['stopped_in']})")
    checks(not result["trained"], "training not reported done")
    trials = [row for row in bench.trace["decisions"] if row[1] == 1]
    below = [row for row in trials if bench.model.line_current(row[4], row[2], row[3]) < stop]
    checks(below and below[-1] == trials[-1], "the range trim ended in a trial whose clk_o had stopped")
    checks(result["trim_base"] not in (0, 255), f"no trim end was reached ({result['trim_base']})")

    # the same line with clk_o running at every current trims without a flag
    bench = await harness(dut, measured("tt"))
    check_trained(checks, await bench.train(read_steps=0), "running clk_o: ")


TRIAL_CYCLES = 24               # a range trim trial holds its codes for TRIM_SETTLE + VOTES cycles


def trim_trials(decisions):
    """The range trim's trials, as (trim_base, trim_fs, sel_fall), from the harness's trace of
    comparator decisions; codes held for less than a trial are those after the last decision."""
    runs = []
    for row in decisions:
        if row[1] != 1:
            continue
        codes = (row[2], row[3], row[5])
        if runs and runs[-1][0] == codes:
            runs[-1][1] += 1
        else:
            runs.append([codes, 1])
    return [codes for codes, length in runs if length >= TRIAL_CYCLES]


@case
async def range_trim_and_mirror(dut, checks):
    bench = await harness(dut, measured("tt"))
    rng = np.random.default_rng(11)
    decided = {}

    def late(cycle):
        codes = bench.model.codes
        key = (codes["trim_base"], codes["trim_fs"], codes["sel_fall"])
        if key not in decided:
            decided[key] = int(rng.integers(0, 2))
        return decided[key]

    bench.late_source = late
    await bench.write(UI, training.UI_PS)
    await ClockCycles(dut.clk_word, 10)         # the read path's drain after reset
    checks(await bench.run_steps(1), "the range trim ended")
    trials = trim_trials(bench.trace["decisions"])
    result = await bench.snapshot()

    # the Python mirror on the same decisions
    expected, trims, failed = range_trim.replay(decided[trial] for trial in trials)
    mirrored = [(trial["trim_base"], trial["trim_fs"], trial["anchor"]) for trial in expected]
    checks(mirrored == trials, f"mirror trials equal the RTL's ({len(mirrored)} against {len(trials)})")
    checks(trims == {"trim_base": result["trim_base"], "trim_fs": result["trim_fs"]},
           f"mirror trims equal the RTL's ({trims} against {result['trim_base']}, {result['trim_fs']})")
    checks(failed == result["range_fail"], f"mirror range_fail equals the RTL's ({failed})")


@case
async def offset_beyond_trim(dut, checks):
    offsets = np.array([0.004, -0.01, 0.09, 0.0, 0.02, -0.02, 0.01, -0.005])
    bench = await harness(dut, measured("tt"), offsets=offsets)
    result = await bench.train()
    checks(result["finished"], "training ended")
    checks(result["cal_fail"], "cal_fail raised")
    checks(result["cal_fail_bits"] == 1 << 2, f"only bit 2 failed ({result['cal_fail_bits']:#04x})")
    checks(result["stopped_in"] == "offset", f"stopped in offset calibration ({result['stopped_in']})")
    checks(not result["trained"], "training not reported done")


@case
async def offset_trim_and_mirror(dut, checks):
    offsets = np.array([0.04, -0.04, 0.025, -0.03, 0.0, 0.035, -0.015, 0.01])
    bench = await harness(dut, measured("tt"), offsets=offsets)
    bench.offset_log = []
    result = await bench.train()
    check_trained(checks, result)
    params = bench.model.params
    residual = bench.model.threshold() - params.vref_levels[result["vref"]]
    checks(np.all(np.abs(residual) <= 1.5 * params.rx_trim_step),
           f"offsets of up to 40 mV trimmed to one step ({np.round(residual * 1e3, 1).tolist()} mV)")

    # the Python mirror on the same decisions
    mirrors = [OffsetCal() for _ in range(BITS)]
    for start, decisions in bench.offset_log:
        for bit, mirror in enumerate(mirrors):
            mirror.clock(start, (decisions >> bit) & 1)
    checks([mirror.trim for mirror in mirrors] == result["trim"],
           f"mirror trims equal the RTL's ({[mirror.trim for mirror in mirrors]} against {result['trim']})")
    fails = sum(int(mirror.fail) << bit for bit, mirror in enumerate(mirrors))
    checks(fails == result["cal_fail_bits"], "mirror fail flags equal the RTL's")


@case
async def no_strobe_times_out(dut, checks):
    bench = await harness(dut, measured("tt"), tdqsck=None)
    result = await bench.train()
    checks(result["finished"], "training ended")
    checks(result["gate_timeout"], "gate_timeout raised")
    checks(result["stopped_in"] == "gate", f"stopped in gate training ({result['stopped_in']})")
    checks(not result["trained"], "training not reported done")

    # with the gate taken from an override, the first centring read times out instead
    await bench.write(COMMAND, COMMAND_CLEAR)
    await bench.write(OVERRIDE, 1 << 3)
    await bench.write(training.GATE_CODE, 7)
    finished = await bench.run_steps(1 << 3)
    flags = await bench.flags()
    checks(finished and flags["read_timeout"], f"a read with no strobe timed out ({flags})")


@case
async def missing_preamble_times_out(dut, checks):
    bench = await harness(dut, measured("tt"))
    bench.model.static_preamble = False
    result = await bench.train()
    checks(result["finished"], "training ended")
    checks(result["gate_timeout"], "gate_timeout raised")
    checks(not result["step_timeout"], "the gate step ended by its own time-out, not the step limit")
    checks(result["stopped_in"] == "gate", f"stopped in gate training ({result['stopped_in']})")
    checks(not result["trained"], "training not reported done")

    # the DRAM drove strobe and data on every gate read, and DQS_c toggled with the data
    reads = [read for read in bench.trace["reads"] if read[1] == training.STEP_GATE]
    checks(len(reads) == bytemodel.GATE_CODES, f"every gate code tried ({len(reads)} reads)")
    checks(all(len(read[7]) == BITS for read in reads), "every gate read carried strobe and data")
    seen = [read[6] for read in reads]
    checks(sum(seen) >= 4, f"pre read high on the data's strobe ({sum(seen)} of {len(seen)} codes)")


# CHECKER
@case
async def prbs_errors_counted(dut, checks):
    bench = await harness(dut, measured("tt"))
    check_trained(checks, await bench.train())
    await bench.write(MODE, MODE_READ | MODE_CHECK)
    await bench.restart_checker()
    rng = np.random.default_rng(11)
    planted = []
    for lane in range(BITS):
        positions = list(rng.choice(np.arange(8, 16 * 40), lane + 1, replace=False))
        positions += [16 * 5 + 15] if lane == 0 else []
        planted += [(lane, int(position)) for position in positions]
    bench.injections = list(planted)
    for _ in range(5):
        await bench.issue(8, gap=2)
    await bench.drain()
    errors, bits = await bench.checked()
    expected = [sum(1 for lane, _ in planted if lane == bit) for bit in range(BITS)]
    checks(errors == expected, f"checker counted every injected error ({errors} against {expected})")
    checks(bits == 5 * 8 * 16 * BITS, f"checker counted the bits ({bits})")
    checks(bench.word_errors()["bit_errors"] == sum(expected), "controller saw the same errors")


# WARNING FLAGS
def raised(result):
    return [name for name in training.FLAGS if result[name]]


@case
async def deskew_saturated(dut, checks):
    # a bit 0.4 UI late wants less delay than code 0 gives, one 0.35 UI early more than code 63 gives
    skew = np.array([0.4, -0.35, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]) * UI_S
    bench = await harness(dut, measured("ff"), skew=skew)
    result = await bench.train()
    checks(result["finished"] and result["trained"], "a saturated deskew does not end training")
    checks(raised(result) == ["deskew_saturated"], f"deskew_saturated raised alone ({raised(result)})")
    checks(result["skew"][:2] == [0, 63], f"the two bits end at the deskew's ends ({result['skew']})")
    checks(all(0 < code < 63 for code in result["skew"][2:]), f"the other bits inside its range ({result['skew']})")


@case
async def recentre_lost(dut, checks):
    bench = await harness(dut, measured("tt"))
    result = await bench.train()
    check_trained(checks, result)
    await bench.write(MODE, MODE_READ)

    # a receiver offset far above the eye fails every probe of bit 2
    offsets = bench.model.offsets.copy()
    offsets[2] += 0.3
    bench.model.set_offsets(offsets)
    await bench.write(COMMAND, COMMAND_WINDOW)
    await bench.wait_idle()
    final = await bench.snapshot()
    checks(final["windows"] == 1, f"the window ran ({final['windows']})")
    checks(raised(final) == ["recentre_lost"], f"recentre_lost raised alone ({raised(final)})")
    moved = (final["left_edge"][2] - result["left_edge"][2], final["right_edge"][2] - result["right_edge"][2])
    checks(moved == (3, -3), f"the lost bit's edges each moved in by the probe window ({moved})")
    checks(abs(final["code"] - result["code"]) <= 1, f"the line stays at the byte's centre "
           f"({result['code']} to {final['code']})")


@case
async def vref_clipped(dut, checks):
    base = measured("tt")
    levels = np.asarray(base.vref_levels)
    middle = float(np.mean(levels))

    # a DAC narrowed to 30 % of its span passes at every code
    bench = await harness(dut, base.copy(vref_levels=middle + 0.3 * (levels - middle)))
    result = await bench.train()
    checks(result["finished"] and result["trained"], "a clipped VREF window does not end training")
    checks(raised(result) == ["vref_clipped"], f"vref_clipped raised alone ({raised(result)})")
    checks(result["vref"] == 32, f"VREF at the middle of a window as wide as the DAC ({result['vref']})")
    check_centring(checks, bench)
    check_clean(checks, await bench.prbs_reads(4, words=4))


# REGISTERS AND MODES
RESET_VALUES = {MODE: 0, STEP_ENABLE: 0x7F, OVERRIDE: 0, UI: 625, RECAL_INTERVAL: 64, VCDL_CODE: 32,
                TRIM_BASE: 128, TRIM_FS: 128, training.GATE_CODE: 0, VREF_CODE: 30, FLAG: 0,
                CAL_FAIL_BITS: 0, SKEW_CODE: 32, RX_TRIM: 16, ERROR_COUNT: 0, training.EYE_WIDTH: 0,
                training.EDGES: 0}


@case
async def registers_and_modes(dut, checks):
    bench = await harness(dut, measured("tt"))
    values = {address: await bench.read(address) for address in RESET_VALUES}
    wrong = {hex(address): value for address, value in values.items() if value != RESET_VALUES[address]}
    checks(not wrong, f"reset values ({wrong})")

    for address, value in ((UI, 600), (RECAL_INTERVAL, 9), (LINE_TABLE + 5, 777), (SKEW_TABLE + 60, 333),
                           (STEP_ENABLE, 0x15)):
        await bench.write(address, value)
        checks(await bench.read(address) == value, f"register {address:#04x} holds {value}")
    await bench.write_many([(UI, 625), (STEP_ENABLE, 0x7F), (RECAL_INTERVAL, 64)])

    # overrides drive the outputs and read back
    await bench.write(VCDL_CODE, 17)
    await bench.write(OVERRIDE, 1)
    await FallingEdge(dut.clk_word)
    output = bench.value("vcdl_code")
    checks(output == 17 and await bench.read(VCDL_CODE) == 17, f"line code override ({output})")
    await bench.write(OVERRIDE, 0)
    await FallingEdge(dut.clk_word)
    checks(bench.value("vcdl_code") == 32, "override released")

    # a flag is sticky and clears on a written one
    bench.force_pop = True
    await ClockCycles(dut.clk_word, 3)
    bench.force_pop = False
    await ClockCycles(dut.clk_word, 3)
    flags = await bench.flags()
    checks(flags["fifo_underflow"], "a pop from the empty FIFO raised fifo_underflow")
    await bench.write(FLAG, 1 << 8)
    checks(not (await bench.flags())["fifo_underflow"], "fifo_underflow cleared by writing one")

    # register traffic and checker switching while a stream runs
    check_trained(checks, await bench.train())
    await bench.write(MODE, MODE_READ | MODE_CHECK)
    await bench.restart_checker()
    stream = cocotb.start_soon(bench.issue(60))
    await ClockCycles(dut.clk_word, 15)
    await bench.write(MODE, MODE_READ)
    await bench.write_many([(UI, 625), (RECAL_INTERVAL, 64), (SKEW_TABLE + 1, await bench.read(SKEW_TABLE + 1))])
    checks(await bench.read(RX_TRIM + 3) == bench.value("rx_trim") >> 15 & 31, "read-back during traffic")
    await bench.write(MODE, MODE_READ | MODE_CHECK)
    await stream
    await bench.drain()
    traffic = bench.word_errors()
    checks(traffic["received"] == traffic["sent"] and traffic["bit_errors"] == 0,
           f"stream intact through register traffic ({traffic})")
    errors, _ = await bench.checked()
    checks(sum(errors) == 0, f"checker kept its place while switched off ({errors})")

    # read mode off in the middle of a burst, then on again
    stream = cocotb.start_soon(bench.issue(30))
    await ClockCycles(dut.clk_word, 12)
    await bench.write(MODE, 0)
    await stream
    await bench.drain()
    stopped = len(bench.words)
    checks(stopped < len(bench.expected_words), "read mode off stops the words")
    cut = [fault for fault in bench.errors if fault.startswith("read_en stayed")]
    checks(len(cut) == 1, f"read mode off cut the read enable short ({cut})")
    bench.errors = [fault for fault in bench.errors if fault not in cut]
    await bench.write(MODE, MODE_READ | MODE_CHECK)
    await bench.restart_checker()
    for _ in range(3):
        await bench.issue(4, gap=1)
    await bench.drain()
    errors, bits = await bench.checked()
    check_clean(checks, {"errors": errors, "bits": bits, **bench.word_errors()}, "after read mode returns: ")

    # each table's one read port serves the bus while the sequencer is idle, and reads zero while busy
    line = [await bench.read(LINE_TABLE + code) for code in range(64)]
    checks(line == training.line_table(bench.model, *bench.table_trims), "line table reads back as loaded")
    skew = [await bench.read(SKEW_TABLE + code) for code in range(64)]
    checks(skew == training.skew_table(bench.model.params), "deskew table reads back as loaded")
    await bench.write(COMMAND, training.COMMAND_TRAIN)
    during = await bench.read(LINE_TABLE + 40)
    checks(bench.value("busy") and during == 0, f"a table read while training reads zero ({during})")
    await bench.wait_idle()


@case
async def reset_in_training(dut, checks):
    bench = await harness(dut, measured("tt"))
    await bench.write(COMMAND, 1)
    await ClockCycles(dut.clk_word, 1500)
    checks(bench.value("busy"), "training under way when reset comes")
    await bench.reset()
    outputs = {name: bench.value(name) for name in ("busy", "cal_en", "read_en", "rx_cal", "vcdl_code",
                                                    "trim_base", "trim_fs", "gate_code", "vref_code")}
    checks(outputs == {"busy": 0, "cal_en": 0, "read_en": 0, "rx_cal": 0, "vcdl_code": 32, "trim_base": 128,
                       "trim_fs": 128, "gate_code": 0, "vref_code": 30}, f"reset values after reset ({outputs})")
    known = all(set(str(getattr(dut, name).value)) <= {"0", "1"} for name in ("skew_code", "rx_trim", "read_data"))
    checks(known, "no unknown output after reset")
    result = await bench.train()
    check_trained(checks, result)
    check_centring(checks, bench)
    check_clean(checks, await bench.prbs_reads(4, words=4))
