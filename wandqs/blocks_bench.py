from concurrent.futures import ThreadPoolExecutor

from wandqs import blocks
from wandqs.spice import Environment, cpu_time, report, run_bench

DROOP = 0.01                # supply droop over the tracking ramp
TRACKING_BITS = 1_000_000


def transistor_line(env):
    """Range trim on the transistor strobe path, then the line at the trims found over 64 codes."""
    trim = blocks.range_trim(env, {"gate": 8})
    codes = {"code": 0, "trim_base": trim["trim_base"], "trim_fs": trim["trim_fs"]}
    line = blocks.line_sweep(env, codes)
    # the last three periods of the anchor run, clear of the start
    settled = trim["start"] + 2 * 2 * env.ui
    trim["path_offset"] = blocks.anchor_offset(env, trim["anchor_waves"], line[-1], settled)
    return trim, line


def model_figures(env, deskew):
    """Block figures at the corner, and at a second temperature with the supply drooped.

    The deskew table of the corner serves at both temperatures. The DQ path's drift reaches the
    model through the receiver path delays, which include the deskew at mid-code.
    """
    first = blocks.measure_blocks(env, deskew=deskew)
    drooped = blocks.moved(env, "second", vdd=env.vdd * (1 - DROOP))
    second = blocks.measure_blocks(drooped, blocks.second_temperature(env.temp), deskew=first["deskew"],
                                   reference=first)
    return (blocks.parameters(env, first), first), (blocks.parameters(drooped, second), second)


def logic_runs(env, start, end):
    """Training, tracking and the short-line case, each by the logic on the model."""
    from wandqs import training

    zeros = [0.0] * 8
    with ThreadPoolExecutor(max_workers=3) as pool:
        trained = pool.submit(training.train, start, env.folder / "train", offsets=zeros)
        tracked = pool.submit(training.track, start, end, env.folder / "track", bits=TRACKING_BITS)
        short = pool.submit(training.train, start.short_line(), env.folder / "short_line", offsets=zeros)
        return trained.result(), tracked.result(), short.result()


def d_offset(params, line_t0):
    """Strobe path at line code 0 less the DQ path at deskew mid-code, both from their pads."""
    strobe = params.strobe_to_line + line_t0 + params.c2c_delay
    return strobe - (params.rx_delay_rise + params.rx_delay_fall) / 2


def main():
    env = Environment()
    figures = {}

    with ThreadPoolExecutor(max_workers=2) as pool:
        line_job = pool.submit(transistor_line, env)
        deskew_job = pool.submit(blocks.deskew_sweep, env)
        (start, first), (end, second) = model_figures(env, deskew_job)
        deskew = deskew_job.result()
        trim, line = line_job.result()

    span, max_step, negative = blocks.steps(line)
    skew_range, skew_step, skew_negative = blocks.steps(deskew)
    figures.update(
        vcdl_span_ps=span * 1e12, vcdl_negative_steps=negative, vcdl_max_step_ps=max_step * 1e12,
        deskew_range_ps=skew_range * 1e12, deskew_max_step_ps=skew_step * 1e12,
        deskew_negative_steps=skew_negative,
        vcdl_t0_ps=line[0] * 1e12, vcdl_t63_ps=line[-1] * 1e12,
        trim_base=trim["trim_base"], trim_fs=trim["trim_fs"], range_trim_fail=trim["range_fail"],
        path_offset_ps=trim["path_offset"] * 1e12,
        d_offset_ui=d_offset(start, line[0]) / env.ui,
    )

    # model figures, corner and second temperature
    strobe = first["strobe"]
    figures.update(
        model_rx_delay_rise_ps=start.rx_delay_rise * 1e12, model_rx_delay_fall_ps=start.rx_delay_fall * 1e12,
        model_strobe_to_line_ps=start.strobe_to_line * 1e12, model_c2c_delay_ps=start.c2c_delay * 1e12,
        model_duty_error_ps=start.duty_error * 1e12, model_path_offset_ps=start.path_offset * 1e12,
        model_gate_latency_ps=start.gate_latency * 1e12, model_strobe_arrival_ps=start.strobe_arrival * 1e12,
        model_cmp_offset_ps=start.cmp_offset * 1e12,
        model_aperture_centre_ps=start.aperture_centre * 1e12, model_aperture_width_ps=start.aperture_width * 1e12,
        model_pad_high_v=start.pad_high, model_rx_trim_step_mv=start.rx_trim_step * 1e3,
        model_slicer_offset_mv=start.slicer_offset * 1e3, rx_gain=first["receiver"]["gain"],
        model_line_in_situ_error_ps=(strobe["line_in_situ"] - blocks.table_delay(
            start.line_current, start.line_delay,
            blocks.dac_codes(start.dac_base)[first["trims"]["trim_base"]]
            + (63 - blocks.STROBE_CODE) * blocks.dac_codes(start.dac_lsb)[first["trims"]["trim_fs"]])) * 1e12,
        second_temp_c=end.temp, second_vdd_v=end.vdd,
        second_rx_delay_rise_ps=end.rx_delay_rise * 1e12, second_strobe_to_line_ps=end.strobe_to_line * 1e12,
    )
    start.to_json(env.folder / "params.json")
    end.to_json(env.folder / "params_second.json")
    report(figures)

    # the logic on the model
    trained, tracked, short = logic_runs(env, start, end)
    flags = [name for name in ("range_fail", "cal_fail", "gate_timeout", "centre_fail", "vref_fail", "read_timeout",
                               "step_timeout") if trained.get(name)]
    logic = {
        "training_time_us": trained["training_time_us"], "training_done": int(bool(trained.get("trained"))),
        "short_line_flagged": int(bool(short["range_fail"])),
        "model_code": trained["code"], "model_trim_base": trained["trim_base"], "model_trim_fs": trained["trim_fs"],
        "model_gate": trained["gate"], "model_vref": trained["vref"],
    }
    if tracked.get("errors") is not None:
        logic.update(tracking_errors=tracked["errors"], tracking_bits=tracked["bits"])
    report(logic)
    if not trained.get("finished") or not trained.get("trained") or flags:
        raise RuntimeError(f"training on the model did not finish: flags {flags}, stopped in {trained.get('stopped_in')}")
    if tracked.get("errors") is None:
        raise RuntimeError("tracking on the model returned no error count")
    report({"cpu_time_s": cpu_time()})


if __name__ == "__main__":
    run_bench(main, "blocks")
