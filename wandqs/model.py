"""Bit-by-bit model of the read byte: eight DQ bits sharing one strobe."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from wandqs.measure import prbs7

CODES = 64
MID_CODE = 32                   # deskew mid-code
TRIM_CODES = 32
TRIM_MID = 16                   # receiver offset trim mid-scale
RANGE_TRIM_CODES = 256
GATE_CODES = 32
BLOCK = 256                     # bit slots a pass of the pad sum
GRID_STEPS = 32                 # phases a UI of the grid that single slots are read from
PREAMBLE_TCK = 2
POSTAMBLE_TCK = 1.5

# A larger receiver trim code lowers the threshold, so the output is pushed high. Flip the sign here
# if the transistor receiver turns out the other way round.
TRIM_POLARITY = 1

PRBS_SEEDS = (0x7F, 0x35, 0x4B, 0x11, 0x5A, 0x27, 0x63, 0x0F)


# PARAMETERS
@dataclasses.dataclass
class Parameters:
    """Figures of one corner at one temperature, in s, V and A (temperature in degC).

    pulse_victim and pulse_aggressor are sampled every pulse_dt from the instant the bit leaves the
    DRAM pins, so they carry the channel's flight time. The DQS pad edge is the mid-swing crossing of
    the victim's step response.

    Receiver delays run from the pad crossing the receiver's threshold to the slicer input crossing
    zero, through rx_dq, dq_match and the deskew at mid-code. rx_delay_rise and rx_delay_fall are
    the settled delays, medians over a PRBS7 burst after its eighth bit. The rx_rise and rx_fall
    tables give the delay of an edge by its bit position from the first bit of its burst (the edge
    that begins bit k sits at position k), read linearly between their points and equal to the
    settled delay beyond the last one. deskew_delay holds 64 delays and is used relative to its own
    mid-code entry. Strobe delays run from the DQS pad crossing (strobe_to_line to the line input,
    strobe_arrival to the gate's DQS_c sense). strobe_to_line also holds what the line takes in
    place beyond its table delay. aperture_centre is counted from the slicer clock's mid-rail
    crossing, and duty_error is positive when clk_o is late. These give the settled strobe, and
    strobe_edge_error[k] moves strobe edge k of a burst (clk_e for even k, clk_o for odd) from its
    settled instant; edges past the table are settled.

    line_current must rise, and line_delay is read from it in log-log. dac_base and dac_lsb hold
    either [offset, slope a code] or one current for each of the 256 trim codes, so that the line
    runs on dac_base[trim_base] + (63 - code) dac_lsb[trim_fs]. Larger trim codes must give more
    current, so a late line wants a larger trim. path_offset and cmp_offset add to the line's own
    delay as the phase comparator sees it at the rising anchor (code 63), path_offset_fall and
    cmp_offset_fall at the falling anchor (code 0 with sel_fall), so a positive figure makes the
    trim settle on a shorter line. gate_latency is the gate's opening after the read command plus gate_code half cycles.
    """

    ui: float                   # s, unit interval
    vdd: float                  # V
    temp: float                 # degC

    # channel
    pulse_dt: float             # s, pulse sample step
    pulse_victim: np.ndarray    # V, pad response to a one-UI pulse of the victim, above pad_low
    pulse_aggressor: np.ndarray  # V, victim pad response to a one-UI pulse of one neighbour
    pad_low: float              # V, pad level while the driver is low
    pad_high: float             # V, pad level after a long run of ones

    vref_levels: np.ndarray     # V, 64 VREF DAC levels

    # receiver path
    rx_delay_rise: float        # s, pad rising through the threshold to slicer input, deskew mid-code
    rx_delay_fall: float        # s, the same for a falling pad
    rx_rise_positions: np.ndarray  # bit positions from the burst's first bit, rising
    rx_rise_delays: np.ndarray  # s, rising edge delay at those positions
    rx_fall_positions: np.ndarray  # the same for falling edges
    rx_fall_delays: np.ndarray  # s
    deskew_delay: np.ndarray    # s, 64 deskew delays
    rx_trim_step: float         # V, input-referred offset a receiver trim code
    rx_offset_sigma: float      # V, per-bit receiver offset spread

    # strobe
    strobe_to_line: float       # s, DQS pad edge to line input (rx_dqs, gate)
    c2c_delay: float            # s, line output to clk_e
    duty_error: float           # s, clk_o - clk_e - UI at the code in use
    strobe_edge_error: np.ndarray  # s, strobe edge k of a burst against its settled instant
    line_current: np.ndarray    # A, line bias current table
    line_delay: np.ndarray      # s, line delay at line_current
    dac_base: np.ndarray        # A, I_base against trim_base
    dac_lsb: np.ndarray         # A, I_lsb against trim_fs
    path_offset: float          # s, anchor error outside the line, rising anchor
    cmp_offset: float           # s, phase comparator offset, rising anchor
    path_offset_fall: float     # s, the same at the falling anchor
    cmp_offset_fall: float      # s
    cmp_sigma: float            # s, phase comparator noise, rms
    gate_latency: float         # s, gate opening beyond gate_code half cycles of ck800
    strobe_arrival: float       # s, DQS pad to the gate's DQS_c sense

    # slicers
    aperture_centre: float      # s, clock crossing to aperture centre
    aperture_width: float       # s
    slicer_offset: float        # V, referred to the pad, common to every bit

    # stated random terms
    jitter_rms: float           # s, strobe edge jitter, one draw an edge for the byte
    noise_rms: float            # V

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ARRAY_FIELDS:
                setattr(self, field.name, _array(field.name, value))
            elif field.name in MEASURED_AT_TRIMS and isinstance(value, float) and math.isnan(value):
                setattr(self, field.name, value)
            else:
                setattr(self, field.name, _scalar(field.name, value))
        self.check()

    # CHECKS
    def check(self):
        for name, length in FIXED_LENGTHS.items():
            if getattr(self, name).size != length:
                raise ValueError(f"{name} must hold {length} values, got {getattr(self, name).size}")
        for name in ("ui", "pulse_dt", "aperture_width"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in ("rx_offset_sigma", "cmp_sigma", "jitter_rms", "noise_rms", "rx_trim_step"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if self.pulse_victim.size < 2 or self.pulse_victim.size != self.pulse_aggressor.size:
            raise ValueError("pulse_victim and pulse_aggressor must be equally long, at least two samples")
        if self.pad_high <= self.pad_low:
            raise ValueError("pad_high must lie above pad_low")
        if self.line_current.size < 2 or self.line_current.size != self.line_delay.size:
            raise ValueError("line_current and line_delay must be equally long, at least two points")
        if np.any(self.line_current <= 0) or np.any(np.diff(self.line_current) <= 0):
            raise ValueError("line_current must be positive and rising")
        if np.any(self.line_delay <= 0):
            raise ValueError("line_delay must be positive")
        for name in ("dac_base", "dac_lsb"):
            if getattr(self, name).size not in (2, RANGE_TRIM_CODES):
                raise ValueError(f"{name} must hold [offset, slope] or {RANGE_TRIM_CODES} currents")
        for sense in ("rise", "fall"):
            positions = getattr(self, f"rx_{sense}_positions")
            delays = getattr(self, f"rx_{sense}_delays")
            if positions.size != delays.size:
                raise ValueError(f"rx_{sense}_positions and rx_{sense}_delays must be equally long")
            if np.any(positions < 0) or np.any(np.diff(positions) <= 0):
                raise ValueError(f"rx_{sense}_positions must rise from 0 or later")
            if np.any(delays <= 0):
                raise ValueError(f"rx_{sense}_delays must be positive")
        if np.any(np.abs(self.strobe_edge_error) >= self.ui / 2):
            raise ValueError("strobe_edge_error must stay within half a UI, or the edge is paired with the wrong bit")

    # FILES
    def to_json(self, path):
        lines = []
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            value = value.tolist() if isinstance(value, np.ndarray) else value
            lines.append(f" {json.dumps(field.name)}: {json.dumps(value)}")
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    @classmethod
    def from_json(cls, path):
        text = Path(path).read_text()
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from error
        if not isinstance(data, dict):
            raise ValueError(f"{path}: expected an object of parameters")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - data.keys())
        unknown = sorted(data.keys() - names)
        if missing or unknown:
            raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**data)

    # DERIVED
    def copy(self, **changes):
        return dataclasses.replace(self, **changes)

    def short_line(self):
        """This corner with a line that cannot span a bit time.

        The full-scale DAC current is cut until 63 LSBs at trim_fs 255 add only 40 % of the smallest
        base current, so code 0 stays well above half a ck800 period and the trim_fs search ends at
        a trim end without a flip.
        """
        full_scale = 63 * dac_table(self.dac_lsb)[-1]
        scale = min(1.0, 0.4 * dac_table(self.dac_base)[0] / full_scale)
        return self.copy(dac_lsb=self.dac_lsb * scale)

    @classmethod
    def nominal(cls, corner):
        return nominal(corner)


ARRAY_FIELDS = {"pulse_victim", "pulse_aggressor", "vref_levels", "deskew_delay", "line_current",
                "line_delay", "dac_base", "dac_lsb", "rx_rise_positions", "rx_rise_delays",
                "rx_fall_positions", "rx_fall_delays", "strobe_edge_error"}
FIXED_LENGTHS = {"vref_levels": CODES, "deskew_delay": CODES}
# the data path's delays follow the range trim, so a set may hold nan for them until they are
# measured at the logic's trims; only the range trim and offset calibration run on such a set
MEASURED_AT_TRIMS = {"rx_delay_rise", "rx_delay_fall"}


def _scalar(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _array(name, value):
    if isinstance(value, (str, bytes, dict)) or np.isscalar(value):
        raise ValueError(f"{name} must be a list of numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a list of numbers") from error
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a flat list of finite numbers")
    return array


def interpolate(a, b, fraction):
    """Parameters a fraction of the way from a to b, field by field.

    Tables of unequal length are first resampled: pulses on a's time step over the longer record,
    the line delay on a's currents in log-log.
    """
    fraction = _scalar("fraction", fraction)
    other = {field.name: getattr(b, field.name) for field in dataclasses.fields(Parameters)}
    if b.pulse_victim.size != a.pulse_victim.size or b.pulse_dt != a.pulse_dt:
        span = max(a.pulse_victim.size * a.pulse_dt, b.pulse_victim.size * b.pulse_dt)
        time = np.arange(0.0, span, a.pulse_dt)
        pulses = {}
        for source, key in ((a, "a"), (b, "b")):
            grid = np.arange(source.pulse_victim.size) * source.pulse_dt
            pulses[key] = [np.interp(time, grid, table, right=0.0)
                           for table in (source.pulse_victim, source.pulse_aggressor)]
        a = a.copy(pulse_victim=pulses["a"][0], pulse_aggressor=pulses["a"][1])
        other.update(pulse_victim=pulses["b"][0], pulse_aggressor=pulses["b"][1], pulse_dt=a.pulse_dt)
    if other["line_current"].size != a.line_current.size or np.any(other["line_current"] != a.line_current):
        other["line_delay"] = loglog(a.line_current, b.line_current, b.line_delay)
        other["line_current"] = a.line_current
    for name in ("dac_base", "dac_lsb"):
        if other[name].size != getattr(a, name).size:
            other[name] = dac_table(other[name])
            a = a.copy(**{name: dac_table(getattr(a, name))})
    for sense in ("rise", "fall"):
        key = f"rx_{sense}_positions"
        if other[key].size != getattr(a, key).size or np.any(other[key] != getattr(a, key)):
            positions = np.union1d(getattr(a, key), other[key])
            other[key] = positions
            other[f"rx_{sense}_delays"] = receiver_delay(b, sense, positions)
            a = a.copy(**{key: positions, f"rx_{sense}_delays": receiver_delay(a, sense, positions)})
    length = max(a.strobe_edge_error.size, other["strobe_edge_error"].size)
    other["strobe_edge_error"] = _padded(other["strobe_edge_error"], length)
    a = a.copy(strobe_edge_error=_padded(a.strobe_edge_error, length))

    values = {}
    for field in dataclasses.fields(Parameters):
        start = getattr(a, field.name)
        values[field.name] = start + fraction * (other[field.name] - start)
    return Parameters(**values)


def receiver_delay(params, sense, positions):
    """Receiver delay of edges at the given bit positions from their burst's first bit, sense "rise"
    or "fall". A negative position (no burst yet) and one past the table take the settled delay."""
    table = getattr(params, f"rx_{sense}_positions")
    delays = getattr(params, f"rx_{sense}_delays")
    positions = np.asarray(positions, dtype=float)
    result = np.full(positions.shape, getattr(params, f"rx_delay_{sense}"))
    if table.size:
        inside = (positions >= 0) & (positions <= table[-1])
        result[inside] = np.interp(positions[inside], table, delays)
    return result


def _padded(values, length):
    return np.concatenate([values, np.zeros(length - values.size)])


def loglog(x, table_x, table_y):
    """Table read in log-log, extended along its end slopes."""
    log_x = np.log(np.asarray(x, dtype=float))
    log_table = np.log(table_x)
    log_y = np.log(table_y)
    inside = np.interp(log_x, log_table, log_y)
    low_slope = (log_y[1] - log_y[0]) / (log_table[1] - log_table[0])
    high_slope = (log_y[-1] - log_y[-2]) / (log_table[-1] - log_table[-2])
    below = log_y[0] + low_slope * (log_x - log_table[0])
    above = log_y[-1] + high_slope * (log_x - log_table[-1])
    return np.exp(np.where(log_x < log_table[0], below, np.where(log_x > log_table[-1], above, inside)))


def dac_table(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.size == RANGE_TRIM_CODES:
        return coefficients
    return coefficients[0] + coefficients[1] * np.arange(RANGE_TRIM_CODES)


# NOMINAL CORNERS
# Figures from the schematic lane runs of CI commit c019d0b in the README's Results table (t0, t63,
# trims, path offset, deskew range and largest step, d) and from the design failure notes (gate
# latency, dq_match rise against fall, slicer aperture at ss). pad_high follows the driver's 5 % at
# ss and ff. The split of d between the blocks, the duty error, the gate latency at tt and the
# figures that the notes give only for ss are assumed, and they only keep the sums right. The pulse
# is a single pole whose time constant (tau) was sized on this model to give the lane's eye at the
# slicer input (0.813, 0.700 and 0.815 UI at VREF code 30). It is not the channel's own response.
NOMINAL = {
    "tt": dict(vdd=1.80, temp=25.0, t0=607e-12, t63=1228e-12, trim_base=108, trim_fs=143,
               path_offset=20e-12, deskew_range=418e-12, deskew_step=6.9e-12, d=-0.04, pad_high=0.400,
               rise_minus_fall=49e-12, strobe_to_line=300e-12, c2c_delay=60e-12,
               aperture_centre=10e-12, aperture_width=30e-12, duty_error=12e-12, gate_latency=650e-12,
               strobe_arrival=200e-12, tau=310e-12),
    "ss": dict(vdd=1.71, temp=105.0, t0=687e-12, t63=1336e-12, trim_base=65, trim_fs=136,
               path_offset=-85e-12, deskew_range=703e-12, deskew_step=11.7e-12, d=-0.40, pad_high=0.380,
               rise_minus_fall=106e-12, strobe_to_line=420e-12, c2c_delay=100e-12,
               aperture_centre=15e-12, aperture_width=38e-12, duty_error=30e-12, gate_latency=939e-12,
               strobe_arrival=280e-12, tau=277e-12),
    "ff": dict(vdd=1.89, temp=-20.0, t0=587e-12, t63=1208e-12, trim_base=81, trim_fs=115,
               path_offset=37e-12, deskew_range=246e-12, deskew_step=4.0e-12, d=0.18, pad_high=0.420,
               rise_minus_fall=40e-12, strobe_to_line=250e-12, c2c_delay=50e-12,
               aperture_centre=8e-12, aperture_width=25e-12, duty_error=10e-12, gate_latency=474e-12,
               strobe_arrival=160e-12, tau=385e-12),
}
UI_NOMINAL = 625e-12
DAC_FLOOR = 32e-6               # A, the DAC's floor below trim_base
DAC_BASE_STEP = 0.15e-6         # A a trim_base code, assumed
DAC_LSB_SLOPE = 4e-9            # A a trim_fs code, assumed
FLIGHT = 250e-12                # channel's lossless delay
EDGE = 50e-12                   # DRAM driver edges


def nominal_pulses(ui, swing, tau, dt=5e-12):
    """Single-pole pulse of the victim, and a derivative-shaped crosstalk pulse of about 2 % of the
    swing at its peak (assumed)."""
    fine = 1e-12
    length = FLIGHT + ui + 12 * tau
    time = np.arange(0.0, length, fine)
    drive = np.clip((time - FLIGHT) / EDGE, 0.0, 1.0) - np.clip((time - FLIGHT - ui) / EDGE, 0.0, 1.0)
    decay = math.exp(-fine / tau)
    response = np.empty_like(drive)
    level = 0.0
    for index, value in enumerate(drive):
        level = value + (level - value) * decay
        response[index] = level
    victim = swing * response[::round(dt / fine)]
    slope = np.gradient(victim, dt)
    aggressor = 0.02 * tau * slope
    return victim, aggressor


def nominal(corner):
    if corner not in NOMINAL:
        raise ValueError(f"corner must be one of {sorted(NOMINAL)}, got {corner!r}")
    figures = NOMINAL[corner]
    ui = UI_NOMINAL
    victim, aggressor = nominal_pulses(ui, figures["pad_high"], figures["tau"])

    # line 1/I, DAC offsets placed so the README's trims give its t0 and t63
    base = DAC_FLOOR + DAC_BASE_STEP * figures["trim_base"]
    constant = figures["t63"] * base
    lsb = (constant / figures["t0"] - base) / 63
    line_current = np.geomspace(10e-6, 400e-6, 41)

    # deskew even apart from its largest step at the mid-code carry
    steps = np.full(CODES - 1, (figures["deskew_range"] - figures["deskew_step"]) / (CODES - 2))
    steps[MID_CODE - 1] = figures["deskew_step"]
    deskew = np.concatenate([[0.0], np.cumsum(steps)])

    # d is the clk_e crossing at code 0 less the slicer input crossing at deskew mid-code
    rx_delay = figures["strobe_to_line"] + figures["t0"] + figures["c2c_delay"] - figures["d"] * ui
    half = figures["rise_minus_fall"] / 2

    # The nominal sets carry no start-up tables, so their first edges and strobe periods are the
    # settled ones; the measured sets hold both.
    empty = np.zeros(0)
    return Parameters(
        ui=ui, vdd=figures["vdd"], temp=figures["temp"],
        pulse_dt=5e-12, pulse_victim=victim, pulse_aggressor=aggressor,
        pad_low=0.0, pad_high=figures["pad_high"],
        vref_levels=0.08 + 0.004 * np.arange(CODES),
        rx_delay_rise=rx_delay + half, rx_delay_fall=rx_delay - half,
        rx_rise_positions=empty, rx_rise_delays=empty, rx_fall_positions=empty, rx_fall_delays=empty,
        deskew_delay=deskew - deskew[MID_CODE],
        rx_trim_step=3.9e-3, rx_offset_sigma=10e-3,
        strobe_to_line=figures["strobe_to_line"], c2c_delay=figures["c2c_delay"],
        duty_error=figures["duty_error"], strobe_edge_error=empty,
        line_current=line_current, line_delay=constant / line_current,
        dac_base=np.array([DAC_FLOOR, DAC_BASE_STEP]),
        dac_lsb=np.array([lsb - DAC_LSB_SLOPE * figures["trim_fs"], DAC_LSB_SLOPE]),
        path_offset=figures["path_offset"], cmp_offset=3e-12, cmp_sigma=2e-12,
        path_offset_fall=figures["path_offset"], cmp_offset_fall=3e-12,
        gate_latency=figures["gate_latency"], strobe_arrival=figures["strobe_arrival"],
        aperture_centre=figures["aperture_centre"], aperture_width=figures["aperture_width"],
        slicer_offset=0.0, jitter_rms=3e-12, noise_rms=2e-3,
    )


# BYTE
class ByteModel:
    """The byte's analog side as the logic sees it: codes in, decisions out.

    Times are counted from the instant bit 0 of a burst leaves the DRAM pins, and those of gate and
    preamble from the read command. DQS is edge-aligned with data at the DRAM and runs through a
    channel equal to the DQ channel, so the strobe edge of bit k reaches the pad at k UI plus the
    channel's edge delay (the mid-swing crossing of the step built from pulse_victim).

    The random terms are assumptions, because ngspice's devices are silent in transient, so every
    error count from the model is an estimate. Their values in Parameters.nominal are:

    - jitter_rms = 3 ps rms on every strobe edge, drawn once an edge, so every bit that decides on
      that edge sees the same draw (taken to first order through each bit's pad slope); the data
      paths carry no random jitter of their own;
    - noise_rms = 2 mV rms on the threshold of every decision, referred to the pad;
    - cmp_sigma = 2 ps rms on every phase comparator decision;
    - rx_offset_sigma = 10 mV, the spread of the per-bit receiver offsets drawn at construction.

    All draws come from one generator seeded at construction, so a sequence of calls repeats exactly.
    """

    CODE_RANGES = {"vcdl_code": CODES, "trim_base": RANGE_TRIM_CODES, "trim_fs": RANGE_TRIM_CODES,
                   "sel_fall": 2, "cal_en": 2, "gate_code": GATE_CODES, "vref_code": CODES,
                   "skew_code": CODES, "rx_trim": TRIM_CODES, "rx_cal": 2}
    PER_BIT = ("skew_code", "rx_trim", "rx_cal")

    def __init__(self, params, seed, bits=8, skew=None, offsets=None):
        self.bits = int(bits)
        if self.bits < 1:
            raise ValueError("a byte needs at least one bit")
        self.rng = np.random.default_rng(seed)
        self.skew = np.zeros(self.bits) if skew is None else _array("skew", skew)
        if self.skew.size != self.bits:
            raise ValueError(f"skew must hold {self.bits} values")
        self.params = params
        if offsets is None:
            offsets = self.rng.normal(0.0, params.rx_offset_sigma, self.bits)
        self.set_offsets(offsets)
        self.codes = {"vcdl_code": 32, "trim_base": 128, "trim_fs": 128, "sel_fall": 0, "cal_en": 0,
                      "gate_code": 0, "vref_code": 30, "skew_code": np.full(self.bits, MID_CODE),
                      "rx_trim": np.full(self.bits, TRIM_MID), "rx_cal": np.zeros(self.bits, dtype=int)}
        self.static_preamble = True     # False: the DRAM drives strobe and data but no preamble
        self.clk_o_current = None       # A, lowest line current at which clk_o toggles; None: every current

    @property
    def params(self):
        return self._params

    @params.setter
    def params(self, params):
        if not isinstance(params, Parameters):
            raise TypeError("params must be a Parameters")
        self._params = params
        self._edge_delay = edge_delay(params)
        self._grid = np.arange(params.pulse_victim.size) * params.pulse_dt
        self._victim_slope = np.gradient(params.pulse_victim, params.pulse_dt)
        self._aggressor_slope = np.gradient(params.pulse_aggressor, params.pulse_dt)
        self._dac_base = dac_table(params.dac_base)
        self._dac_lsb = dac_table(params.dac_lsb)

    @property
    def edge_delay(self):
        """DQS and DQ edges at the pad, after their launch at the DRAM."""
        return self._edge_delay

    def set_offsets(self, offsets):
        offsets = _array("offsets", offsets)
        if offsets.size != self.bits:
            raise ValueError(f"offsets must hold {self.bits} values")
        self.offsets = offsets

    def set_codes(self, **codes):
        for name, value in codes.items():
            if name not in self.CODE_RANGES:
                raise ValueError(f"unknown code {name!r}")
            limit = self.CODE_RANGES[name]
            if isinstance(value, bool) or np.asarray(value).dtype == bool:
                value = np.asarray(value, dtype=int)
            array = np.asarray(value)
            if not np.issubdtype(array.dtype, np.integer):
                raise ValueError(f"{name} must be whole numbers, got {value!r}")
            if name in self.PER_BIT:
                if array.ndim > 1 or (array.ndim == 1 and array.size != self.bits):
                    raise ValueError(f"{name} must be one code or {self.bits}")
                array = np.broadcast_to(array, (self.bits,)).copy()
            elif array.ndim:
                raise ValueError(f"{name} is one code for the byte")
            if np.any(array < 0) or np.any(array >= limit):
                raise ValueError(f"{name} must lie in 0..{limit - 1}, got {value!r}")
            self.codes[name] = array if name in self.PER_BIT else int(array)

    # STROBE
    def line_current(self, code=None, trim_base=None, trim_fs=None):
        code = self.codes["vcdl_code"] if code is None else code
        trim_base = self.codes["trim_base"] if trim_base is None else trim_base
        trim_fs = self.codes["trim_fs"] if trim_fs is None else trim_fs
        base = self._dac_base[trim_base]
        lsb = self._dac_lsb[trim_fs]
        return base + (63 - np.asarray(code)) * lsb

    def line_delay(self, code=None, trim_base=None, trim_fs=None):
        current = self.line_current(code, trim_base, trim_fs)
        if np.any(current <= 0):
            raise ValueError("the DAC gives no current to the line at these codes")
        return loglog(current, self.params.line_current, self.params.line_delay)

    def clk_o_toggles(self):
        """Whether the line still carries a clock to clk_o at the present codes."""
        return self.clk_o_current is None or float(self.line_current()) >= self.clk_o_current

    def late(self):
        """Phase comparator in range trim: 1 when the line is late on its anchor.

        The comparator is periodic in T, so an error beyond T/2 reads as the neighbouring edge.
        Without cal_en the line carries no clock, and the decision is a coin toss.
        """
        p = self.params
        if not self.codes["cal_en"]:
            return int(self.rng.integers(2))
        period = 2 * p.ui
        anchor = period / 2 if self.codes["sel_fall"] else period
        offset = p.path_offset_fall + p.cmp_offset_fall if self.codes["sel_fall"] else p.path_offset + p.cmp_offset
        error = (float(self.line_delay()) + offset
                 + self.rng.normal(0.0, p.cmp_sigma) - anchor)
        return int(_wrap(error, period) > 0)

    def gate_open(self):
        """Gate opening after the read command."""
        return self.codes["gate_code"] * self.params.ui + self.params.gate_latency

    def preamble_start(self, tdqsck):
        """Start of the static preamble at the gate input, after the read command."""
        return tdqsck + self._edge_delay + self.params.strobe_arrival

    def gate_in_preamble(self, tdqsck):
        """Gate code that opens the gate one tCK into the preamble, the middle of its window."""
        target = self.preamble_start(tdqsck) + 2 * self.params.ui - self.params.gate_latency
        return int(np.clip(round(target / self.params.ui), 0, GATE_CODES - 1))

    def preamble(self, tdqsck, burst_bits=16):
        """`pre`: DQS_c at the gate input when the gate opens.

        DQS_c is high through the 2 tCK preamble and toggles with the data and the postamble (high
        in odd bits). ODT holds it low outside a burst, and through the preamble's 2 tCK when the
        DRAM leaves the preamble out. tdqsck None means no burst at all.
        """
        if tdqsck is None:
            return 0
        period = 2 * self.params.ui
        since = self.gate_open() - self.preamble_start(tdqsck)
        if since < 0:
            return 0
        if since < PREAMBLE_TCK * period:
            return int(self.static_preamble)
        bit = math.floor((since - PREAMBLE_TCK * period) / self.params.ui)
        if bit < burst_bits + 2 * POSTAMBLE_TCK:
            return bit % 2
        return 0

    # RECEIVERS
    def threshold(self, bit=None):
        """Pad level at which each receiver switches: VREF plus its offset left after trim."""
        p = self.params
        trim = TRIM_POLARITY * (self.codes["rx_trim"] - TRIM_MID) * p.rx_trim_step
        residual = self.offsets + p.slicer_offset - trim
        level = p.vref_levels[self.codes["vref_code"]] + residual
        return level if bit is None else float(level[bit])

    def offset_decision(self, bit):
        """Receiver in calibration mode, input tied to VREF: 1 when it reads high."""
        p = self.params
        noise = self.rng.normal(0.0, p.noise_rms)
        vref = p.vref_levels[self.codes["vref_code"]]
        level = vref if self.codes["rx_cal"][bit] else p.pad_low
        return int(level + noise > self.threshold(bit))

    # SAMPLING
    def path_shift(self):
        """Per-bit delay added to the receiver path: deskew from mid-code and the bit's own skew."""
        table = self.params.deskew_delay
        return table[self.codes["skew_code"]] - table[MID_CODE] + self.skew

    def sample_times(self, count, shift=0.0, starts=(0,)):
        """Sampling instant of every bit slot below count, jitter left out, as [bits, count].

        Slot n is sampled by the strobe edge at its position k from the last burst start at or before
        it (starts, in slots), clk_e's for even k and clk_o's for odd, moved by strobe_edge_error[k].
        """
        p = self.params
        index = np.arange(count)
        position = self._positions_from(np.asarray(sorted(starts)), index)
        error = np.zeros(count)
        inside = (position >= 0) & (position < p.strobe_edge_error.size)
        error[inside] = p.strobe_edge_error[position[inside]]
        base = (index * p.ui + self._edge_delay + p.strobe_to_line + float(self.line_delay())
                + p.c2c_delay + p.aperture_centre + shift)
        base = base + (position % 2) * p.duty_error + error
        return np.broadcast_to(base, (self.bits, count)).copy()

    @staticmethod
    def _positions_from(starts, index):
        """Slots counted from the last start at or before each, -1 before the first."""
        last = np.searchsorted(starts, index, side="right") - 1
        return np.where(last >= 0, index - starts[np.maximum(last, 0)], -1)

    # BURSTS
    def idle_bits(self):
        """Low bits after which the bus counts as idle: the length of the channel's pulse response."""
        p = self.params
        return math.ceil(p.pulse_victim.size * p.pulse_dt / p.ui)

    def lane_starts(self, patterns):
        """[bits, n], True where a lane's burst starts: a 1 after at least idle_bits low bits, the
        bits before the pattern counting as low."""
        ones = np.asarray(patterns) != 0
        count = ones.shape[1]
        index = np.arange(count)
        last_one = np.maximum.accumulate(np.where(ones, index, -count - self.idle_bits()), axis=1)
        before = np.concatenate([np.full((ones.shape[0], 1), -count - self.idle_bits()), last_one[:, :-1]], axis=1)
        return ones & (index - before - 1 >= self.idle_bits())

    def lane_positions(self, patterns):
        """[bits, n], each slot's bit position from its own lane's burst start, -1 before it."""
        starts = self.lane_starts(patterns)
        index = np.arange(starts.shape[1])
        last = np.maximum.accumulate(np.where(starts, index, -1), axis=1)
        return np.where(last >= 0, index - last, -1)

    def bursts(self, patterns):
        """Read bursts of the byte in patterns [bits, n], as (first, end) slots.

        A read starts at slot 0 and again at a 1 that follows an idle bus on every lane after
        earlier data, which is where the strobe restarts. Each burst ends after its last 1, or at
        the pattern's end when fewer than idle_bits low bits follow that.
        """
        patterns = np.asarray(patterns)
        count = patterns.shape[1]
        any_lane = patterns.any(axis=0)[None, :]
        ones = np.flatnonzero(any_lane[0])
        firsts = [0] + [int(n) for n in np.flatnonzero(self.lane_starts(any_lane)[0]) if ones.size and n > ones[0]]
        result = []
        for number, first in enumerate(firsts):
            end = firsts[number + 1] if number + 1 < len(firsts) else count
            ones = np.flatnonzero(any_lane[0, first:end])
            if not ones.size:
                continue
            last = first + int(ones[-1]) + 1
            if end - last >= self.idle_bits() or number + 1 < len(firsts):
                end = last
            result.append((first, end))
        return result

    def strobe_jitter(self, count):
        """Random time error of strobe edges 0 to count - 1, one draw an edge for the whole byte."""
        return self.rng.normal(0.0, self.params.jitter_rms, count)

    def pad_levels(self, patterns, phases):
        """Pad voltage and its slope for every bit, at bit n's start plus phases[e, bit, n % P].

        patterns are [bits, n] and phases [E, bits, P], so the result is [E, bits, n] twice. Every bit
        adds its own pulse, and each neighbour its crosstalk pulse, at the victim's own instants.
        Bits outside the burst are low.
        """
        p = self.params
        patterns = np.asarray(patterns, dtype=float)
        phases = np.asarray(phases, dtype=float)
        bits, count = patterns.shape
        kinds, _, period = phases.shape
        slots = -(-count // period) * period
        own = np.zeros((bits, slots))
        own[:, :count] = patterns
        neighbours = np.zeros_like(own)
        neighbours[1:] += own[:-1]
        neighbours[:-1] += own[1:]

        span = p.pulse_victim.size * p.pulse_dt
        low = max(math.floor(-np.max(phases) / p.ui) - 1, -slots)
        high = min(math.ceil((span - np.min(phases)) / p.ui) + 1, slots)
        lags = np.arange(low, high + 1)

        # bit n - lag is lag UI into its own pulse
        where = phases[:, :, :, None] + lags * p.ui
        taps = np.concatenate([
            np.concatenate([np.interp(where, self._grid, table, left=0.0, right=0.0)
                            for table in (p.pulse_victim, p.pulse_aggressor)], axis=3),
            np.concatenate([np.interp(where, self._grid, table, left=0.0, right=0.0)
                            for table in (self._victim_slope, self._aggressor_slope)], axis=3),
        ])
        taps = np.ascontiguousarray(taps.transpose(1, 2, 0, 3))

        # in blocks, so the shifted copies of the pattern stay small
        left, right = max(high, 0), max(-low, 0)
        sources = np.pad(np.stack([own, neighbours]), ((0, 0), (0, 0), (left, right)))
        levels = np.empty((2 * kinds, bits, slots))
        for first in range(0, slots, BLOCK):
            width = min(BLOCK, slots - first)
            windows = np.lib.stride_tricks.sliding_window_view(sources, width, axis=2)
            history = windows[:, :, first + left - lags, :].transpose(1, 0, 2, 3)
            history = history.reshape(bits, 2 * lags.size, width // period, period).transpose(0, 3, 1, 2)
            block = np.matmul(taps, np.ascontiguousarray(history))
            levels[:, :, first:first + width] = block.transpose(2, 0, 3, 1).reshape(2 * kinds, bits, width)
        levels = levels[:, :, :count]
        return levels[:kinds] + p.pad_low, levels[kinds:]

    def pad_levels_at(self, patterns, slots, phases):
        """Pad voltage and its slope for every bit at slot slots[j]'s start plus phases[e, bit, j],
        as [E, bits, J] twice.

        The pad is summed on a grid of GRID_STEPS phases a UI by pad_levels and read between its
        points by cubic Hermite interpolation on value and slope. On the ss set of the CI run of
        b7a93b0 that stays within 0.7 mV of the sum at each instant, at a quarter of its cost.
        """
        p = self.params
        patterns = np.asarray(patterns)
        slots = np.asarray(slots, dtype=int)
        phases = np.asarray(phases, dtype=float)
        step = p.ui / GRID_STEPS
        times = slots * p.ui + phases
        if not times.size:
            return np.full(times.shape, p.pad_low), np.zeros(times.shape)

        # every grid point from the earliest to one past the latest, taken slot by slot
        first = math.floor(np.min(times) / step)
        last = math.floor(np.max(times) / step) + 1
        first_slot, end_slot = math.floor(first / GRID_STEPS), math.floor(last / GRID_STEPS) + 1
        window = np.zeros((self.bits, end_slot - min(first_slot, 0)), dtype=patterns.dtype)
        lead = -min(first_slot, 0)
        kept = patterns[:, :end_slot]
        window[:, lead:lead + kept.shape[1]] = kept
        grid = np.broadcast_to((np.arange(GRID_STEPS) * step)[:, None, None], (GRID_STEPS, self.bits, 1))
        voltage, slope = self.pad_levels(window, grid)
        voltage = voltage.transpose(1, 2, 0).reshape(self.bits, -1)
        slope = slope.transpose(1, 2, 0).reshape(self.bits, -1)

        index = np.floor(times / step).astype(int)
        fraction = times / step - index
        index = index + lead * GRID_STEPS
        lane = np.arange(self.bits)[None, :, None]
        v0, v1 = voltage[lane, index], voltage[lane, index + 1]
        m0, m1 = slope[lane, index] * step, slope[lane, index + 1] * step
        square, cube = fraction ** 2, fraction ** 3
        level = ((2 * cube - 3 * square + 1) * v0 + (cube - 2 * square + fraction) * m0
                 + (3 * square - 2 * cube) * v1 + (cube - square) * m1)
        rate = ((6 * square - 6 * fraction) * (v0 - v1) + (3 * square - 4 * fraction + 1) * m0
                + (3 * square - 2 * fraction) * m1) / step
        return level, rate

    def read_burst(self, patterns, tdqsck, shift=0.0):
        """Bits the deserialisers deliver for one burst, patterns [bits, n] of 0 and 1.

        Decision k is taken on strobe edge k, whatever bit the sampling instant falls into, so a
        wrong centring shows as a slipped stream. The bus is idle before the pattern, so its first
        edges and strobe periods take the start-up tables, and so does a burst after an idle gap
        inside it (see bursts and lane_starts). A gate that opens after the first data edge loses
        the edges before it, and one that opens before the preamble lets the idle strobe chatter,
        which is taken as one spurious edge in front. Without the static preamble the strobe idles
        until the first data edge, so a gate open before that edge chatters too. The gate's close is
        not modelled. With tdqsck None no strobe arrives, and with cal_en set the line carries ck800,
        so both give noise.
        """
        p = self.params
        patterns = np.asarray(patterns)
        if patterns.ndim != 2 or patterns.shape[0] != self.bits:
            raise ValueError(f"patterns must be [{self.bits}, n]")
        if patterns.size and not np.all((patterns == 0) | (patterns == 1)):
            raise ValueError("patterns hold a value other than 0 or 1")
        count = patterns.shape[1]
        if self.codes["cal_en"]:
            return self.rng.integers(0, 2, patterns.shape).astype(np.int8)

        # slicer input before, at and after the instant, through the rise and the fall delay
        half = p.aperture_width / 2
        points = np.array([-half, 0.0, half])
        cal = self.codes["rx_cal"].astype(bool)
        settled = np.array([p.rx_delay_rise, p.rx_delay_fall])
        if np.all(np.isfinite(settled)):
            starts = [first for first, _ in self.bursts(patterns)] or [0]
            times = self.sample_times(count, shift, starts)
            rise, fall = self.decision_delays(patterns)
            periodic = self.sample_times(2, shift)[:, :2]
            phases = (periodic[None, None, :, :] - self.path_shift()[None, None, :, None]
                      - settled[:, None, None, None] + points[None, :, None, None])
            phases = phases - np.arange(2) * p.ui
            voltage, slope = self.pad_levels(patterns, phases.reshape(6, self.bits, 2))

            # Slots whose instant or delays differ from the settled ones (the burst's first edges,
            # a burst that starts on an odd slot) are summed again one by one.
            index = np.arange(count)
            position = self._positions_from(np.asarray(starts), index)
            special = ((position < p.strobe_edge_error.size) | (position % 2 != index % 2)
                       | np.any((rise != settled[0]) | (fall != settled[1]), axis=0))
            slots = np.flatnonzero(special)
            if slots.size:
                delays = np.stack([rise[:, slots], fall[:, slots]])
                own = times[:, slots] - slots * p.ui - self.path_shift()[:, None]
                phases = own[None, None] - delays[:, None] + points[None, :, None, None]
                voltage[:, :, slots], slope[:, :, slots] = self.pad_levels_at(
                    patterns, slots, phases.reshape(6, self.bits, slots.size))
            both = rise >= fall
        elif np.all(cal):
            # the range trim and offset calibration run before the data path is measured, and
            # receivers in calibration mode read VREF below, so the pad is not needed
            voltage = slope = np.zeros((6, self.bits, count))
            both = np.ones((self.bits, count), dtype=bool)
        else:
            raise ValueError("the data path's delays are not measured yet, so only receivers in calibration mode can decide")

        # jitter to first order through the slope
        jitter = self.strobe_jitter(count)[None, :]
        noise = self.rng.normal(0.0, p.noise_rms, (self.bits, count))
        threshold = self.threshold()[:, None] + noise
        high = (voltage + slope * jitter > threshold).reshape(2, 3, self.bits, count)
        state = np.where(both, high[0] & high[1], high[0] | high[1])
        before, middle, after = state
        coin = self.rng.integers(0, 2, (self.bits, count)).astype(bool)
        decided = np.where(before == after, middle, coin)

        # receivers in calibration mode see VREF
        if np.any(cal):
            level = p.vref_levels[self.codes["vref_code"]] + noise
            decided[cal] = (level > self.threshold()[:, None])[cal]

        received = decided.astype(np.int8)
        return self._gate(received, tdqsck)

    def decision_delays(self, patterns):
        """Rise and fall delays through which each slot's decision reads the pad, [bits, n] each.

        A 1 reads its own rising edge and the falling edge that ends it, a 0 its own falling edge and
        the rising edge that ends it, each at its position in the lane's burst.
        """
        patterns = np.asarray(patterns)
        count = patterns.shape[1]
        extended = np.concatenate([patterns, np.zeros((self.bits, 1), dtype=patterns.dtype)], axis=1)
        positions = self.lane_positions(extended)
        own, ending = positions[:, :count], positions[:, 1:]
        ones = patterns == 1
        p = self.params
        rise = np.where(ones, receiver_delay(p, "rise", own), receiver_delay(p, "rise", ending))
        fall = np.where(ones, receiver_delay(p, "fall", ending), receiver_delay(p, "fall", own))
        return rise, fall

    def gate_shift(self, tdqsck):
        """Bits by which the gate moves the received stream: -1 for the spurious edge in front of a
        gate that opens on the idle strobe, n for the n data edges that a late gate loses."""
        opened = self.gate_open()
        start = self.preamble_start(tdqsck)
        first_edge = start + PREAMBLE_TCK * 2 * self.params.ui
        if opened < (start if self.static_preamble else first_edge):
            return -1
        if opened > first_edge:
            return math.ceil((opened - first_edge) / self.params.ui)
        return 0

    def _gate(self, received, tdqsck):
        if tdqsck is None:
            return self.rng.integers(0, 2, received.shape).astype(np.int8)
        shift = self.gate_shift(tdqsck)
        if shift < 0:
            front = self.rng.integers(0, 2, (self.bits, 1)).astype(np.int8)
            return np.concatenate([front, received[:, :-1]], axis=1)
        if shift > 0:
            lost = min(shift, received.shape[1])
            tail = np.zeros((self.bits, lost), dtype=np.int8)
            return np.concatenate([received[:, lost:], tail], axis=1)
        return received

    # EYE
    def crossings(self, bit, patterns):
        """Slicer-input crossings of one bit for patterns [bits, n], noise and jitter left out.

        Each pad crossing takes the receiver delay of its edge's position in the lane's burst. The
        edge that begins bit k crosses the pad near k UI plus the channel's edge delay, which names
        its position.
        """
        p = self.params
        if not np.all(np.isfinite([p.rx_delay_rise, p.rx_delay_fall])):
            raise ValueError("the data path's delays are not measured yet")
        patterns = np.asarray(patterns)
        steps = 64
        phase = (np.arange(steps) + 0.5) / steps * p.ui
        threshold = self.threshold()[:, None]
        extended = np.concatenate([patterns, np.zeros((self.bits, 8), dtype=patterns.dtype)], axis=1)
        phases = np.broadcast_to(phase[:, None, None], (steps, self.bits, 1))
        voltage = self.pad_levels(extended, phases)[0][:, bit, :].T.ravel() - threshold[bit]
        times = (np.arange(extended.shape[1])[:, None] * p.ui + phase[None, :]).ravel()

        # crossings of the fine grid, refined linearly
        above = voltage > 0
        index = np.flatnonzero(above[1:] != above[:-1])
        fraction = voltage[index] / (voltage[index] - voltage[index + 1])
        pad = times[index] + fraction * (times[index + 1] - times[index])
        rising = above[index + 1]

        edge = np.clip(np.round((pad - self._edge_delay) / p.ui).astype(int), 0, extended.shape[1] - 1)
        position = self.lane_positions(extended)[bit, edge]
        delay = np.where(rising, receiver_delay(p, "rise", position), receiver_delay(p, "fall", position))
        return np.sort(pad + delay) + self.path_shift()[bit]

    def sampling(self, bit, patterns=None):
        """Eye of one bit at the slicer input over every crossing, and where each slicer samples it.

        Returns width, and centre, left and right as phases (times folded at the UI, counted from
        bit 0's launch at the DRAM), and the slicer-input crossings as times. "even" and "odd" hold,
        over every strobe edge of that slicer in every burst of patterns: the distance of largest
        magnitude from the eye centre, sign kept ("error"), the mean, earliest and latest distance,
        the margin left by the largest distance (negative outside the eye), the sample phase of
        the last edge, the edge count, and the slip that most of its edges share (+1 when they take
        the next bit). Distances are counted against that slip, so an edge that samples another bit
        shows beyond half a UI. "margin" is the worse of the two slicers. PRBS7 on every bit by default.
        A VREF that some bits never cross gives a width of 0.
        """
        p = self.params
        if patterns is None:
            patterns = default_patterns(self.bits, 254)
        patterns = np.asarray(patterns)
        crossings = self.crossings(bit, patterns)
        width, centre = _eye(crossings, p.ui)

        # a bit whose pulse never reaches VREF leaves no crossing, so the eye is closed
        transitions = np.count_nonzero(np.diff(np.concatenate([[0], patterns[bit], [0]])))
        if crossings.size < transitions:
            width = 0.0

        # bit 0's eye lies half a UI after its own start at the slicer input
        start = self._edge_delay + 0.5 * (p.rx_delay_rise + p.rx_delay_fall) + self.path_shift()[bit]
        centre_zero = start + p.ui / 2 + _wrap(centre - (start + p.ui / 2), p.ui)
        bursts = self.bursts(patterns) or [(0, patterns.shape[1])]
        times = self.sample_times(patterns.shape[1], starts=[first for first, _ in bursts])[bit]
        offsets = {"even": [], "odd": []}
        for first, end in bursts:
            slots = np.arange(first, end)
            for name, parity in (("even", 0), ("odd", 1)):
                mine = slots[(slots - first) % 2 == parity]
                offsets[name].append(times[mine] - centre_zero - mine * p.ui)
        result = {"width": width, "centre": centre_zero % p.ui, "left": (centre_zero - width / 2) % p.ui,
                  "right": (centre_zero + width / 2) % p.ui, "crossings": crossings}
        for name in ("even", "odd"):
            offset = np.concatenate(offsets[name])
            if not offset.size:
                raise ValueError(f"no {name} strobe edge in the burst")
            slips, counts = np.unique(np.round(offset / p.ui).astype(int), return_counts=True)
            slip = int(slips[np.argmax(counts)])
            distance = offset - slip * p.ui
            worst = float(distance[np.argmax(np.abs(distance))])
            result[name] = {"sample": float(offset[-1] + centre_zero) % p.ui, "error": worst,
                            "mean": float(np.mean(distance)), "earliest": float(np.min(distance)),
                            "latest": float(np.max(distance)), "margin": width / 2 - abs(worst),
                            "slip": slip, "edges": int(offset.size)}
        result["margin"] = min(result["even"]["margin"], result["odd"]["margin"])
        return result

    def centre(self):
        """Codes that put each bit's mean sampling point on its eye centre, with no slip.

        The line takes the byte's mean and the deskew each bit's rest. This is the model's own
        reference centring for plots and tests; the trained codes come from the logic.
        """
        p = self.params
        start = {"vcdl_code": self.codes["vcdl_code"], "skew_code": self.codes["skew_code"].copy()}
        offsets = np.array([eye_offset(self.sampling(bit), p.ui) for bit in range(self.bits)])
        line = self.line_delay(np.arange(CODES))
        deskew = p.deskew_delay - p.deskew_delay[start["skew_code"]][:, None]
        moved = offsets.mean() + line - line[start["vcdl_code"]]
        code = int(np.argmin(np.abs(moved)))
        left = offsets[:, None] + line[code] - line[start["vcdl_code"]] - deskew
        skew_code = np.argmin(np.abs(left), axis=1)
        self.set_codes(vcdl_code=code, skew_code=skew_code)
        return {"vcdl_code": code, "skew_code": skew_code.tolist()}

    def bathtub(self, bit, offsets, bits=2048, tdqsck=2.5e-9):
        """Bit errors and model margin of one bit against a shift of both sampling instants."""
        patterns = default_patterns(self.bits, bits)
        eye = self.sampling(bit)
        errors = []
        margins = []
        for offset in offsets:
            received = self.read_burst(patterns, tdqsck, shift=offset)
            errors.append(int(np.count_nonzero(received[bit] != patterns[bit])))
            farthest = max(abs(eye[name][side] + offset) for name in ("even", "odd") for side in ("earliest", "latest"))
            margins.append(eye["width"] / 2 - farthest)
        return {"offsets": np.asarray(offsets, dtype=float), "errors": np.array(errors),
                "margins": np.array(margins), "bits": bits, "width": eye["width"]}


# HELPERS
def eye_offset(eye, ui):
    """The middle of a bit's earliest and latest sampling instant from its eye centre over both
    slicers, from sampling(), a slip counted as whole UI. A centring that sets it to zero leaves the
    same margin on both sides, as the logic's sweep does by taking the middle of the two edges."""
    earliest = min(eye[name]["earliest"] + eye[name]["slip"] * ui for name in ("even", "odd"))
    latest = max(eye[name]["latest"] + eye[name]["slip"] * ui for name in ("even", "odd"))
    return float((earliest + latest) / 2)


def _wrap(value, period):
    return (value + period / 2) % period - period / 2


def _eye(crossings, ui):
    phase = np.sort(np.mod(crossings, ui))
    if phase.size < 2:
        return 0.0, 0.0
    gaps = np.append(np.diff(phase), phase[0] + ui - phase[-1])
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    return width, float(np.mod(phase[widest] + width / 2, ui))


def edge_delay(params):
    """Mid-swing crossing of the channel's step response, from the launch at the DRAM."""
    steps = int(math.ceil(params.pulse_victim.size * params.pulse_dt / params.ui)) + 1
    time = np.arange(0.0, steps * params.ui, params.pulse_dt / 4)
    grid = np.arange(params.pulse_victim.size) * params.pulse_dt
    step = np.zeros_like(time)
    for index in range(steps):
        step += np.interp(time - index * params.ui, grid, params.pulse_victim, left=0.0, right=0.0)
    middle = (params.pad_high - params.pad_low) / 2
    above = np.flatnonzero(step >= middle)
    if not above.size or above[0] == 0:
        raise ValueError("the victim pulse never reaches mid-swing")
    k = above[0]
    return float(time[k - 1] + (middle - step[k - 1]) / (step[k] - step[k - 1]) * (time[k] - time[k - 1]))


def default_patterns(bits, count):
    """PRBS7 on every bit, each from its own seed."""
    seeds = [PRBS_SEEDS[index % len(PRBS_SEEDS)] for index in range(bits)]
    return np.array([prbs7(count, seed) for seed in seeds], dtype=np.int8)
