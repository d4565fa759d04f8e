import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wandqs import model
from wandqs.decks import PARALLEL, PRINT_STEP
from wandqs.front_end import (RECEIVER_FIELDS, RX_TRIMS, deskew_sweep, pad_levels, pulse_response, receiver_delays,
                              receiver_trim, slicer_aperture, trim_fit, vref_levels)
from wandqs.strobe_path import (STROBE_CODE, anchor_trims, comparator_offset, dac_codes, dac_currents, line_table,
                                strobe_figures, strobe_timing, table_currents)


# STATED RANDOM TERMS
# ngspice's devices are silent in transient and these decks carry no mismatch, so the model's random
# terms are stated here rather than measured. They are the values the model documents as its own.
JITTER_RMS = 3e-12
NOISE_RMS = 2e-3
CMP_SIGMA = 2e-12
RX_OFFSET_SIGMA = 10e-3


# MODEL PARAMETERS
def second_temperature(temp):
    """A nearby temperature inside -20 to 105 C, for the model's temperature coefficients."""
    return temp + 10 if temp + 10 <= 105 else temp - 10


def measure_blocks(env, temp=None, deskew=None, reference=None, comparator=None, data_path=True):
    """Every block figure the model needs at one temperature, three decks at a time.

    deskew may be a table, or a future of one, that the caller measures itself. reference is an
    earlier result of this function in the same run, or a future of one; with it, the channel, pad
    levels and receiver trim figures are taken from it, and everything else is measured again. The
    decks that do not need them start before a future reference is done.

    A caller whose set goes through trained_model with these figures leaves out the data path,
    which trained_model measures at the logic's final trims. comparator may be a pair of phase_cmp
    offsets (rising, falling) measured elsewhere, which the set takes instead of running its deck.
    """
    temp = env.temp if temp is None else temp
    figures = {"temp": temp}
    if comparator is not None:
        figures["comparator"] = tuple(comparator)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        dac_job = pool.submit(dac_currents, env, temp)
        vref_job = pool.submit(vref_levels, env, temp)
        comparator_job = pool.submit(comparator_offset, env, temp) if comparator is None else None
        slicer_job = pool.submit(slicer_aperture, env, temp)
        if reference is None:
            pad_job = pool.submit(pad_levels, env, temp)
            victim_job = pool.submit(pulse_response, env, False, temp)
            neighbour_job = pool.submit(pulse_response, env, True, temp)
        if deskew is None:
            deskew_job = pool.submit(deskew_sweep, env, temp)

        base, lsb = dac_job.result()
        currents = table_currents(base, lsb)
        delays = line_table(env, currents, temp)
        trims = dict(zip(("trim_base", "trim_fs"), anchor_trims(base, lsb, currents, delays, env.ui)))
        figures.update(dac_base=base, dac_lsb=lsb, line_current=currents, line_delay=delays, trims=trims)

        figures["vref_levels"] = vref_job.result()
        if reference is None:
            figures["pad_low"], figures["pad_high"] = pad_job.result()
        else:
            if hasattr(reference, "result"):
                reference = reference.result()
            for name in ("pad_low", "pad_high", "pulse", "receiver"):
                figures[name] = reference[name]
        vref_code = int(np.argmin(np.abs(figures["vref_levels"] - (figures["pad_low"] + figures["pad_high"]) / 2)))
        vref = float(figures["vref_levels"][vref_code])
        figures["vref_code"] = vref_code
        figures["vref"] = vref

        strobe_job = pool.submit(strobe_timing, env, vref, trims, temp)
        if reference is None:
            receiver_job = pool.submit(receiver_trim, env, vref, temp)
            figures["pulse"] = (PRINT_STEP, victim_job.result(), neighbour_job.result())
            figures["receiver"] = receiver_job.result()
        if comparator_job is not None:
            figures["comparator"] = comparator_job.result()
        figures["slicer"] = slicer_job.result()
        if deskew is None:
            deskew = deskew_job.result()
        elif hasattr(deskew, "result"):
            deskew = deskew.result()
        figures["deskew"] = np.asarray(deskew)
        record, schedule = strobe_job.result()

    current_63 = dac_codes(base)[trims["trim_base"]]
    current_code = current_63 + (63 - STROBE_CODE) * dac_codes(lsb)[trims["trim_fs"]]
    figures["edge_delay"] = dq_edge_delay(env, figures)
    figures["strobe"] = strobe_figures(env, record, schedule, table_delay(currents, delays, current_63),
                                       table_delay(currents, delays, current_code), figures["edge_delay"])

    if not data_path:
        return figures
    # The data path is measured at the trims that the range trim will settle on, because dq_match runs
    # on their code-0 current. They hold the line short of its anchor by the path and comparator offsets.
    offset = figures["strobe"]["path_offset"] + float(np.mean(figures["comparator"]))
    match_trims = dict(zip(("trim_base", "trim_fs"), anchor_trims(base, lsb, currents, delays + offset, env.ui)))
    figures.update(receiver_delays(env, vref, match_trims, temp))
    return figures


def dq_edge_delay(env, figures):
    """The model's DQS pad edge: the DQ victim's step response crossing mid-swing."""
    step, victim, _ = figures["pulse"]
    shape = type("Pulse", (), {"ui": env.ui, "pulse_dt": step, "pulse_victim": victim,
                               "pad_high": figures["pad_high"], "pad_low": figures["pad_low"]})
    return model.edge_delay(shape)


def table_delay(currents, delays, current):
    return float(np.exp(np.interp(np.log(current), np.log(currents), np.log(delays))))


def parameters(env, figures):
    """The model's Parameters from one temperature's block figures.

    Both anchors take the strobe deck's path offset at code 63, as the estimate that the logic's
    first range trim runs on, and trained_model replaces it with the offsets measured at the logic's
    trims. phase_cmp's offsets are its own deck's; a set without them fails. Figures without the
    data path leave its delays unknown (nan, with no first-edge tables), which only the range trim
    and offset calibration can run on, until trained_model measures them at the final trims.
    """
    step, victim, aggressor = figures["pulse"]
    trim_step, systematic = trim_fit(RX_TRIMS, figures["receiver"]["thresholds"], figures["receiver"]["vref"])
    setup, hold = figures["slicer"]
    strobe = figures["strobe"]

    # the model reads the line from its table, so the line's excess in place goes with the path ahead of it
    strobe_to_line = strobe["strobe_to_line"] + strobe["line_excess"]
    if "rx_delay_rise" in figures:
        receiver = {name: figures[name] for name in RECEIVER_FIELDS}
    else:
        receiver = dict(rx_delay_rise=math.nan, rx_delay_fall=math.nan, rx_rise_positions=[], rx_rise_delays=[],
                        rx_fall_positions=[], rx_fall_delays=[])
    return model.Parameters(
        ui=env.ui, vdd=env.vdd, temp=figures["temp"],
        pulse_dt=step, pulse_victim=victim, pulse_aggressor=aggressor,
        pad_low=figures["pad_low"], pad_high=figures["pad_high"],
        vref_levels=figures["vref_levels"],
        **receiver,
        deskew_delay=figures["deskew"],
        rx_trim_step=abs(trim_step), rx_offset_sigma=RX_OFFSET_SIGMA,
        strobe_to_line=strobe_to_line, c2c_delay=strobe["c2c_delay"], duty_error=strobe["duty_error"],
        strobe_edge_error=strobe["edge_error"],
        line_current=figures["line_current"], line_delay=figures["line_delay"],
        dac_base=figures["dac_base"], dac_lsb=figures["dac_lsb"],
        path_offset=strobe["path_offset"], cmp_offset=figures["comparator"][0],
        path_offset_fall=strobe["path_offset"], cmp_offset_fall=figures["comparator"][1],
        cmp_sigma=CMP_SIGMA,
        gate_latency=strobe["gate_latency"], strobe_arrival=strobe["strobe_arrival"],
        aperture_centre=(hold - setup) / 2, aperture_width=setup + hold,
        slicer_offset=systematic,
        jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS,
    )
