"""The line bench: the DAC's currents, the line's delay against current and phase_cmp's offsets on
transistors at the corner, then the logic's range trim on the model of that line, with both
anchors' path offsets measured on the strobe path in calibration mode at the trims that the logic
found.

The range trim is the sequencer's first step (two 8-bit SARs on `late`), run by the RTL in Icarus
with the model in the loop. It raises range_fail when a search ends at either end of its trim
without a flip, which is how a line that cannot span a bit time is flagged (T4 of the design
review). The comparator's offsets come from its own deck, as in every bench. The figures that
the range trim does not read (channel, receiver, gate) are the corner's typed-in nominal ones,
which the rest of training runs on.
"""

from wandqs import anchoring, measure, spice
from wandqs.spice import Environment, cpu_time, report, run_bench


def main():
    from wandqs import model

    env = Environment()
    params = anchoring.measured_line(env)
    spice.use_machine_pool()
    params, result, passes = anchoring.trained_model(env, params, env.folder / "model", anchoring.dram_tdqsck(env),
                                                     first_offsets=True)
    params.to_json(env.folder / "params.json")

    # the model's line at the trims that the logic found
    line = model.ByteModel(params, seed=1).line_delay(range(model.CODES), result["trim_base"], result["trim_fs"])
    span, max_step, negative = measure.steps(line)
    report({
        "range_fail": int(bool(result.get("range_fail"))),
        "trim_base": int(result["trim_base"]), "trim_fs": int(result["trim_fs"]),
        "path_offset_rise_ps": params.path_offset * 1e12, "path_offset_fall_ps": params.path_offset_fall * 1e12,
        "cmp_offset_rise_ps": params.cmp_offset * 1e12, "cmp_offset_fall_ps": params.cmp_offset_fall * 1e12,
        "anchor_passes": len(passes), "last_trim_shift": passes[-1]["shift"],
        "model_t0_ps": line[0] * 1e12, "model_t63_ps": line[-1] * 1e12,
        "model_span_ps": span * 1e12, "model_max_step_ps": max_step * 1e12,
        "model_negative_steps": negative,
        "cpu_time_s": cpu_time(),
    })


if __name__ == "__main__":
    run_bench(main, "line")
