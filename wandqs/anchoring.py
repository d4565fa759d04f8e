from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wandqs import model, range_trim, training
from wandqs.blocks import measure_blocks, parameters
from wandqs.decks import moved
from wandqs.front_end import receiver_delays
from wandqs.spice import SimulationError
from wandqs.strobe_path import ANCHOR_KEYS, anchor_runs, comparator_offset, dac_currents, line_table, table_currents


# DRAM TIMING
TDQSCK = {"tt": 2.5e-9, "ss": 3.5e-9, "ff": 1.5e-9}   # the middle of 1.5 to 3.5 ns, then its two ends


def dram_tdqsck(env):
    """tDQSCK of the DRAM model at this corner, which the model's training and the lane both use."""
    if env.corner not in TDQSCK:
        raise SimulationError(f"no tDQSCK is set for corner {env.corner}")
    return TDQSCK[env.corner]


# LINE ON TRANSISTORS
def measured_line(env, locked=None):
    """Parameters of the corner, or of the locked corner given, with the DAC, the line and the
    comparator measured now on transistors, and no path offset yet."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        comparator = pool.submit(comparator_offset, env)
        base, lsb = dac_currents(env)
        currents = table_currents(base, lsb)
        delays = line_table(env, currents)
        cmp_rise, cmp_fall = comparator.result()
    # the typed-in figures exist for the locked corners only, and any other corner fails here
    nominal = model.Parameters.nominal(env.corner if locked is None else locked)
    return nominal.copy(ui=env.ui, vdd=env.vdd, temp=env.temp, dac_base=base, dac_lsb=lsb,
                        line_current=currents, line_delay=delays, path_offset=0.0, path_offset_fall=0.0,
                        cmp_offset=cmp_rise, cmp_offset_fall=cmp_fall)


# THE LOGIC ON THE MODEL
ANCHOR_PASSES = 3           # the crossings sf and fs still moved trim_fs two and three steps in a second pass

# Both anchors' path offsets at each locked corner's trims (rising, falling), as measured by the
# blocks bench of 6d06386 at tt, ss and ff (signoff sim, the gate's phase splitter and the line's
# L 0.25 tails). They only place the first anchor pass, so a cell change that moves the offsets
# costs a second pass until they are measured again.
FIRST_PASS_OFFSETS = {"tt": (20.0e-12, 12.6e-12), "ss": (9.0e-12, -9.8e-12), "ff": (18.0e-12, 13.6e-12)}


def first_pass_offsets(env, params, temp=None):
    """params with the path offsets that the first range trim runs on: those last measured at this
    corner where it is a locked one at its own temperature, otherwise those that params holds."""
    if env.corner not in FIRST_PASS_OFFSETS or (temp is not None and temp != env.temp):
        return params
    rise, fall = FIRST_PASS_OFFSETS[env.corner]
    return params.copy(path_offset=rise, path_offset_fall=fall)


def trained_model(env, params, folder, tdqsck, temp=None, figures=None, first_offsets=False):
    """The logic's training on the model, with both anchors' path offsets measured on transistors at
    the trims that the logic found; returns the parameters, the training result and a record of each
    anchor pass.

    The range trim runs first on the offsets that params holds, phase_cmp's from its own deck. One
    transient an anchor at those trims then gives both path offsets, because the falling anchor's
    differs from the strobe deck's rising one by up to 20 ps at ss and ff. Where the measured offsets
    move either trim by more than one step, the anchor runs and the range trim are repeated at the new
    trims, up to ANCHOR_PASSES passes, and a later pass leaves gmin stepping out where it failed in
    both decks of the one before. The falling offset follows trim_fs, so a first pass far from the
    final trims can leave the second still two or three steps short. Flags are left to the caller,
    because the line bench reports range_fail as its row.

    With the block figures that params came from, the data path's delays are then measured at the
    final trims and the logic runs its whole training. dq_match runs on idac's code-0 current, so
    its delay follows the trims: at the trims that measure_blocks estimates, the lane's sampling
    points sat about 20 ps early at tt and 30 ps at ss. The range trim reads none of these delays,
    so the whole training keeps the trims, and the range trims before it run alone.

    With first_offsets, the first range trim runs on the anchors' path offsets last measured at the
    corner instead, so its trims usually lie within one step of the measured offsets' and one anchor
    pass serves. Only the measured offsets reach the returned parameters.
    """
    folder = Path(folder).resolve()
    zeros = [0.0] * 8

    def range_trims(params, name):
        trained = training.range_trim(params, folder / name, tdqsck=tdqsck, offsets=zeros)
        if "trim_base" not in trained or "trim_fs" not in trained:
            raise RuntimeError("the range trim on the model left no trims in the registers")
        return trained, {key: int(trained[key]) for key in ANCHOR_KEYS.values()}

    line = model.ByteModel(params, seed=1)
    line_delay = lambda code, at: float(line.line_delay(code, **at))
    trained, trims = range_trims(first_pass_offsets(env, params, temp) if first_offsets else params, "train_0")
    passes = []
    gmin = True
    for attempt in range(1, ANCHOR_PASSES + 1):
        anchors = anchor_runs(moved(env, folder / f"anchors_{attempt}"), trims, line_delay, temp, gmin=gmin)
        gmin = not anchors["gmin_failed"]
        params = params.copy(path_offset=anchors["rise"], path_offset_fall=anchors["fall"])
        trained, new = range_trims(params, f"train_{attempt}")
        shift = max(abs(new[key] - trims[key]) for key in trims)
        passes.append({"trims": trims, "anchors": anchors, "shift": shift})
        trims = new
        if shift <= 1:
            break
    if figures is not None:
        params = params.copy(**receiver_delays(moved(env, folder / "data_path"), figures["vref"], trims, figures["temp"]))
        trained = training.train(params, folder / "train_data", tdqsck=tdqsck, offsets=zeros)
    return params, trained, passes


def check_training(trained):
    flags = [name for name in training.FLAGS if trained.get(name)]
    if not trained.get("finished") or not trained.get("trained") or flags:
        raise RuntimeError(f"training on the model failed: finished {trained.get('finished')}, flags {flags}, "
                           f"stopped in {trained.get('stopped_in')}")


def model_parameters(env, temp=None):
    """The model's Parameters from block decks run now at the corner, or at temp on its process and
    supply."""
    return parameters(env, measure_blocks(env, temp))


# RANGE TRIM ON TRANSISTORS
def trim_check(env, trims, search=None, temp=None):
    """The range trim run on the transistor strobe path in one transient, against the logic's trims
    on the model (trims). An anchor whose transistor trim lies more than one step from the logic's
    is a miss, and so is every anchor of a search that raised range_fail. search is a finished
    transistor search, or None to run one now."""
    if search is None:
        search = range_trim.search(moved(env, "range_trim"), temp)
    misses = sum(int(bool(search["range_fail"]) or abs(search[key] - trims[key]) > 1)
                 for key in ANCHOR_KEYS.values())
    return dict(search, misses=misses)
