import json
from concurrent.futures import ThreadPoolExecutor

from wandqs import anchoring, blocks, decks, lane, spice
from wandqs.spice import Environment, cpu_time, report, run_bench

TRAIN_TEMP = 25.0
DROOP = 0.01
RECAL_PARALLEL = 4          # ngspice decks at a time, for the two sets of block figures together
RECAL_BITS = 64             # PRBS7 bits of the short burst, from the idle bus


def short_burst():
    return lane.burst_bits(lane.FIRST_BIT, RECAL_BITS)


def model_set(env, figures, folder, tdqsck, temp):
    """The model of one block set with its anchors measured at the trims that the logic finds on it."""
    if hasattr(figures, "result"):
        figures = figures.result()
    params, trained, passes = anchoring.trained_model(env, blocks.parameters(env, figures), folder, tdqsck, temp,
                                                      figures=figures)
    anchoring.check_training(trained)
    return params, passes


def main():
    from wandqs import training

    env = Environment()
    tdqsck = anchoring.dram_tdqsck(env)
    spice.use_machine_pool()

    # block figures at 25 C, and at the corner's temperature with the supply drooped
    # The channel and receiver trim figures of 25 C serve at the corner too, because the receiver's
    # DC sweep with the drooped supply at ss jumps between states.
    # The two sets run side by side, four decks at a time: recal is the longest bench, and its
    # second set waits on the first only for the channel, pad and receiver trim figures. Most decks
    # hold 0.1 to 0.95 GB and a lane deck 1.65 GB; two readings during the CI run of 1b7f804, with
    # both recal benches at four decks, showed 10 and 12 GB of the machine's 23 GB in use. A 48-bit lane
    # deck at tt holds 1.63 GB with every vector saved and 1.41 GB with its probes alone.
    decks.allow_runs(RECAL_PARALLEL)
    # Each set's model is trained as soon as its figures are in, so the 25 C set's anchor runs and
    # logic runs overlap the corner's block decks.
    drooped = decks.moved(env, "corner", vdd=env.vdd * (1 - DROOP))
    train_env = decks.moved(env, "train")
    with ThreadPoolExecutor(max_workers=2) as pool:
        trained_job = pool.submit(blocks.measure_blocks, train_env, TRAIN_TEMP, data_path=False)
        start_job = pool.submit(model_set, train_env, trained_job, train_env.folder / "model", tdqsck, TRAIN_TEMP)
        corner = blocks.measure_blocks(drooped, env.temp, reference=trained_job, data_path=False)
        end, end_passes = model_set(drooped, corner, drooped.folder / "model", tdqsck, env.temp)
        start, start_passes = start_job.result()
    start.to_json(env.folder / "params_train.json")
    end.to_json(env.folder / "params_end.json")

    # training at 25 C and the logic's windows through the ramp
    # the transistor lane carries no mismatch, so the model runs with zero receiver offsets
    result = training.recalibrate(start, end, env.folder / "recalibrate", tdqsck=tdqsck, offsets=[0.0] * 8)
    if "final" not in result:
        raise RuntimeError("recalibration on the model did not train")
    final = result["final"]
    flags = [name for name in training.FLAGS if final.get(name)]
    if flags:
        raise RuntimeError(f"recalibration raised {flags}")
    codes = lane.trained_codes(final)
    (env.folder / "codes.json").write_text(json.dumps(codes, indent=1))

    # the final codes on the transistor lane at the corner, short burst
    burst = lane.Burst(env, short_burst(), tdqsck, lane.FIRST_BIT)
    waves, _ = lane.run_lane(env, codes, burst, "lane_recal")
    runs = [(burst, waves)]
    opening = lane.burst_eye(env, runs, end.aperture_centre)
    lane.save_eye(env, runs, opening, env.folder / "eye.npz")
    figures = {
        "centre_error_ps": abs(opening["error"]) * 1e12,
        "centre_error_even_ps": opening["clk_e"] * 1e12,
        "centre_error_odd_ps": opening["clk_o"] * 1e12,
        "centre_error_even_mean_ps": opening["clk_e_mean"] * 1e12,
        "centre_error_odd_mean_ps": opening["clk_o_mean"] * 1e12,
        **lane.eye_figures(env, opening),
        "windows": int(result["windows"]),
        "largest_move_codes": int(result["largest_move"]),
        "vcdl_code": codes["code"], "trim_base": codes["trim_base"], "trim_fs": codes["trim_fs"],
        "gate_code": codes["gate"], "gate_pre": lane.gate_pre(env, runs, opening["stops"]),
        "tdqsck_ns": tdqsck * 1e9,
        "path_offset_rise_ps": end.path_offset * 1e12, "path_offset_fall_ps": end.path_offset_fall * 1e12,
        "anchor_passes": len(end_passes),
        "train_path_offset_rise_ps": start.path_offset * 1e12,
        "train_path_offset_fall_ps": start.path_offset_fall * 1e12,
        "train_anchor_passes": len(start_passes),
        "bits_simulated": len(burst.bits),
        "cpu_time_s": cpu_time(),
    }
    report(figures)


if __name__ == "__main__":
    run_bench(main, "recal")
