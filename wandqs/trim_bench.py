import numpy as np

from wandqs import front_end
from wandqs.offset import pad_high
from wandqs.spice import Environment, cpu_time, report, run_bench

CODES = (0, 8, 15, 16, 24, 31)
CARRY = (15, 16)            # the MSB turns on and the four lower bits turn off


def switching_points(env, vref):
    """The input level where rx_dq's outputs cross at each trim code, one slow ramp up and down each."""
    thresholds = front_end.receiver_trim(env, vref, trims=CODES, name="rx_trim")["thresholds"]
    return dict(zip(CODES, thresholds))


def carry_figures(points, vref):
    """Mean trim step from a straight fit over CODES, the step across the carry, and the carry's
    error in mean steps."""
    missing = [code for code in CODES if code not in points]
    if missing:
        raise ValueError(f"no switching point at trim codes {missing}")
    levels = np.array([points[code] for code in CODES], dtype=float)
    if not np.all(np.isfinite(levels)):
        raise ValueError(f"switching points are not finite ({levels})")

    step, _ = front_end.trim_fit(CODES, levels, vref)
    if step <= 0:
        raise ValueError(f"the switching point does not fall as the trim code rises (step {step * 1e3:.3g} mV)")
    carry = points[CARRY[0]] - points[CARRY[1]]
    return {"trim_step_mv": step * 1e3, "carry_step_mv": carry * 1e3, "carry_error_lsb": abs(carry / step - 1)}


def main():
    env = Environment()

    # the pad's mid level, where the offset bench sets VREF
    vref = pad_high(env) / 2
    figures = carry_figures(switching_points(env, vref), vref)
    report(figures | {"vref_v": vref, "cpu_time_s": cpu_time()})


if __name__ == "__main__":
    run_bench(main, "rx_trim")
