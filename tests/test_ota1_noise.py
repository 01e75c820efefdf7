"""Tests of the OTA1 noise estimate with the chopper (benches/post/ota1_noise.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import ota1_noise  # noqa: E402

FS = 4e6
LOW, HIGH = 4 * FS / 262144, FS / 256
GAIN = 20.0

NETLIST = """* test netlist
.subckt ota1 inp inn outp outn vcm ph1 ph1b ph2 ph2b chop chopb vbp vbpc vbnc vbn vdd vss
XMPp fold_n gp vtail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 mult=1 m=1
XMCp outp vbnc casp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=1 mult=1 m=1
XMIq gp chop inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=1 m=1
XMOp fold_p chop casp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 m=1
XMT vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
+ mult=28 m=28
XCDp inp inn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""


def frequency_grid():
    return np.geomspace(1.0, 1e9, 91)


def write_raw(path, spectra, frequency=None, drop_values=0):
    """An ASCII raw file as ngspice's write makes it: frequency, inoise, device totals, onoise."""
    frequency = frequency_grid() if frequency is None else frequency
    referred_total = np.sqrt(sum(values ** 2 for values in spectra.values()))
    vectors = [("frequency", frequency), ("inoise_spectrum", referred_total)]
    for name, values in spectra.items():
        vectors.append((name, values * GAIN))
        vectors.append((name + ".id", values * GAIN / 2))
    vectors.append(("onoise_spectrum", referred_total * GAIN))
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{vectors[0][1][point]:.12e}")
        lines += [f"\t{values[point]:.12e}" for _, values in vectors[1:]]
    if drop_values:
        lines = lines[:-drop_values]
    path.write_text("\n".join(lines) + "\n")


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return ota1_noise.subckt_devices(str(path))


PAIR = "onoise.m.xota.xmpp.msky130_fd_pr__pfet_01v8_lvt"
CASCODE = "onoise.m.xota.xmcp.msky130_fd_pr__nfet_01v8_lvt"


def run(tmp_path, spectra, unity=30e6):
    write_raw(tmp_path / "rec.raw", spectra)
    vectors = ota1_noise.read_raw(str(tmp_path / "rec.raw"))
    return ota1_noise.estimate(vectors, netlist(tmp_path), FS, LOW, HIGH, unity)


def test_groups_follow_the_nets(tmp_path):
    devices = netlist(tmp_path)
    assert ota1_noise.group(devices["xmpp"], devices) == "input pair"
    assert ota1_noise.group(devices["xmcp"], devices) == "n cascodes"
    assert ota1_noise.group(devices["xmiq"], devices) == "chopper switches, input"
    assert ota1_noise.group(devices["xmop"], devices) == "chopper switches, output"
    assert ota1_noise.group(devices["xmt"], devices) == "tail"


def test_chopped_devices_lie_behind_a_swap(tmp_path):
    # the pair and the input switch sit behind the folding swap; the cascode and the folding switch
    # lie on the output side
    swapped = ota1_noise.chopped(netlist(tmp_path))
    assert swapped["xmpp"] and swapped["xmiq"] and swapped["xmt"]
    assert not swapped["xmcp"] and not swapped["xmop"]


def test_a_sink_drawn_after_the_swap_is_not_chopped(tmp_path):
    # the same sink on the folding node, then on the cascode's source: only the first is chopped
    for drain, expected in (("fold_p", True), ("casp", False)):
        path = tmp_path / f"sink_{drain}.spice"
        path.write_text(NETLIST.replace(".ends", f"XMFp {drain} vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 "
                                                  "nf=1 mult=36 m=36\n.ends"))
        devices = ota1_noise.subckt_devices(str(path))
        assert ota1_noise.group(devices["xmfp"], devices) == "folding sinks"
        assert ota1_noise.chopped(devices)["xmfp"] is expected


def test_chopped_white_noise_keeps_its_density(tmp_path):
    # a chopped white density stays white: the band holds density x sqrt(band) within 0.5 %
    white = 10e-9
    figures, _ = run(tmp_path, {PAIR: np.full(91, white)})
    assert figures["noise_band_uv"] == pytest.approx(white * math.sqrt(HIGH - LOW) * 1e6, rel=5e-3)
    assert figures["noise_white_nv"] == pytest.approx(10.0, rel=1e-3)


def test_chopper_moves_flicker_noise_out_of_band(tmp_path):
    # 1/f of 1e-12 V2 at 1 Hz: unchopped it puts K ln(high / low) in band, chopped about K / (fs / 2)
    frequency = frequency_grid()
    flicker = np.sqrt(1e-12 / frequency)
    figures, _ = run(tmp_path, {CASCODE: flicker})
    assert figures["noise_band_uv"] ** 2 * 1e-12 == pytest.approx(1e-12 * math.log(HIGH / LOW), rel=0.02)
    chopped, _ = run(tmp_path, {PAIR: flicker})
    weights = sum(2 * (2 / (math.pi * k)) ** 2 / (k * FS / 2) for k in range(1, 82, 2))
    assert chopped["noise_band_uv"] ** 2 * 1e-12 == pytest.approx(1e-12 * weights * (HIGH - LOW), rel=0.02)
    assert chopped["noise_band_uv"] < figures["noise_band_uv"] / 10
    assert chopped["noise_band_unchopped_uv"] == pytest.approx(figures["noise_band_uv"], rel=0.02)


def test_a_factor_of_two_shows(tmp_path):
    one, _ = run(tmp_path, {PAIR: np.full(91, 5e-9)})
    two, _ = run(tmp_path, {PAIR: np.full(91, 10e-9)})
    assert two["noise_band_uv"] / one["noise_band_uv"] == pytest.approx(2, rel=1e-3)


def test_shares_follow_the_larger_group_in_both_orders(tmp_path):
    _, shares = run(tmp_path, {PAIR: np.full(91, 3e-9), CASCODE: np.full(91, 1e-9)})
    assert shares["input pair"][1] == pytest.approx(90, rel=1e-3)
    assert shares["n cascodes"][1] == pytest.approx(10, rel=1e-3)
    _, shares = run(tmp_path, {PAIR: np.full(91, 1e-9), CASCODE: np.full(91, 3e-9)})
    assert shares["input pair"][1] == pytest.approx(10, rel=1e-3)
    assert shares["n cascodes"][1] == pytest.approx(90, rel=1e-3)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(ota1_noise.NoiseError):
        ota1_noise.read_raw(str(tmp_path / "none.raw"))
    write_raw(tmp_path / "short.raw", {PAIR: np.full(91, 1e-9)}, drop_values=3)
    with pytest.raises(ota1_noise.NoiseError):
        ota1_noise.read_raw(str(tmp_path / "short.raw"))
    (tmp_path / "text.raw").write_text("Title: nothing here\n")
    with pytest.raises(ota1_noise.NoiseError):
        ota1_noise.read_raw(str(tmp_path / "text.raw"))
    (tmp_path / "empty.spice").write_text(".subckt ota1 a b\n.ends\n")
    with pytest.raises(ota1_noise.NoiseError):
        ota1_noise.subckt_devices(str(tmp_path / "empty.spice"))


def test_a_device_outside_the_netlist_fails(tmp_path):
    stranger = "onoise.m.xota.xmzz.msky130_fd_pr__nfet_01v8"
    with pytest.raises(ota1_noise.NoiseError):
        run(tmp_path, {PAIR: np.full(91, 1e-9), stranger: np.full(91, 1e-9)})


def test_a_band_outside_the_record_fails(tmp_path):
    write_raw(tmp_path / "rec.raw", {CASCODE: np.full(91, 1e-9)})
    vectors = ota1_noise.read_raw(str(tmp_path / "rec.raw"))
    with pytest.raises(ota1_noise.NoiseError):
        ota1_noise.estimate(vectors, netlist(tmp_path), FS, HIGH, LOW, 30e6)


NETWORK_SWITCH = "onoise.m.xnet.xs2tp.xmn.msky130_fd_pr__nfet_01v8_lvt"


def test_network_switches_stay_out_of_the_ota_figures(tmp_path):
    # a network switch as loud as the cascode: the OTA figures and shares keep the cascode alone, the
    # network prints its own, and the unchopped band drops it
    alone, _ = run(tmp_path, {CASCODE: np.full(91, 4e-9)})
    both, shares = run(tmp_path, {CASCODE: np.full(91, 4e-9), NETWORK_SWITCH: np.full(91, 4e-9)})
    for name in ("noise_band_uv", "noise_white_nv", "noise_band_unchopped_uv"):
        assert both[name] == pytest.approx(alone[name], rel=2e-3)
    assert both["network_white_nv"] == pytest.approx(4.0, rel=1e-3)
    assert both["network_band_uv"] == pytest.approx(4e-9 * math.sqrt(HIGH - LOW) * 1e6, rel=5e-3)
    assert alone["network_white_nv"] == 0
    assert shares == {"n cascodes": (pytest.approx(100), pytest.approx(100))}


@pytest.mark.parametrize("ota, network", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_network_and_ota_apart_in_both_orders(tmp_path, ota, network):
    figures, _ = run(tmp_path, {PAIR: np.full(91, ota), NETWORK_SWITCH: np.full(91, network)})
    assert figures["noise_white_nv"] == pytest.approx(ota * 1e9, rel=1e-3)
    assert figures["network_white_nv"] == pytest.approx(network * 1e9, rel=1e-3)


def test_network_alone_fails(tmp_path):
    with pytest.raises(ota1_noise.NoiseError, match="no noise"):
        run(tmp_path, {NETWORK_SWITCH: np.full(91, 4e-9)})
