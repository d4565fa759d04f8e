import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

INPUTS = ("clk_div_late", "gate_open", "deser_q", "late", "pre", "read_cmd", "refresh_window", "read_pop",
          "reg_address", "reg_write_data", "reg_write", "reg_read")
RESET_CYCLES = 4
AFTER_CYCLES = 8


def unresolved(handle):
    """Unknown bits (X and the other unresolved values) and floating bits (Z) of one signal."""
    text = str(handle.value).lower()
    if len(text) != len(handle):
        raise ValueError(f"{handle._name} reads {len(text)} values for {len(handle)} bits")
    floating = text.count("z")
    return len(text) - text.count("0") - text.count("1") - floating, floating


class Samples:
    """Worst count of unknown and of floating bits of every output over the samples taken."""

    def __init__(self, dut, names):
        self.dut = dut
        self.names = names
        self.count = 0
        self.unknown = dict.fromkeys(names, 0)
        self.floating = dict.fromkeys(names, 0)

    def take(self):
        for name in self.names:
            unknown, floating = unresolved(getattr(self.dut, name))
            self.unknown[name] = max(self.unknown[name], unknown)
            self.floating[name] = max(self.floating[name], floating)
        self.count += 1

    def bad(self):
        return {name: self.unknown[name] + self.floating[name] for name in self.names}

    def summary(self):
        return {"samples": self.count, "x_bits": sum(self.unknown.values()),
                "z_bits": sum(self.floating.values())}


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit of wandqs_byte read through reset and after it, with no strobe and idle inputs."""
    names = json.loads(Path(os.environ["LOGIC_PORTS"]).read_text())
    assert names, "no output ports listed"

    # the counter must see both kinds: undriven inputs float, and flops are unknown before reset
    start = Samples(dut, names)
    start.take()
    assert unresolved(dut.rst_n) == (0, 1), f"undriven rst_n reads {dut.rst_n.value}, not floating"
    assert start.summary()["x_bits"] > 0, "no output read unknown before reset, so the counter is blind"

    # DURING RESET, before the clock and at every cycle
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    during = Samples(dut, names)
    await Timer(1, unit="ns")
    during.take()
    Clock(dut.clk_word, 10, unit="ns").start()
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk_word)
        during.take()

    # AFTER RESET, at every cycle
    dut.rst_n.value = 1
    after = Samples(dut, names)
    for _ in range(AFTER_CYCLES):
        await FallingEdge(dut.clk_word)
        after.take()

    result = {"outputs": len(names), "bits": sum(len(getattr(dut, name)) for name in names),
              "unknown_in_reset": during.bad(), "unknown_after_reset": after.bad(),
              "in_reset": during.summary(), "after_reset": after.summary()}
    Path(os.environ["LOGIC_RESET"]).write_text(json.dumps(result, indent=1))
    wrong = {phase: {name: bits for name, bits in samples.bad().items() if bits}
             for phase, samples in (("in reset", during), ("after reset", after))}
    assert not any(wrong.values()), f"unknown or floating output bits: {wrong}"
