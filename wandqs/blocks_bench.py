from concurrent.futures import ThreadPoolExecutor

from wandqs import anchoring, blocks, decks, front_end, measure, range_trim, spice, strobe_path
from wandqs.spice import Environment, cpu_time, report, run_bench

DROOP = 0.01                # supply droop over the tracking ramp
TRACKING_BITS = 1_000_000
RAMP_START = 25.0           # C, where the tracking ramp starts
BENCH_SLOTS = 5             # the line sweep's two decks and the settling deck beside the two tracking sets' decks


def far_temperature(temp):
    """The far end of -20 to 105 C from the ramp's start: 105 C for a corner at or above 25 C."""
    return 105.0 if temp >= RAMP_START else -20.0


def tracking_sets(env, first, start):
    """Model parameters at the ramp's start (25 C) and at its far end with the supply drooped.

    The corner's own set serves as the start where the corner sits at 25 C. The channel, pad and
    receiver trim figures and the deskew table come from the corner's set. The comparator's offsets
    measured at the corner serve at both ends, and each end's falling anchor keeps the corner's
    difference between the two anchors' path offsets, so the ends need no anchor runs.
    """
    far = far_temperature(env.temp)
    drooped = decks.moved(env, "far", vdd=env.vdd * (1 - DROOP))
    ends = {"end": (drooped, far)}
    if env.temp != RAMP_START:
        ends["start"] = (decks.moved(env, "start"), RAMP_START)
    with ThreadPoolExecutor(max_workers=len(ends)) as pool:
        jobs = {key: pool.submit(blocks.measure_blocks, set_env, temp, deskew=first["deskew"], reference=first,
                                 comparator=(start.cmp_offset, start.cmp_offset_fall))
                for key, (set_env, temp) in ends.items()}
        sets = {}
        for key, job in jobs.items():
            params = blocks.parameters(ends[key][0], job.result())
            sets[key] = params.copy(path_offset_fall=params.path_offset + start.path_offset_fall - start.path_offset)
    return sets.get("start", start), sets["end"]


def logic_runs(env, start, tracking_start, end, tdqsck):
    """The short-line case, and tracking from 25 C to the far end with its controls, each by the
    logic on the model."""
    from wandqs import tracking, training

    zeros = [0.0] * 8
    with ThreadPoolExecutor(max_workers=2) as pool:
        tracked = pool.submit(tracking.tracking_figures, tracking_start, end, env.folder / "tracking", tdqsck,
                              bits=TRACKING_BITS)
        short = pool.submit(training.train, start.short_line(), env.folder / "short_line", offsets=zeros,
                            tdqsck=tdqsck)
        return tracked.result(), short.result()


def d_offset(params, line_t0):
    """Strobe path at line code 0 less the DQ path at deskew mid-code, both from their pads."""
    strobe = params.strobe_to_line + line_t0 + params.c2c_delay
    return strobe - (params.rx_delay_rise + params.rx_delay_fall) / 2


def search_span(params, search):
    """The line's span over its 64 codes at the trims of the range trim on transistors, read from
    the transistor line table and DAC currents."""
    from wandqs import model

    line = model.ByteModel(params, seed=1)
    trims = {key: search[key] for key in strobe_path.ANCHOR_KEYS.values()}
    return float(line.line_delay(63, **trims) - line.line_delay(0, **trims))


def main():
    env = Environment()
    tdqsck = anchoring.dram_tdqsck(env)
    decks.allow_runs(BENCH_SLOTS)
    spice.use_machine_pool()

    # block figures at the corner, the logic's trims on their model, and the range trim on transistors,
    # which needs no figure and runs beside them
    with ThreadPoolExecutor(max_workers=2) as pool:
        search_job = pool.submit(range_trim.search, decks.moved(env, "range_trim"))
        deskew_job = pool.submit(front_end.deskew_sweep, env)
        first = blocks.measure_blocks(env, deskew=deskew_job, data_path=False)
        deskew = deskew_job.result()
        start, trained, passes = anchoring.trained_model(env, blocks.parameters(env, first), env.folder / "model",
                                                         tdqsck, figures=first, first_offsets=True)
        start.to_json(env.folder / "params.json")
        anchoring.check_training(trained)
        trims = {"trim_base": int(trained["trim_base"]), "trim_fs": int(trained["trim_fs"])}
        check = anchoring.trim_check(env, trims, search_job.result())

    # the line the lane uses, the DAC's settling and the tracking ramp's sets
    with ThreadPoolExecutor(max_workers=3) as pool:
        line_job = pool.submit(strobe_path.line_sweep, env, dict(trims, code=0))
        settle_job = pool.submit(strobe_path.dac_settle, env, trims)
        sets_job = pool.submit(tracking_sets, env, first, start)
        line, swing = line_job.result()
        settle, settle_steps = settle_job.result()
        tracking_start, end = sets_job.result()
    end.to_json(env.folder / "params_far.json")

    span, max_step, negative = measure.steps(line)
    skew_range, skew_step, skew_negative = measure.steps(deskew)
    strobe = first["strobe"]
    figures = {
        "vcdl_span_ps": span * 1e12, "vcdl_negative_steps": negative, "vcdl_max_step_ps": max_step * 1e12,
        "deskew_range_ps": skew_range * 1e12, "deskew_max_step_ps": skew_step * 1e12,
        "deskew_negative_steps": skew_negative,
        "vcdl_t0_ps": line[0] * 1e12, "vcdl_t63_ps": line[-1] * 1e12,
        "vcdl_swing_slow_mv": swing * 1e3, "dac_settle_ns": settle * 1e9,
        "dac_unsettled_steps": sum(time > 0.99 * strobe_path.SETTLE_HOLD * 2 * env.ui
                                   for time in settle_steps.values()),
        "trim_base": trims["trim_base"], "trim_fs": trims["trim_fs"],
        "trim_check_misses": check["misses"],
        "transistor_trim_base": check["trim_base"], "transistor_trim_fs": check["trim_fs"],
        "transistor_range_fail": check["range_fail"], "transistor_trials": len(check["trials"]),
        "transistor_search_cpu_s": check["cpu_s"],
        "vcdl_flip_span_ps": search_span(start, check) * 1e12,
        "path_offset_rise_ps": start.path_offset * 1e12, "path_offset_fall_ps": start.path_offset_fall * 1e12,
        "cmp_offset_rise_ps": start.cmp_offset * 1e12, "cmp_offset_fall_ps": start.cmp_offset_fall * 1e12,
        "anchor_passes": len(passes), "last_trim_shift": passes[-1]["shift"],
        "d_offset_ui": d_offset(start, line[0]) / env.ui,
        "tdqsck_ns": tdqsck * 1e9,
    }

    # model figures at the corner
    figures.update(
        model_rx_delay_rise_ps=start.rx_delay_rise * 1e12, model_rx_delay_fall_ps=start.rx_delay_fall * 1e12,
        model_strobe_to_line_ps=start.strobe_to_line * 1e12, model_c2c_delay_ps=start.c2c_delay * 1e12,
        model_duty_error_ps=start.duty_error * 1e12,
        model_gate_latency_ps=start.gate_latency * 1e12, model_strobe_arrival_ps=start.strobe_arrival * 1e12,
        model_aperture_centre_ps=start.aperture_centre * 1e12, model_aperture_width_ps=start.aperture_width * 1e12,
        model_pad_high_v=start.pad_high, model_rx_trim_step_mv=start.rx_trim_step * 1e3,
        model_slicer_offset_mv=start.slicer_offset * 1e3, rx_gain=first["receiver"]["gain"],
        model_line_in_situ_error_ps=(strobe["line_in_situ"] - blocks.table_delay(
            start.line_current, start.line_delay,
            strobe_path.dac_codes(start.dac_base)[first["trims"]["trim_base"]]
            + (63 - strobe_path.STROBE_CODE) * strobe_path.dac_codes(start.dac_lsb)[first["trims"]["trim_fs"]])) * 1e12,
        tracking_start_temp_c=tracking_start.temp, far_temp_c=end.temp, far_vdd_v=end.vdd,
        far_rx_delay_rise_ps=end.rx_delay_rise * 1e12, far_strobe_to_line_ps=end.strobe_to_line * 1e12,
    )
    report(figures)

    # the logic on the model
    tracked, short = logic_runs(env, start, tracking_start, end, tdqsck)
    report({
        "training_time_us": trained["training_time_us"], "training_done": int(bool(trained.get("trained"))),
        "short_line_flagged": int(bool(short["range_fail"])),
        "model_code": trained["code"], "model_gate": trained["gate"], "model_vref": trained["vref"],
        **tracked,
        "cpu_time_s": cpu_time(),
    })


if __name__ == "__main__":
    run_bench(main, "blocks")
