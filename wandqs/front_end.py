import numpy as np

from wandqs import measure
from wandqs.decks import (EDGE, MAX_STEP, PRINT_STEP, alter_bus, bisection, code_sources, deck, header, run,
                          sweep_codes, waves, wrdata_lines)
from wandqs.offset import BenchError, ramp_offset
from wandqs.spice import SimulationError, bus_nodes, bus_sources, pwl

MID_CODE = 32               # deskew mid-code
RX_TRIM_MID = 16


# CHANNEL
def far_ends(victim_load):
    """Far ends of the channel: the victim as given, neighbours as in the lane, DQS on our pads."""
    return [
        "xch near0 near1 near2 neart nearc far0 dq far2 dqs_t dqs_c 0 channel",
        *victim_load,
        "rfar0 far0 0 60\ncfar0 far0 0 200f\nrfar2 far2 0 60\ncfar2 far2 0 200f",
        "xpad_t dqs_t core_t vdd 0 pad_esd\nxpad_c dqs_c core_c vdd 0 pad_esd",
        "xodt_t dqs_t odt_en 0 odt\nxodt_c dqs_c odt_en 0 odt",
    ]


def dq_front_end():
    """Our DQ pad with ODT and the receiver as the pad's load."""
    return [
        "xpad dq core vdd 0 pad_esd\nxodt dq odt_en 0 odt\ncw_core core 0 10f",
        f"xrx core vref {bus_nodes('trm', 5)} cal rx_p rx_n ib0 vdd 0 rx_dq",
        "cw_rx_p rx_p 0 16f\ncw_rx_n rx_n 0 16f",
        "vcal cal 0 0",
    ]


def pad_levels(env, temp=None):
    """DC levels at our pad with the driver low and high, ODT enabled."""
    body = [
        header(env, temp, levels=False, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        f"vodt odt_en 0 {env.vdd}",
        "vdata data 0 0\nven en 0 1\nvoff off 0 0",
        "xdrv1 data en near1 dram_drv",
        "xdrv0 off en near0 dram_drv\nxdrv2 off en near2 dram_drv",
        "xdrvt off en neart dram_drv\nxdrvc off en nearc dram_drv",
        *far_ends(["xpad dq core vdd 0 pad_esd\nxodt dq odt_en 0 odt"]),
    ]
    control = ["op", "echo \"pad_low = $&v(dq)\"", "alter vdata dc = 1", "op", "echo \"pad_high = $&v(dq)\""]
    values, _, _ = run(deck("pad DC levels", body, control), "pad_levels", env.folder)
    return values["pad_low"], values["pad_high"]


PULSE_LENGTH = 40e-9        # the skin-effect tail still holds 3 mV 8 ns after the pulse
PULSE_START = 1e-9


def pulse_response(env, neighbour, temp=None):
    """Victim pad response to a one-UI pulse of the victim, or of one neighbour, from the instant the
    pulse leaves the DRAM pins, less the level before it."""
    name = "pulse_neighbour" if neighbour else "pulse_victim"
    pulse = pwl([0.0, PULSE_START, PULSE_START + env.ui], [0, 1, 0], EDGE)
    body = [
        header(env, temp, levels=False, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        f"vodt odt_en 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        "vvref vref_s 0 0.2\nrvref vref_s vref 1k",
        bus_sources("trm", "trm", RX_TRIM_MID, 5, env.vdd),
        f"vpulse pulse 0 {pulse}",
        "ven en 0 1\nvoff off 0 0",
        f"xdrv1 {'off' if neighbour else 'pulse'} en near1 dram_drv",
        f"xdrv0 {'pulse' if neighbour else 'off'} en near0 dram_drv\nxdrv2 off en near2 dram_drv",
        "xdrvt off en neart dram_drv\nxdrvc off en nearc dram_drv",
        *far_ends(dq_front_end()),
    ]
    stop = PULSE_START + PULSE_LENGTH
    control = [f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}", *wrdata_lines(name, ["dq"])]
    run(deck("pulse response at the victim pad", body, control), name, env.folder)
    return pulse_record(waves(env, name, ["dq"]), PULSE_START, PULSE_LENGTH, PRINT_STEP)


def pulse_record(record, start, length, step):
    """The pad record from start on a grid of step, less the level at start."""
    time = record["time"]
    grid = np.arange(0.0, length, step)
    if time[0] > start or time[-1] < start + grid[-1]:
        raise SimulationError("pulse record does not cover its window")
    return np.interp(start + grid, time, record["dq"]) - np.interp(start, time, record["dq"])


# VREF AND RECEIVER
def vref_levels(env, temp=None):
    """The VREF DAC's 64 levels into the byte's receiver load."""
    body = [
        header(env, temp, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"xvref {bus_nodes('vrc', 6)} vref vdd 0 vref_dac",
        "cw_vref vref 0 60f\nc_byte_vref vref 0 140f",
        bus_sources("vrc", "vrc", 0, 6, env.vdd),
    ]
    control = []
    for code in range(64):
        control += alter_bus(env, "vref", code) + ["op", f"echo \"vref_{code} = $&v(vref)\""]
    values, _, _ = run(deck("vref DAC levels", body, control), "vref_levels", env.folder)
    return np.array([values[f"vref_{code}"] for code in range(64)])


RX_TRIMS = (0, 8, 16, 24, 31)


RAMP_SETTLE = 20e-9
RAMP_TIME = 150e-9          # each way, slow against the receiver's delay


def receiver_trim(env, vref, temp=None, trims=RX_TRIMS, name="receiver_trim"):
    """rx_dq's switching point at several trim codes, and its peak gain at mid-trim.

    Each trim takes one transient in which the input ramps from VREF - 150 mV to VREF + 150 mV and
    back. The input levels where out crosses out_b on the two ramps are averaged, so the receiver's
    delay cancels. DC sweeps of this receiver jumped between solutions at ss, 105 C and a 1 % droop,
    and with its single-chain output stage they found up to three crossings 84 mV apart at tt.
    """
    span = 0.15
    fall = RAMP_SETTLE + RAMP_TIME
    stop = fall + RAMP_TIME
    body = [
        header(env, temp, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"vref vref 0 {vref:.4f}",
        f"vin pad_in 0 pwl(0 {vref - span:.4f} {RAMP_SETTLE:.4e} {vref - span:.4f} {fall:.4e} {vref + span:.4f}"
        f" {stop:.4e} {vref - span:.4f})",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"xrx pad_in vref {bus_nodes('trm', 5)} cal out out_b ib0 vdd 0 rx_dq",
        "vcal cal 0 0",
        "cout out 0 20f\ncout_b out_b 0 20f",
        bus_sources("trm", "trm", RX_TRIM_MID, 5, env.vdd),
    ]
    control = []
    for trim in trims:
        control += alter_bus(env, "trim", trim) + [f"tran 0.1n {stop:.4e} 0 0.5n",
                                                   *wrdata_lines(f"{name}_{trim}", ["pad_in", "out", "out_b"])]
    run(deck("rx_dq threshold against trim", body, control), name, env.folder)
    thresholds = []
    for trim in trims:
        record = waves(env, f"{name}_{trim}", ["pad_in", "out", "out_b"])
        threshold, gain = ramp_switching_point(record, vref, (RAMP_SETTLE, fall), (fall, stop))
        thresholds.append(threshold)
        if trim == RX_TRIM_MID:
            peak = gain
    return {"thresholds": np.array(thresholds), "gain": peak, "vref": vref}


def ramp_switching_point(record, vref, up, down):
    """Input level where out crosses out_b, the mean of a rising and a falling ramp, and the peak
    gain of out on the rising ramp."""
    time = record["time"]
    try:
        offset, _ = ramp_offset(time, record["pad_in"] - vref, record["out"] - record["out_b"], up, down)
    except BenchError as error:
        raise SimulationError(f"receiver trim: {error}") from None
    rising = (time >= up[0]) & (time <= up[1])
    slope = np.gradient(record["out"][rising], time[rising]) / np.gradient(record["pad_in"][rising], time[rising])
    return vref + offset, float(np.max(np.abs(slope)))


def trim_fit(trims, thresholds, vref):
    """Step (V a code, positive when a larger code lowers the threshold) and offset at mid-trim."""
    slope, intercept = np.polyfit(np.asarray(trims, dtype=float), np.asarray(thresholds, dtype=float), 1)
    return float(-slope), float(intercept + slope * RX_TRIM_MID - vref)


RECEIVER_SEEDS = (0x7F, 0x35, 0x4B)   # victim, then its two neighbours
RECEIVER_FIRST_BIT = 30     # a lone 1 on the victim, where the lane's first deck opens too
PRBS7_PERIOD = 127
RECEIVER_TAIL = 4e-9        # the slicer input trails the pad by up to 2.1 ns at ss
RECEIVER_FIELDS = ("rx_delay_rise", "rx_delay_fall", "rx_rise_positions", "rx_rise_delays",
                   "rx_fall_positions", "rx_fall_delays")


def receiver_delays(env, vref, trims, temp=None):
    """Pad crossing VREF to slicer input crossing, through rx_dq, dq_match on idac's code-0 current
    and the deskew at mid-code, driven through the channel from the idle bus with one PRBS7 period
    on the victim and on both neighbours; the model's receiver fields as burst_delays gives them.

    The path is faster after a short run than after a long one (16 ps between one bit and seven,
    rising at tt). The settled delays are medians over PRBS7 edges, which keep the model's eye
    centre on the lane's, where runs of eight bits gave only the slowest edges. The slicers are not
    clocked here, which leaves the path about 5 ps fast at tt. The first edges are taken at deskew
    mid-code only. With the deskew's off loads held on their stage nodes, a probe of this path at
    ss moved the first word's eye centre by under 3 ps between codes 0, 32 and 63.
    """
    start = 1e-9
    times = [0.0] + [start + index * env.ui for index in range(PRBS7_PERIOD + 1)]
    patterns = [[0, *measure.prbs7(RECEIVER_FIRST_BIT + PRBS7_PERIOD, seed)[RECEIVER_FIRST_BIT:], 0]
                for seed in RECEIVER_SEEDS]
    stop = times[-1] + RECEIVER_TAIL
    body = [
        header(env, temp, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        f"vodt odt_en 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"vvref vref_s 0 {vref:.4f}\nrvref vref_s vref 1k\ncvref vref 0 200f",
        code_sources(env, dict(trims, code=0, trim=RX_TRIM_MID, skew=MID_CODE), ("trim", "skew", "code", "trim_base", "trim_fs")),
        *(f"vdata{index} data{index} 0 {pwl(times, levels, EDGE)}" for index, levels in zip((1, 0, 2), patterns)),
        "ven en 0 1\nvoff off 0 0",
        "xdrv1 data1 en near1 dram_drv",
        "xdrv0 data0 en near0 dram_drv\nxdrv2 data2 en near2 dram_drv",
        "xdrvt off en neart dram_drv\nxdrvc off en nearc dram_drv",
        *far_ends(dq_front_end()),
        # dq_match on the code-0 current, with the line as the DAC's own load
        f"xdac {bus_nodes('code', 6)} {bus_nodes('tb', 8)} {bus_nodes('tf', 8)} ib2 iline i0 vdd 0 idac",
        "xline 0 vdd iline line_p line_n vdd 0 vcdl\ncw_i0 i0 0 20f",
        "xmatch rx_p rx_n i0 match vdd 0 dq_match\ncw_match match 0 6f",
        f"xskew match {bus_nodes('skw', 6)} slice_p slice_n vdd 0 deskew",
        "cw_slice_p slice_p 0 12f\ncw_slice_n slice_n 0 12f",
        "xslice_e slice_p slice_n 0 d_e d_e_b vdd 0 slicer",
        "xslice_o slice_p slice_n 0 d_o d_o_b vdd 0 slicer",
    ]
    control = [f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
               "let slice = v(slice_p) - v(slice_n)",
               *wrdata_lines("receiver_delays", ["dq", "slice"])]
    run(deck("receiver path delay", body, control), "receiver_delays", env.folder)
    record = waves(env, "receiver_delays", ["dq", "slice"])
    return burst_delays(record, vref, after=start + 8 * env.ui, ui=env.ui)


def burst_delays(record, vref, after, ui):
    """The model's receiver fields from a burst that starts on a 1 out of the idle bus: the median
    rising and falling delay from the pad crossing VREF to the slicer input crossing zero, and the
    delay of every edge by its bit position from the burst's first bit.

    Pad and slicer input both start low, so the k-th pad crossing of each sense pairs with the k-th
    slicer crossing of that sense. An edge's position is its pad crossing's distance from the first
    rising one in whole UI. Edges whose pad crossing comes before after are left out of the medians
    and of the check that the delays agree: at ss the first rising edge out of the idle bus reached
    the slicer input 126 ps later than the settled median in the blocks run of c1b4687.
    """
    time = record["time"]
    pads = {edge: measure.crossings(time, record["dq"], vref, edge=edge) for edge in ("rising", "falling")}
    if not pads["rising"].size or (pads["falling"].size and pads["falling"][0] < pads["rising"][0]):
        raise SimulationError("receiver path: the burst does not start on a rising pad edge")
    result = {}
    for edge, sense in (("rising", "rise"), ("falling", "fall")):
        pad = pads[edge]
        slicer = measure.crossings(time, record["slice"], 0.0, edge=edge)
        if pad.size != slicer.size or not np.any(pad > after):
            raise SimulationError(f"receiver path: {pad.size} {edge} pad edges against {slicer.size} at the slicer")
        delays = slicer - pad
        settled = delays[pad > after]
        if np.any(delays <= 0) or np.ptp(settled) > ui / 4:
            raise SimulationError(f"receiver path: {edge} delays do not agree ({delays})")
        positions = np.round((pad - pads["rising"][0]) / ui)
        if np.any(np.diff(positions) < 2):
            raise SimulationError(f"receiver path: two {edge} pad edges less than two UI apart ({positions})")
        result[f"rx_delay_{sense}"] = float(np.median(settled))
        result[f"rx_{sense}_positions"] = positions.tolist()
        result[f"rx_{sense}_delays"] = delays.tolist()
    return result


# DESKEW
def deskew_sweep(env, temp=None):
    """Deskew delay from its input to the slicers' differential input, every code, both edges."""
    period = 2 * env.ui
    stop = 4 * period
    body = [
        header(env, temp, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"vin in_s 0 pulse(0 {env.vdd} 0.5n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rin in_s in 500",
        f"xskew in {bus_nodes('skw', 6)} out_p out_n vdd 0 deskew",
        "xload_e out_p out_n 0 d_e d_e_b vdd 0 slicer",
        "xload_o out_p out_n 0 d_o d_o_b vdd 0 slicer",
        "cw_p out_p 0 12f\ncw_n out_n 0 12f",
        bus_sources("skw", "skw", 0, 6, env.vdd),
    ]
    control = sweep_codes(env, "skw", lambda code: [
        f"tran 5p {stop:.4e}",
        f"meas tran in_r when v(in)={env.vdd / 2} rise=2",
        "let out_d = v(out_p) - v(out_n)",
        "meas tran out_r when out_d=0 rise=2",
        f"meas tran in_f when v(in)={env.vdd / 2} fall=2",
        "meas tran out_f when out_d=0 fall=2",
        "let delay = (out_r - in_r + out_f - in_f) / 2",
        f"echo \"skew_{code} = $&delay\"",
    ])
    values, _, _ = run(deck("deskew sweep", body, control), "deskew_sweep", env.folder)
    return np.array([values[f"skew_{code}"] for code in range(64)])


# SLICER
def slicer_aperture(env, temp=None, setup_window=(-150e-12, 150e-12), hold_window=(-150e-12, 150e-12), trials=12):
    """Setup and hold of a slicer by bisection on the data edge, as the slicer testbench does.

    The windows hold the data edge's placement before and after the test edge (the decks' setup
    and hold parameters). The figures are the measured lead and lag of the data crossing at the
    last trial that the slicer still took. The setup window reaches below zero, because the slicer
    still takes a data edge that crosses 26 to 43 ps after its clock, and a window starting at zero
    never brackets.
    """
    # the test edge sits on the clock's third rising edge, 0.3 ns + 4 UI
    tck = 0.3e-9 + 4 * env.ui
    body = [
        header(env, temp, levels=False),
        f".param tck={tck:.4e} setup=200p hold=300p tr=60p",
        f"vdd vdd 0 {env.vdd}",
        f"vclk clk_s 0 pulse(0 {env.vdd} 0.3n {EDGE:.3e} {EDGE:.3e} {env.ui - EDGE:.4e} {2 * env.ui:.4e})",
        "rclk clk_s clk 200",
        f"vp in_p_s 0 pwl(0 0 {{tck-setup}} 0 {{tck-setup+tr}} {env.vdd} {{tck+hold}} {env.vdd} {{tck+hold+tr}} 0)",
        f"vn in_n_s 0 pwl(0 {env.vdd} {{tck-setup}} {env.vdd} {{tck-setup+tr}} 0 {{tck+hold}} 0 {{tck+hold+tr}} {env.vdd})",
        "rp in_p_s in_p 300\nrn in_n_s in_n 300\ncp in_p 0 15f\ncn in_n 0 15f",
        "x1 in_p in_n clk q q_b vdd 0 slicer",
        "cq q 0 3f\ncqb q_b 0 3f",
    ]
    decide = [
        "reset", f"tran 2p {tck + 0.65e-9:.4e}",
        f"meas tran qv find v(q) at={tck + 0.6e-9:.4e}",
        f"meas tran tclk when v(clk)={env.vdd / 2} rise=3",
        "let diff = v(in_p) - v(in_n)",
    ]
    threshold = env.vdd / 2

    def search(name, window, fixed, cross, edge):
        lines = [f"set lo = {window[0]:.6g}", f"set hi = {window[1]:.6g}", fixed]
        for trial in range(1, trials + 1):
            lines += [
                "let mid = ($lo + $hi) / 2", "set mid = \"$&mid\"", f"alterparam {name} = $mid",
                *decide, f"meas tran tx when diff=0 cross={cross}", f"let edge = {edge}",
                f"echo \"{name}_point_{trial} = $mid\"", f"echo \"{name}_level_{trial} = $&qv\"",
                f"echo \"{name}_edge_{trial} = $&edge\"",
                f"if qv > {threshold:.4g}", "set hi = \"$mid\"", "else", "set lo = \"$mid\"", "end",
                "destroy all",
            ]
        return lines

    control = [
        "* setup: the data edge that is still taken, read 575 ps after the test edge",
        *search("setup", setup_window, "alterparam hold = 300p", 1, "tclk - tx"),
        "* hold",
        *search("hold", hold_window, "alterparam setup = 200p", 2, "tx - tclk"),
    ]
    values, _, _ = run(deck("slicer aperture", body, control), "slicer_aperture", env.folder)
    figures = []
    for name, window in (("setup", setup_window), ("hold", hold_window)):
        _, taken = bisection(values, name, *window, trials, threshold)
        if f"{name}_edge_{taken}" not in values:
            raise SimulationError(f"{name} search: trial {taken} left no data edge")
        figures.append(values[f"{name}_edge_{taken}"])
    setup, hold = figures
    if setup + hold <= 0:
        raise SimulationError(f"slicer aperture is not positive (setup {setup}, hold {hold})")
    return setup, hold
