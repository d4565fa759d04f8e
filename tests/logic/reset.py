import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

INPUTS = ("clk_div_late", "gate_open", "deser_q", "late", "pre", "read_cmd", "refresh_window", "read_pop",
          "reg_address", "reg_write_data", "reg_write", "reg_read")


def unknown_bits(handle):
    return sum(1 for bit in str(handle.value).lower() if bit not in "01")


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit of wandqs_byte read after reset, with no strobe and idle inputs."""
    names = json.loads(Path(os.environ["LOGIC_PORTS"]).read_text())
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    Clock(dut.clk_word, 10, unit="ns").start()
    await Timer(1, unit="ns")
    during = {name: unknown_bits(getattr(dut, name)) for name in names}
    await ClockCycles(dut.clk_word, 3)
    await FallingEdge(dut.clk_word)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_word, 8)
    await FallingEdge(dut.clk_word)
    after = {name: unknown_bits(getattr(dut, name)) for name in names}
    result = {"outputs": len(names), "bits": sum(len(getattr(dut, name)) for name in names),
              "unknown_after_reset": after, "unknown_in_reset": during}
    Path(os.environ["LOGIC_RESET"]).write_text(json.dumps(result, indent=1))
    assert sum(after.values()) == 0, f"unknown output bits after reset: {after}"
