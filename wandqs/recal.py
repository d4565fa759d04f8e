import json
from concurrent.futures import ThreadPoolExecutor

from wandqs import blocks, lane
from wandqs.spice import Environment, cpu_time, report, run_bench

TRAIN_TEMP = 25.0
DROOP = 0.01
RECAL_PARALLEL = 4          # ngspice decks at a time, for the two sets of block figures together
RECAL_BITS = 64             # PRBS7 bits of the short burst, behind the lead-in


def short_burst():
    bits = lane.burst_bits()
    return bits[:len(lane.LEAD_IN) + RECAL_BITS + lane.SPARE_BITS]


def main():
    from wandqs import training

    env = Environment()

    # block figures at 25 C, and at the corner's temperature with the supply drooped
    # The channel and receiver trim figures of 25 C serve at the corner too, because the receiver's
    # DC sweep with the drooped supply at ss jumps between states.
    # The two sets run side by side, four decks at a time: recal is the longest bench, and its
    # second set waits on the first only for the channel, pad and receiver trim figures. Most decks
    # hold 0.1 to 0.95 GB and a lane deck 1.65 GB; two readings during the CI run of 1b7f804, with
    # both recal benches at four decks, showed 10 and 12 GB of the machine's 23 GB in use.
    blocks.allow_runs(RECAL_PARALLEL)
    drooped = blocks.moved(env, "corner", vdd=env.vdd * (1 - DROOP))
    with ThreadPoolExecutor(max_workers=1) as pool:
        trained_job = pool.submit(blocks.measure_blocks, blocks.moved(env, "train"), TRAIN_TEMP)
        corner = blocks.measure_blocks(drooped, env.temp, reference=trained_job)
        trained = trained_job.result()
    start = blocks.parameters(env, trained)
    end = blocks.parameters(drooped, corner)
    start.to_json(env.folder / "params_train.json")
    end.to_json(env.folder / "params_end.json")

    # training at 25 C and the logic's windows through the ramp
    # the transistor lane carries no mismatch, so the model runs with zero receiver offsets
    result = training.recalibrate(start, end, env.folder / "recalibrate", offsets=[0.0] * 8)
    if "final" not in result:
        raise RuntimeError("recalibration on the model did not train")
    final = result["final"]
    flags = [name for name in training.FLAGS if final.get(name)]
    if flags:
        raise RuntimeError(f"recalibration raised {flags}")
    codes = lane.trained_codes(final)
    (env.folder / "codes.json").write_text(json.dumps(codes, indent=1))

    # the final codes on the transistor lane at the corner, short burst
    burst, waves, _ = lane.run_lane(env, codes, short_burst(), "lane_recal")
    opening = lane.eye(env, burst, waves, end.aperture_centre)
    figures = {
        "centre_error_ps": abs(opening["error"]) * 1e12,
        "centre_error_even_ps": opening["clk_e"] * 1e12,
        "centre_error_odd_ps": opening["clk_o"] * 1e12,
        "eye_width_ui": opening["width"] / env.ui,
        "windows": int(result["windows"]),
        "largest_move_codes": int(result["largest_move"]),
        "vcdl_code": codes["code"], "trim_base": codes["trim_base"], "trim_fs": codes["trim_fs"],
        "bits_simulated": len(burst.bits),
        "cpu_time_s": cpu_time(),
    }
    report(figures)


if __name__ == "__main__":
    run_bench(main, "recal")
