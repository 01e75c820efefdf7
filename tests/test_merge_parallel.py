"""Tests of the parallel-transistor merge of the extracted ota1."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_parallel as mp  # noqa: E402

P = "sky130_fd_pr__pfet_01v8"
N = "sky130_fd_pr__nfet_01v8"


def netlist(*lines):
    return "\n".join([".subckt cell a b g vdd vss", *lines, "Cw0 a vss 1e-15", ".ends", ".end"])


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def test_three_units_become_one_with_m_and_mult():
    text = netlist(*(f"X{i} a g vdd vdd {P} ad=1 pd=4 as=2 ps=6 w=2 l=1" for i in range(3)))
    (device,) = devices(mp.merge_netlist(text, "cell"))
    assert device[1:6] == ["a", "g", "vdd", "vdd", P]
    assert "m=3" in device and "mult=3" in device
    assert "ad=1" in device and "as=2" in device


def test_units_turned_round_keep_the_first_units_order():
    text = netlist(f"X0 a g b vss {N} ad=1 pd=4 as=3 ps=8 w=1 l=1",
                   f"X1 b g a vss {N} ad=3 pd=8 as=1 ps=4 w=1 l=1")
    (device,) = devices(mp.merge_netlist(text, "cell"))
    assert device[1:4] == ["a", "g", "b"]
    assert "ad=1" in device and "as=3" in device and "pd=4" in device and "ps=8" in device


def test_junction_areas_are_averaged_not_summed():
    text = netlist(f"X0 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=1",
                   f"X1 a g b vss {N} ad=3 pd=8 as=3 ps=8 w=1 l=1")
    (device,) = devices(mp.merge_netlist(text, "cell"))
    assert "ad=2" in device and "pd=6" in device


def test_unlike_devices_stay_apart():
    text = netlist(f"X0 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=1",
                   f"X1 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=2 l=1",
                   f"X2 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=2",
                   f"X3 a b g vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=1",
                   f"X4 a g b vdd {N} ad=1 pd=4 as=1 ps=4 w=1 l=1",
                   f"X5 a g b vss {P} ad=1 pd=4 as=1 ps=4 w=1 l=1")
    merged = devices(mp.merge_netlist(text, "cell"))
    assert len(merged) == 6
    assert all("m=1" in device for device in merged)


def test_a_device_on_one_net_is_left_out_and_capacitors_kept():
    text = netlist(f"X0 vdd vdd vdd vdd {P} ad=1 pd=4 as=1 ps=4 w=1 l=1",
                   f"X1 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=1")
    out = mp.merge_netlist(text, "cell")
    assert [device[0] for device in devices(out)] == ["X1"]
    assert "Cw0 a vss 1e-15" in out


def test_other_subcircuits_are_untouched():
    other = ".subckt other a g vdd\nX9 a g vdd vdd {P} ad=1 pd=4 as=1 ps=4 w=1 l=1\nX8 a g vdd vdd {P} ad=1 pd=4 as=1 ps=4 w=1 l=1\n.ends\n"
    text = other.format(P=P) + netlist(f"X1 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=1")
    out = mp.merge_netlist(text, "cell")
    assert "X9 a g vdd vdd" in out and "X8 a g vdd vdd" in out


@pytest.mark.parametrize("line", [
    f"X0 a g b {N} w=1 l=1",
    f"X0 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1",
    f"X0 a g b vss {N} ad=1 pd=4 as=x ps=4 w=1 l=1",
    f"X0 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=1 m=2",
])
def test_garbled_transistor_lines_fail(line):
    with pytest.raises(mp.NetlistError):
        mp.merge_netlist(netlist(line), "cell")


def test_a_missing_cell_or_an_empty_one_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge_netlist(netlist(f"X0 a g b vss {N} ad=1 pd=4 as=1 ps=4 w=1 l=1"), "missing")
    with pytest.raises(mp.NetlistError):
        mp.merge_netlist(netlist(), "cell")
    with pytest.raises(mp.NetlistError):
        mp.merge_netlist(".subckt cell a\nX0 a a b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1\n", "cell")


def test_scale_suffixes_are_read():
    assert mp.spice_number("3.1338k") == pytest.approx(3133.8)
    assert mp.spice_number("2.5MEG") == pytest.approx(2.5e6)
    assert mp.spice_number("4m") == pytest.approx(4e-3)
    assert mp.spice_number("1e-6") == pytest.approx(1e-6)
    text = netlist(*(f"X{i} a g vdd vdd {P} ad=1 pd=4 as=2 ps=3.1338k w=2 l=1" for i in range(2)))
    (device,) = devices(mp.merge_netlist(text, "cell"))
    assert "ps=3133.8" in device


@pytest.mark.parametrize("value", ["3.1k3", "k3", "3.1kk", "1e", "--2"])
def test_garbled_numbers_fail(value):
    with pytest.raises(ValueError):
        mp.spice_number(value)
    with pytest.raises(mp.NetlistError):
        mp.merge_netlist(netlist(f"X0 a g b vss {N} ad=1 pd=4 as=1 ps={value} w=1 l=1"), "cell")
