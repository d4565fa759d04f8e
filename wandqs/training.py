"""The byte's logic in Icarus under cocotb, with the model of the analog side in the loop."""

import contextlib
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from wandqs import model as bytemodel
from wandqs import spice
from wandqs.measure import prbs7

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODULES = ("wandqs_sync", "wandqs_reset_sync", "wandqs_prbs", "wandqs_widen", "wandqs_fifo", "wandqs_regs",
           "wandqs_offset_cal", "wandqs_sequencer", "wandqs_byte")
TOP = "wandqs_byte"
BITS = 8
WORDS = 8                       # words a bit in a training read, a whole PRBS7 period, as in wandqs_sequencer
SEEDS = bytemodel.PRBS_SEEDS    # checker seeds, as in wandqs_byte
WORD_NS = 10                    # clk_word period
DIV_PS = 5000                   # clk_div period
UI_PS = 625
REFRESH_S = 3.9e-6              # model time between refresh windows
RAMP_C_PER_S = 1000.0           # 1 degC/ms
DECISION_PS = 300               # deserialiser parallel load after the eighth strobe edge
LATE_COPY_PS = 500              # clk_div_late behind the load
SLOW_DIV_PS = 20000             # clk_div_late period in refresh windows without the ck800 data
SETTLE_LIMIT = 40000            # clk_word cycles that any one run of the sequencer may take
TABLE_LIMIT_PS = 2047           # largest entry of the line and deskew tables

# REGISTERS
MODE, COMMAND, STATUS, FLAG, STEP_ENABLE, OVERRIDE, UI, RECAL_INTERVAL = range(8)
VCDL_CODE, TRIM_BASE, TRIM_FS, GATE_CODE, VREF_CODE, CAL_FAIL_BITS = range(8, 14)
CYCLES_LOW, CYCLES_HIGH, WINDOW_COUNT, WINDOW_MOVE, BITS_LOW, BITS_HIGH = range(14, 20)
SKEW_CODE, RX_TRIM, EYE_WIDTH, EDGES, ERROR_COUNT = 0x18, 0x20, 0x28, 0x30, 0x38
LINE_TABLE, SKEW_TABLE = 0x40, 0x80

MODE_READ, MODE_RECAL, MODE_CHECK = 1, 2, 4
COMMAND_TRAIN, COMMAND_WINDOW, COMMAND_CLEAR, COMMAND_RESTART = 1, 2, 4, 8
FLAGS = ("range_fail", "cal_fail", "gate_timeout", "centre_fail", "vref_fail", "read_timeout",
         "step_timeout", "fifo_overflow", "fifo_underflow", "deskew_saturated", "recentre_lost",
         "vref_clipped", "command_dropped")
STEPS = ("trim", "offset", "gate", "centre", "vref", "deskew", "centre2")
STEP_GATE = 3
CODE_PORTS = ("vcdl_code", "trim_base", "trim_fs", "sel_fall", "cal_en", "gate_code", "vref_code", "skew_code",
              "rx_trim", "rx_cal")
CAL_STEPS = 0b0000011
READ_STEPS = 0b1111100
CENTRE_STEPS = 0b0011100        # gate, centring and VREF: the first centring's edges stay in the registers


def signed8(value):
    return value - 256 if value & 0x80 else value


def table_entries(delays):
    """Delays in ps as a table holds them; an entry the 11-bit table cannot hold fails."""
    entries = [int(round(value * 1e12)) for value in delays]
    if min(entries) < 0 or max(entries) > TABLE_LIMIT_PS:
        raise ValueError(f"table entries {min(entries)} to {max(entries)} ps lie outside 0 to {TABLE_LIMIT_PS}")
    return entries


def line_table(model, trim_base, trim_fs):
    """The line's delay at every code and the given trims, in ps, as the controller loads it."""
    return table_entries(model.line_delay(np.arange(bytemodel.CODES), trim_base, trim_fs))


def skew_table(params):
    """Deskew delay at every code from code 0, in ps."""
    return table_entries(params.deskew_delay - params.deskew_delay[0])


def training_pattern(words):
    if words not in _PATTERNS:
        _PATTERNS[words] = np.array([prbs7(16 * words, seed) for seed in SEEDS[:BITS]], dtype=np.int8)
    return _PATTERNS[words]


_PATTERNS = {}


def pack_loads(received):
    """deser_q for every parallel load of a burst: bit b's byte in [8b+7:8b], first bit lowest."""
    loads = received.shape[1] // 8
    ordered = received[:, :8 * loads].reshape(BITS, loads, 8).transpose(1, 0, 2).reshape(loads, 8 * BITS)
    packed = np.packbits(ordered.astype(np.uint8), axis=1, bitorder="little")
    return [int.from_bytes(row.tobytes(), "little") for row in packed]


class Stream:
    """Continuous PRBS7 of every bit, as the controller's read traffic carries it."""

    def __init__(self):
        self.period = np.array([prbs7(127, seed) for seed in SEEDS[:BITS]], dtype=np.int8)
        self.position = 0

    def take(self, bits):
        index = (self.position + np.arange(bits)) % 127
        self.position += bits
        return self.period[:, index]


# HARNESS
class Harness:
    """Drives wandqs_byte as the controller, the DRAM and the analog side of the byte would."""

    def __init__(self, dut, model, tdqsck=2.5e-9, seed=1):
        self.dut = dut
        self.model = model
        self.tdqsck = tdqsck
        self.rng = np.random.default_rng(seed + 7919)
        self.late_source = None         # callable(cycle) standing in for the comparator
        self.trace = {"reads": [], "decisions": []}
        self.tracing = True
        self.stream = Stream()
        self.expected_words = []        # controller traffic, in order
        self.words = []                 # words the controller popped
        self.injections = []            # (lane, bit of the stream) to flip
        self.offset_log = None          # (start, decisions) a cycle while set
        self.pending = []               # controller read lengths in words
        self.bursts = []
        self.read_cycles = 0
        self.read_length = 0
        self.cal_active = False
        self.strobe_end = 0
        self.errors = []                # the logic broke the read protocol the harness follows
        self._force_pop = False
        self.pop_delay = 0              # cycles from read_valid to the controller's pop, 0 or 1
        self._marked = 0                # read_valid of the cycle before
        self._pop = 0
        self.window_started = None      # (cycle, words popped) when the last window began
        self.burst = None               # the burst whose read_en is high
        self.phase_ps = 0               # extra strobe delay in the simulator only
        self.trim_clock = True          # ck800 through the line to the FIFO side in range trim
        self.table_trims = None         # trims of the line table last loaded
        self._codes = None
        self._raw = None

    @property
    def cycle(self):
        from cocotb.utils import get_sim_time

        return int(get_sim_time("ns") // WORD_NS)

    @property
    def force_pop(self):
        return self._force_pop

    @force_pop.setter
    def force_pop(self, value):
        self._force_pop = bool(value)
        self.attention.set()

    # SET-UP
    async def start(self):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Event

        dut = self.dut
        for name in ("rst_n", "clk_div_late", "gate_open", "deser_q", "late", "pre", "read_cmd",
                     "refresh_window", "read_pop", "reg_address", "reg_write_data", "reg_write",
                     "reg_read"):
            getattr(dut, name).value = 0
        self.wake = Event()
        self.attention = Event()
        self.tasks = [Clock(dut.clk_word, WORD_NS, unit="ns", impl="gpi").start(),
                      cocotb.start_soon(self._monitor()), cocotb.start_soon(self._strobe())]
        await self.reset()

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def reset(self, cycles=3):
        from cocotb.triggers import ClockCycles, FallingEdge

        self.dut.rst_n.value = 0
        self.bursts.clear()
        self.read_length = None         # a read cut short by the reset is not judged
        await ClockCycles(self.dut.clk_word, cycles)
        await FallingEdge(self.dut.clk_word)
        self.dut.rst_n.value = 1
        await ClockCycles(self.dut.clk_word, 2)

    # SIGNALS
    def value(self, name, handle=None):
        handle = getattr(self.dut, name) if handle is None else handle
        try:
            return int(handle.value)
        except ValueError:
            return 0

    def analog_codes(self, raw=None):
        raw = self.raw_codes() if raw is None else raw
        codes = dict(zip(CODE_PORTS, raw))
        skew, trims = codes.pop("skew_code"), codes.pop("rx_trim")
        codes["skew_code"] = np.array([(skew >> (6 * b)) & 63 for b in range(BITS)])
        codes["rx_trim"] = np.array([(trims >> (5 * b)) & 31 for b in range(BITS)])
        codes["rx_cal"] = np.full(BITS, codes["rx_cal"])
        return codes

    def raw_codes(self):
        return tuple(self.value(name) for name in CODE_PORTS)

    def sync_codes(self):
        raw = self.raw_codes()
        if raw != self._raw:
            self._codes = self.analog_codes(raw)
            self.model.set_codes(**self._codes)
            self._raw = raw
        return self._codes

    def step(self):
        return self.value("step", self.dut.sequencer.step)

    def clock_runs(self):
        """Whether clk_o toggles at the codes the logic drives now."""
        self.sync_codes()
        return self.model.clk_o_toggles()

    # MONITOR, once a cycle at the falling edge of clk_word while anything moves
    async def _monitor(self):
        from cocotb.triggers import FallingEdge, First, RisingEdge
        from cocotb.utils import get_sim_time

        dut = self.dut
        previous_read = 0
        while True:
            quiet = not (previous_read or self.cal_active or self._force_pop or self.offset_log is not None
                         or self._marked or self._pop or self.value("cal_en") or self.value("read_en")
                         or self.value("read_valid"))
            if quiet:
                self.attention.clear()
                await First(RisingEdge(dut.cal_en), RisingEdge(dut.read_en), RisingEdge(dut.read_valid),
                            self.attention.wait())
            await FallingEdge(dut.clk_word)
            cal = self.value("cal_en")
            read_en = self.value("read_en")

            # comparator and calibration clock
            if cal:
                codes = self.sync_codes()
                late = self.late_source(self.cycle) if self.late_source else self.model.late()
                dut.late.value = int(late)
                if self.tracing:
                    self.trace["decisions"].append([self.cycle, self.step(), codes["trim_base"],
                                                    codes["trim_fs"], codes["vcdl_code"],
                                                    codes["sel_fall"], int(late)])
            if cal != self.cal_active:
                self.cal_active = bool(cal)
                self.wake.set()

            # read commands
            if read_en and not previous_read:
                self._begin_burst(get_sim_time("ps") - 1000 * WORD_NS // 2)
                self.read_cycles = 0
            if read_en:
                self.read_cycles += 1
            elif previous_read and self.read_length is not None and self.read_cycles != self.read_length:
                self.errors.append(f"read_en stayed {self.read_cycles} cycles, burst has {self.read_length} words")
                # the gate closes after read_en, so the strobe of the later words never comes through
                if self.burst is not None:
                    self.burst["kept"] = min(self.burst["kept"], self.read_cycles)
            previous_read = read_en

            # The controller takes every word that read_valid marks, because the read path has no
            # back-pressure, and acknowledges it in the same cycle or from a register a cycle later.
            marked = self.value("read_valid")
            if marked:
                data = self.value("read_data")
                self.words.append([(data >> (16 * b)) & 0xFFFF for b in range(BITS)])
            self._pop = 1 if self.force_pop else (self._marked if self.pop_delay else marked)
            dut.read_pop.value = self._pop
            self._marked = marked

            if self.offset_log is not None:
                self.offset_log.append((self.value("offset_start"), self.value("decision")))

    # BURSTS
    def _begin_burst(self, command_ps):
        self.burst = None
        codes = self.sync_codes()
        training = self.value("busy")
        if training:
            step = self.step()
            words = 1 if step == STEP_GATE else WORDS
            patterns = training_pattern(words)
        else:
            if not self.pending:
                self.errors.append("read_en rose with no read issued")
                return
            step = 0
            words = self.pending.pop(0)
            patterns = self.stream.take(16 * words)
        self.read_length = words
        model = self.model
        p = model.params
        gate = model.gate_open()
        if self.tdqsck is None:
            received, pre = None, 0
        else:
            received = model.read_burst(patterns, self.tdqsck)
            pre = model.preamble(self.tdqsck, 16 * words)
        if not training:
            received = received.copy() if received is not None else None
            start = self.stream.position - 16 * words
            for lane, position in list(self.injections):
                if start <= position < self.stream.position and received is not None:
                    received[lane, position - start] ^= 1
                    self.injections.remove((lane, position))
            for index in range(words):
                self.expected_words.append([int(sum(int(patterns[b, 16 * index + i]) << i for i in range(16)))
                                            for b in range(BITS)])
        if self.tracing and training:
            errors = [] if received is None else np.count_nonzero(received != patterns, axis=1).tolist()
            self.trace["reads"].append([self.cycle, step, codes["vcdl_code"], codes["vref_code"],
                                        codes["gate_code"], codes["skew_code"].tolist(), int(pre), errors])

        # times in the simulator, ps from the read command
        strobe = (model.preamble_start(self.tdqsck if self.tdqsck is not None else 2.5e-9)
                  - p.strobe_arrival + 2 * bytemodel.PREAMBLE_TCK * p.ui + p.strobe_to_line
                  + float(model.line_delay()) + p.c2c_delay)
        gate_ps = command_ps + round(gate * 1e12) + self.phase_ps
        loads = [command_ps + round((strobe + (8 * j + 7) * p.ui) * 1e12) + DECISION_PS + self.phase_ps
                 for j in range(2 * words)]
        self.burst = {"gate": gate_ps, "pre": pre, "loads": loads, "received": received, "kept": words}
        self.bursts.append(self.burst)
        self.wake.set()

    async def _strobe(self):
        """Divided strobe: bursts in order, and ck800 through the line while cal_en is set."""
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        dut = self.dut

        async def until(time_ps):
            now = get_sim_time("ps")
            await Timer(max(1, int(time_ps - now)), unit="ps")

        while True:
            if self.bursts:
                burst = self.bursts.pop(0)
                shift = max(0, self.strobe_end + 1000 - burst["gate"], get_sim_time("ps") + 1 - burst["gate"])
                gate = burst["gate"] + shift
                loads = [time + shift for time in burst["loads"]]
                loads = [max(time, gate + 1000 + 5000 * index) for index, time in enumerate(loads)]
                await until(gate)
                dut.gate_open.value = 1
                dut.pre.value = burst["pre"]
                await Timer(400, unit="ps")
                dut.gate_open.value = 0
                received = burst["received"]
                if received is not None:
                    for index, (time, value) in enumerate(zip(loads, pack_loads(received))):
                        await until(time)
                        if index >= 2 * burst["kept"]:
                            break
                        dut.clk_div_late.value = 0
                        dut.deser_q.value = value
                        await Timer(LATE_COPY_PS, unit="ps")
                        dut.clk_div_late.value = 1
                    await Timer(DIV_PS // 2, unit="ps")
                    dut.clk_div_late.value = 0
                self.strobe_end = get_sim_time("ps")
            elif self.cal_active and not self.value("rx_cal") and not self.clock_runs():
                # clk_o stopped: the divided strobe stays low until the codes change
                dut.clk_div_late.value = 0
                await Timer(DIV_PS, unit="ps")
            elif self.cal_active and not self.trim_clock and not self.value("rx_cal"):
                # Only edges for the logic's clk_o check, with no deserialiser data, which keeps the
                # long tracking ramps cheap.
                dut.clk_div_late.value = 1
                await Timer(SLOW_DIV_PS // 2, unit="ps")
                dut.clk_div_late.value = 0
                await Timer(SLOW_DIV_PS // 2, unit="ps")
            elif self.cal_active:
                if self.value("rx_cal"):
                    decisions = [self.model.offset_decision(b) for b in range(BITS)]
                    value = sum((0xFF if decisions[b] else 0) << (8 * b) for b in range(BITS))
                else:
                    value = int(self.rng.integers(0, 1 << 62)) | (int(self.rng.integers(0, 4)) << 62)
                dut.clk_div_late.value = 0
                dut.deser_q.value = value
                await Timer(LATE_COPY_PS, unit="ps")
                dut.clk_div_late.value = 1
                await Timer(DIV_PS - LATE_COPY_PS, unit="ps")
                if not self.cal_active:
                    dut.clk_div_late.value = 0
                self.strobe_end = get_sim_time("ps")
            else:
                self.wake.clear()
                await self.wake.wait()

    # REGISTER BUS
    async def write(self, address, value):
        await self.write_many([(address, value)])

    async def write_many(self, pairs):
        from cocotb.triggers import RisingEdge

        dut = self.dut
        await RisingEdge(dut.clk_word)
        for address, value in pairs:
            dut.reg_address.value = address
            dut.reg_write_data.value = int(value) & 0xFFFF
            dut.reg_write.value = 1
            await RisingEdge(dut.clk_word)
        dut.reg_write.value = 0

    async def read(self, address):
        from cocotb.triggers import FallingEdge, RisingEdge

        dut = self.dut
        await RisingEdge(dut.clk_word)
        dut.reg_address.value = address
        dut.reg_read.value = 1
        await RisingEdge(dut.clk_word)
        dut.reg_read.value = 0
        await FallingEdge(dut.clk_word)
        return self.value("reg_read_data")

    # SEQUENCER RUNS
    async def wait_idle(self, limit=SETTLE_LIMIT):
        from cocotb.triggers import ClockCycles, FallingEdge

        await ClockCycles(self.dut.clk_word, 3)
        for _ in range(limit):
            if not self.value("busy"):
                return True
            await FallingEdge(self.dut.clk_word)
        self.errors.append(f"sequencer still busy after {limit} cycles")
        return False

    async def run_steps(self, steps):
        await self.write(STEP_ENABLE, steps)
        await self.write(COMMAND, COMMAND_TRAIN)
        return await self.wait_idle()

    async def flags(self):
        value = await self.read(FLAG)
        return {name: bool(value >> index & 1) for index, name in enumerate(FLAGS)}

    async def train(self, table=None, read_steps=READ_STEPS):
        """Power-up training: range trim and offsets, the controller loads the line's delay table
        at the trims found, then gate, centring, VREF, deskew and the second centring (read_steps
        selects among these last five)."""
        first = self.cycle
        await self.write_many([(SKEW_TABLE + code, ps) for code, ps in enumerate(skew_table(self.model.params))]
                              + [(UI, UI_PS)])
        finished = await self.run_steps(CAL_STEPS)
        flags = await self.flags()
        if finished and not (flags["range_fail"] or flags["cal_fail"] or flags["step_timeout"]):
            trim_base = await self.read(TRIM_BASE)
            trim_fs = await self.read(TRIM_FS)
            entries = table(trim_base, trim_fs) if table else line_table(self.model, trim_base, trim_fs)
            await self.write_many([(LINE_TABLE + code, ps) for code, ps in enumerate(entries)])
            self.table_trims = (trim_base, trim_fs)
            if read_steps:
                finished = await self.run_steps(read_steps)
        cycles = self.cycle - first
        result = await self.snapshot()
        result["cycles"] = cycles
        result["finished"] = finished
        result["training_time_us"] = cycles * WORD_NS * 1e-3
        return result

    async def snapshot(self):
        result = {}
        for name, address in (("code", VCDL_CODE), ("trim_base", TRIM_BASE), ("trim_fs", TRIM_FS),
                              ("gate", GATE_CODE), ("vref", VREF_CODE)):
            result[name] = await self.read(address)
        result["skew"] = [await self.read(SKEW_CODE + b) for b in range(BITS)]
        result["trim"] = [await self.read(RX_TRIM + b) for b in range(BITS)]
        result["eye_width_ps"] = [await self.read(EYE_WIDTH + b) for b in range(BITS)]
        edges = [await self.read(EDGES + b) for b in range(BITS)]
        result["left_edge"] = [signed8(value & 0xFF) for value in edges]
        result["right_edge"] = [signed8(value >> 8) for value in edges]
        result.update(await self.flags())
        result["cal_fail_bits"] = await self.read(CAL_FAIL_BITS)
        result["logic_cycles"] = await self.read(CYCLES_LOW) + (await self.read(CYCLES_HIGH) << 16)
        result["windows"] = await self.read(WINDOW_COUNT)
        result["window_move"] = await self.read(WINDOW_MOVE)
        status = await self.read(STATUS)
        result["trained"] = bool(status & 2)
        stopped = status >> 8 & 15
        result["stopped_in"] = STEPS[stopped - 1] if 1 <= stopped <= len(STEPS) else None
        return result

    # READ TRAFFIC
    async def issue(self, words, gap=0):
        """Read commands: words consecutive BL16 reads as one burst, then gap idle cycles."""
        from cocotb.triggers import RisingEdge

        dut = self.dut
        self.pending.append(words)
        await RisingEdge(dut.clk_word)
        dut.read_cmd.value = 1
        for _ in range(words):
            await RisingEdge(dut.clk_word)
        dut.read_cmd.value = 0
        for _ in range(gap):
            await RisingEdge(dut.clk_word)

    async def drain(self, limit=4000):
        """Waits until every burst has played and the FIFO is empty."""
        from cocotb.triggers import ClockCycles, FallingEdge

        await ClockCycles(self.dut.clk_word, 4)
        for _ in range(limit):
            if not self.bursts and not self.pending and not self.value("read_en"):
                break
            await FallingEdge(self.dut.clk_word)
        await ClockCycles(self.dut.clk_word, 12)

    def word_errors(self):
        """Controller-side compare of every word popped against the words sent."""
        sent = np.array(self.expected_words, dtype=np.int64).reshape(-1, BITS)
        got = np.array(self.words, dtype=np.int64).reshape(-1, BITS)
        count = min(len(sent), len(got))
        diff = np.bitwise_xor(sent[:count], got[:count])
        bit_errors = int(sum(bin(int(value)).count("1") for value in diff.ravel()))
        return {"sent": len(sent), "received": len(got), "bit_errors": bit_errors}

    async def restart_checker(self):
        await self.write(COMMAND, COMMAND_RESTART)
        self.stream.position = 0
        self.expected_words.clear()
        self.words.clear()

    async def checked(self):
        errors = [await self.read(ERROR_COUNT + b) for b in range(BITS)]
        bits = await self.read(BITS_LOW) + (await self.read(BITS_HIGH) << 16)
        return errors, bits * BITS

    async def prbs_reads(self, bursts, words=8):
        await self.write(MODE, MODE_READ | MODE_CHECK)
        await self.restart_checker()
        for _ in range(bursts):
            await self.issue(words, gap=2)
        await self.drain()
        errors, bits = await self.checked()
        return {"errors": errors, "bits": bits, **self.word_errors()}

    # RECALIBRATION
    async def refresh(self):
        """One refresh window from the controller; returns whether the logic ran a window."""
        from cocotb.triggers import FallingEdge, RisingEdge

        dut = self.dut
        await RisingEdge(dut.clk_word)
        dut.refresh_window.value = 1
        await RisingEdge(dut.clk_word)
        dut.refresh_window.value = 0
        await FallingEdge(dut.clk_word)
        return await self.window_run()

    async def command_window(self):
        """A window by register command; returns whether the logic ran it."""
        from cocotb.triggers import FallingEdge, RisingEdge

        await self.write(COMMAND, COMMAND_WINDOW)
        await RisingEdge(self.dut.clk_word)
        await FallingEdge(self.dut.clk_word)
        return await self.window_run()

    async def window_begun(self, limit=SETTLE_LIMIT):
        """Waits at falling edges while a requested window is held; returns whether one began.

        A window waits for the read path to drain, so its start is taken from the logic's own
        window_pending, which falls in the cycle that busy rises, never from a count of cycles.
        """
        from cocotb.triggers import FallingEdge

        for _ in range(limit):
            if not self.value("window_pending"):
                break
            await FallingEdge(self.dut.clk_word)
        else:
            self.errors.append(f"a window still waited for the read path after {limit} cycles")
            return False
        if not self.value("busy"):
            return False
        self.window_started = (self.cycle, len(self.words))
        return True

    async def window_run(self, limit=SETTLE_LIMIT):
        """Follows a requested window to its end; returns whether one ran."""
        if not await self.window_begun(limit):
            return False
        await self.wait_idle()
        return True

    async def reload_table(self):
        """The controller loads the line's delay table again after a window moved a trim.

        The re-centre turns its edges into delays through this table, and a table left at the
        power-up trims put the model's centre 22 ps early at ss after the ramp from 25 C, where
        the two anchors' path offsets differ by 55 ps.
        """
        trims = (await self.read(TRIM_BASE), await self.read(TRIM_FS))
        if trims != self.table_trims:
            entries = line_table(self.model, *trims)
            await self.write_many([(LINE_TABLE + code, ps) for code, ps in enumerate(entries)])
            self.table_trims = trims

    async def skip_recentre(self):
        """Clears the edges recorded in training, so later windows track the trims only.

        No register switches the re-centre off alone. A training run with every step disabled
        clears the sequencer's recorded edges and keeps every code, and a window without edges
        ends after the trim tracking.
        """
        before = self.raw_codes()
        await self.write(STEP_ENABLE, 0)
        await self.write(COMMAND, COMMAND_TRAIN)
        await self.wait_idle()
        await self.write(STEP_ENABLE, CAL_STEPS | READ_STEPS)
        if self.raw_codes() != before:
            self.errors.append(f"an empty training run changed the codes ({before} to {self.raw_codes()})")

    async def ramp(self, start, end, interval=64, traffic_bits=0, recal=True, recentre=True):
        """Model figures from start to end at 1 degC/ms, recalibration windows run by the logic.

        The refresh windows come every REFRESH_S of model time; the simulator spends only a few
        cycles between them, because the logic is idle there. At every interval-th refresh the
        figures advance to that instant, the traffic runs, and then the window. recal False leaves
        MODE_RECAL off, so no window runs and the traffic alone goes on.
        """
        from cocotb.triggers import RisingEdge

        span = abs(end.temp - start.temp) / RAMP_C_PER_S
        refreshes = max(1, math.ceil(span / REFRESH_S))
        windows = max(1, refreshes // interval)
        words = 0 if not traffic_bits else max(1, math.ceil(traffic_bits / (16 * BITS * windows)))
        if not recentre:
            await self.skip_recentre()
        await self.write(RECAL_INTERVAL, interval)
        await self.write(MODE, MODE_READ | (MODE_RECAL if recal else 0) | (MODE_CHECK if words else 0))
        await self.restart_checker()
        start_code = int(self.analog_codes()["vcdl_code"])
        history = []
        for index in range(refreshes):
            if (index + 1) % interval:
                # window_pending rises on the edge that samples the refresh, so it is read on the next one
                self.dut.refresh_window.value = 1
                await RisingEdge(self.dut.clk_word)
                self.dut.refresh_window.value = 0
                await RisingEdge(self.dut.clk_word)
                if self.value("window_pending") or self.value("busy"):
                    self.errors.append(f"a window came at refresh {index}, off the interval of {interval}")
                    await self.window_run()
                continue

            # figures at this instant, traffic on them, then the window
            self.model.params = bytemodel.interpolate(start, end, (index + 1) / refreshes)
            if words:
                await self.issue(words)
                await self.drain()
            if await self.refresh():
                codes = self.analog_codes()
                history.append([index, float(self.model.params.temp), int(codes["vcdl_code"]),
                                int(codes["trim_base"]), int(codes["trim_fs"])])
                await self.reload_table()
        self.model.params = end
        self.sync_codes()
        result = {"windows_run": len(history), "history": history, "refreshes": refreshes,
                  "words_per_window": words, "start_code": start_code,
                  "centre_error_s": sampling_offset(self.model)}
        if words:
            errors, bits = await self.checked()
            result.update(errors=errors, bits=bits, **self.word_errors())
        return result


def sampling_offset(model):
    """The byte's sampling instants less its eye centre, in s, at the model's codes: the mean over
    the bits of the middle of each bit's earliest and latest instant in the burst, which
    ByteModel.centre() sets to zero. A closed eye has no centre, so it fails."""
    offsets = []
    for bit in range(model.bits):
        eye = model.sampling(bit)
        if eye["width"] <= 0:
            raise ValueError(f"bit {bit} has no eye at VREF code {model.codes['vref_code']}")
        offsets.append(bytemodel.eye_offset(eye, model.params.ui))
    return float(np.mean(offsets))


# COCOTB ENTRY
def _job():
    import cocotb

    @cocotb.test()
    async def job(dut):
        config = json.loads(Path(os.environ["WANDQS_JOB"]).read_text())
        folder = Path(config["folder"])
        params = bytemodel.Parameters.from_json(folder / "params.json")
        skew = config.get("skew")
        offsets = config.get("offsets")
        model = bytemodel.ByteModel(params, seed=config["seed"], skew=skew, offsets=offsets)
        harness = Harness(dut, model, tdqsck=config.get("tdqsck", 2.5e-9), seed=config["seed"])
        await harness.start()
        result = {"kind": config["kind"]}
        result.update(await harness.train(read_steps=config.get("read_steps", READ_STEPS)))
        result["trace"] = harness.trace
        if config["kind"] in ("recalibrate", "ramp") and result["trained"]:
            harness.tracing = False
            harness.trim_clock = False
            end = bytemodel.Parameters.from_json(folder / "end.json")
            ramp = await harness.ramp(params, end, interval=config["interval"],
                                      traffic_bits=config.get("bits", 0), recal=config.get("recal", True),
                                      recentre=config.get("recentre", True))
            result["ramp"] = ramp
            result["final"] = await harness.snapshot()
        result["harness_errors"] = harness.errors
        result["cpu_time_s"] = time.process_time()
        Path(config["result"]).write_text(json.dumps(result, default=_plain))

    return job


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"cannot write {type(value)}")


if os.environ.get("WANDQS_JOB"):
    job = _job()


# RUNNER
def sources():
    paths = [RTL / f"{name}.sv" for name in MODULES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"RTL missing: {missing}")
    return paths


def build(folder, sync_stages=None):
    """Icarus build of wandqs_byte; sync_stages overrides the RTL's synchroniser stage count."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = {} if sync_stages is None else {"SYNC_STAGES": int(sync_stages)}
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "build", build_args=["-g2012"],
                 parameters=parameters, timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def simulate(runner, folder, module, extra_env, paths=(), log="sim.log", test_filter=None):
    folder = Path(folder).resolve()

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    for path in (str(ROOT), *paths):
        if path not in sys.path:
            sys.path.insert(0, path)
    stem = Path(log).stem

    # One BLAS thread in the simulator: OpenBLAS's idle threads spin beside the model's small
    # products, which doubled the logic bench's CPU time and took cores it was not given.
    environment = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", **extra_env}
    results = runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                          extra_env=environment, results_xml=str(folder / f"{stem}.xml"),
                          log_file=folder / log, test_filter=test_filter)
    return Path(results)


def _run(kind, params, folder, seed, end=None, **config):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params.to_json(folder / "params.json")
    if end is not None:
        end.to_json(folder / "end.json")
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    job = {"kind": kind, "folder": str(folder), "seed": int(seed), "result": str(result_path), **config}
    (folder / "job.json").write_text(json.dumps(job, default=_plain))
    runner = build(folder)

    # a pooled bench's Icarus runs share the machine's slots with its ngspice runs
    with spice.machine_slot() if spice.POOLED else contextlib.nullcontext():
        simulate(runner, folder, "wandqs.training", {"WANDQS_JOB": str(folder / "job.json")})
    if not result_path.is_file():
        raise RuntimeError(f"the {kind} run wrote no result; see {folder / 'sim.log'}")
    result = json.loads(result_path.read_text())
    if result["harness_errors"]:
        raise RuntimeError(f"the {kind} run's harness failed: {result['harness_errors']}")
    return result


def train(params, folder, seed=1, tdqsck=2.5e-9, skew=None, offsets=None):
    """Power-up training of the byte by the logic on the model; codes as read from the registers.

    tdqsck None means no strobe at all. The result holds the shared codes (code, trim_base, trim_fs,
    gate, vref), skew[8] and trim[8], the flags, eye widths in ps, cycles (clk_word cycles from the
    controller's first register write to the last step), training_time_us and a trace of every
    training read and comparator decision.
    """
    return _run("train", params, folder, seed, tdqsck=tdqsck, skew=skew, offsets=offsets)


def range_trim(params, folder, seed=1, tdqsck=2.5e-9, offsets=None):
    """The range trim and the receivers' offset calibration alone, by the logic on the model: the
    first two steps of the power-up training, which read no data-path delay. The result is that of
    train with the read steps left out."""
    return _run("train", params, folder, seed, tdqsck=tdqsck, offsets=offsets, read_steps=0)


def ramp_run(start, end, folder, seed=1, bits=1_000_000, interval=64, tdqsck=2.5e-9, recal=True, recentre=True):
    """Training at start, then the ramp to end with traffic before every window.

    recal False keeps the logic's windows off, and recentre False lets them track the trims only.
    The result carries the ramp's history and error counts, the final registers and the job's CPU
    time, or no "ramp" when training failed.
    """
    return _run("ramp", start, folder, seed, end=end, bits=int(bits), interval=int(interval), tdqsck=tdqsck,
                recal=bool(recal), recentre=bool(recentre))


def recalibrate(start, end, folder, seed=1, interval=64, tdqsck=2.5e-9, offsets=None):
    """Training at start (25 degC), then the ramp to end at 1 degC/ms with the logic's windows.

    Returns the final codes, the number of windows run and the largest line code move in one window.
    """
    result = _run("recalibrate", start, folder, seed, end=end, interval=int(interval), tdqsck=tdqsck,
                  offsets=offsets)
    if "final" in result:
        result["windows"] = result["final"]["windows"]
        result["largest_move"] = result["final"]["window_move"]
    return result


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    folder = sys.argv[2] if len(sys.argv) > 2 else f"build/training/{corner}"
    outcome = train(bytemodel.Parameters.nominal(corner), folder)
    print(json.dumps({key: value for key, value in outcome.items() if key != "trace"}, indent=1))
