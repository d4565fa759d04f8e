import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wandqs.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.spice"
DRIVER = ROOT / "benches" / "models" / "dram_driver.spice"
UI = 625e-12
EDGE = 50e-12
PULSE_START = 1e-9


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not installed"
    path = folder / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^\s*error|timestep too small", log, re.IGNORECASE | re.MULTILINE), log
    return log


def figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, f"{name} missing from the ngspice log"
    return float(found[-1])


def terminated_channel(source):
    """Channel with the source behind 50 ohm on dq1 near and 50 ohm on every other port."""
    ports = ["dq0_near", "dq1_near", "dq2_near", "dqst_near", "dqsc_near",
             "dq0_far", "dq1_far", "dq2_far", "dqst_far", "dqsc_far"]
    lines = [f".include {CHANNEL}", source, "rsource src dq1_near 50",
             "xchannel " + " ".join(ports) + " 0 channel"]
    lines += [f"r{name} {name} 0 50" for name in ports if name != "dq1_near"]
    return "\n".join(lines) + "\n"


# NETLIST

def test_script_regenerates_the_netlist(tmp_path):
    spice, png = tmp_path / "channel.spice", tmp_path / "channel_loss.png"
    run = subprocess.run([sys.executable, str(ROOT / "channel" / "make_channel.py"), "--spice", str(spice),
                          "--plot", str(png)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert spice.read_text() == CHANNEL.read_text()
    assert 0 < png.stat().st_size < 100_000
    assert figure(run.stdout, "s21_800mhz_db") == pytest.approx(-5.0, abs=0.01)


def test_netlist_holds_only_linear_elements():
    body = [line for line in CHANNEL.read_text().splitlines() if line and not line.startswith("*")]
    assert body[0].split() == [".subckt", "channel", "dq0_near", "dq1_near", "dq2_near", "dqst_near", "dqsc_near",
                               "dq0_far", "dq1_far", "dq2_far", "dqst_far", "dqsc_far", "ref"]
    assert body[-1] == ".ends channel"
    assert {line[0].upper() for line in body[1:-1]} <= set("RLCK")


# LOSS

def test_s21_at_800_mhz(tmp_path):
    deck = "channel loss\n" + terminated_channel("vsource src 0 dc 0 ac 1") + (
        ".control\n"
        "ac lin 1 800meg 800meg\n"
        "let s21 = db(2 * v(dq1_far))\n"
        "echo s21_db = $&s21\n"
        ".endc\n"
        ".end\n")
    assert figure(ngspice(deck, tmp_path), "s21_db") == pytest.approx(-5.0, abs=0.2)


def ac_s21(folder, points, stop):
    deck = "channel sweep\n" + terminated_channel("vsource src 0 dc 0 ac 1") + (
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"ac lin {points} 0 {stop}\n"
        "let s21 = 2 * v(dq1_far)\n"
        "wrdata s21.txt s21\n"
        ".endc\n"
        ".end\n")
    ngspice(deck, folder)
    table = np.loadtxt(folder / "s21.txt", skiprows=1)
    assert table.shape == (points, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def test_pulse_response_matches_the_fft_of_s21(tmp_path):
    # S21 from 0 to 25.6 GHz in 12.5 MHz steps, so the inverse FFT spans 80 ns.
    f, s21 = ac_s21(tmp_path, 2049, 25.6e9)
    assert f[0] == 0 and f[1] == pytest.approx(12.5e6)
    assert abs(s21[0]) == pytest.approx(2 * 50 / (100 + 1.5), rel=0.01)

    # Trapezoid of one UI at half height, centred at PULSE_START + (UI + EDGE) / 2.
    centre = PULSE_START + (UI + EDGE) / 2
    source = UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)
    points = 16 * (f.size - 1)
    expected = np.fft.irfft(s21 / 2 * source, n=points) * points * f[1]
    t_fft = np.arange(points) / (points * f[1])

    deck = "channel pulse\n" + terminated_channel(
        f"vsource src 0 pwl(0 0 {PULSE_START} 0 {PULSE_START + EDGE} 1 {PULSE_START + UI} 1 "
        f"{PULSE_START + UI + EDGE} 0)") + (
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 1p 12n 0 1p\n"
        "wrdata pulse.txt v(dq1_far)\n"
        ".endc\n"
        ".end\n")
    ngspice(deck, tmp_path)
    data = read_wrdata(tmp_path / "pulse.txt", ["v(dq1_far)"])
    simulated = np.interp(t_fft, data["time"], data["v(dq1_far)"], right=np.nan)
    window = np.isfinite(simulated)

    peak = expected.max()
    assert 0.2 < peak < 0.5
    assert simulated[window].max() == pytest.approx(peak, rel=0.005)
    assert t_fft[np.nanargmax(simulated)] == pytest.approx(t_fft[np.argmax(expected)], abs=5e-12)
    assert np.max(np.abs(simulated[window] - expected[window])) < 0.005 * peak


# DRAM DRIVER

@pytest.mark.parametrize("vdrv, high", [(0.667, 0.40), (0.700, 0.42)])
def test_dram_driver_levels_and_high_impedance(tmp_path, vdrv, high):
    deck = (
        "dram driver\n"
        f".include {DRIVER}\n"
        f".param vdrv={vdrv}\n"
        "vdata data 0 pwl(0 1 2n 1 2.05n 0)\n"
        "ven en 0 pwl(0 1 4n 1 4.05n 0)\n"
        "xdriver data en pad dram_drv\n"
        "rodt pad 0 60\n"
        "xfloat data 0 float dram_drv\n"
        "vforce force 0 0.5\n"
        "rforce force float 1k\n"
        ".control\n"
        "tran 5p 6n 0 5p\n"
        "meas tran pad_high find v(pad) at=1.9n\n"
        "meas tran pad_low find v(pad) at=3.9n\n"
        "meas tran pad_off find v(pad) at=5.9n\n"
        "meas tran float_level find v(float) at=5.9n\n"
        ".endc\n"
        ".end\n")
    log = ngspice(deck, tmp_path)
    assert figure(log, "pad_high") == pytest.approx(high, rel=0.02)
    assert abs(figure(log, "pad_low")) < 1e-3
    assert abs(figure(log, "pad_off")) < 1e-3
    assert figure(log, "float_level") == pytest.approx(0.5, abs=1e-6)


def test_dram_driver_needs_vdrv(tmp_path):
    deck = (
        "dram driver without vdrv\n"
        f".include {DRIVER}\n"
        "vdata data 0 1\n"
        "ven en 0 1\n"
        "xdriver data en pad dram_drv\n"
        "rodt pad 0 60\n"
        ".control\n"
        "op\n"
        "print v(pad)\n"
        ".endc\n"
        ".end\n")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "vdrv" in run.stdout + run.stderr
