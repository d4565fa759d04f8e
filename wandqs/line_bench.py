"""The line bench: the DAC's currents and the line's delay against current on transistors at the
corner, then the logic's range trim on the model of that line.

The range trim is the sequencer's first step (two 8-bit SARs on `late`), run by the RTL in Icarus
with the model in the loop. It raises range_fail when a search ends at either end of its trim
without a flip, which is how a line that cannot span a bit time is flagged (T4 of the design
review). The line and the DAC come from the transistor decks that the blocks bench also runs; the
other figures that the model needs to train (channel, receiver, strobe path outside the line) are
the typed-in nominal figures of the corner. Of those the range trim reads only the path offset and
the comparator's offset, so the trims found carry the nominal path offset; range_fail itself asks
whether the measured DAC and line reach both anchors with that path offset.
"""

from wandqs import blocks
from wandqs.spice import Environment, cpu_time, report, run_bench


def measured_line(env):
    """Parameters of the corner with the line and the DAC measured now on transistors."""
    from wandqs import model

    base, lsb = blocks.dac_currents(env)
    currents = blocks.table_currents(base, lsb)
    delays = blocks.line_table(env, currents)
    # the typed-in figures exist for the locked corners only, and any other corner fails here
    nominal = model.Parameters.nominal(env.corner)
    return nominal.copy(ui=env.ui, vdd=env.vdd, temp=env.temp, dac_base=base, dac_lsb=lsb,
                        line_current=currents, line_delay=delays)


def main():
    from wandqs import model, training

    env = Environment()
    params = measured_line(env)
    params.to_json(env.folder / "params.json")
    result = training.train(params, env.folder / "train", offsets=[0.0] * 8)
    if "trim_base" not in result or "trim_fs" not in result:
        raise RuntimeError("the range trim on the model left no trims in the registers")

    # the model's line at the trims that the logic found
    line = model.ByteModel(params, seed=1).line_delay(range(model.CODES), result["trim_base"], result["trim_fs"])
    span, max_step, negative = blocks.steps(line)
    report({
        "range_fail": int(bool(result.get("range_fail"))),
        "trim_base": int(result["trim_base"]), "trim_fs": int(result["trim_fs"]),
        "model_t0_ps": line[0] * 1e12, "model_t63_ps": line[-1] * 1e12,
        "model_span_ps": span * 1e12, "model_max_step_ps": max_step * 1e12,
        "model_negative_steps": negative,
        "cpu_time_s": cpu_time(),
    })


if __name__ == "__main__":
    run_bench(main, "line")
