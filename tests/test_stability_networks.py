"""Tests that the stability decks' integrator networks match spice/int1.spice and spice/int2.spice."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import networks  # noqa: E402

INT1 = os.path.join(ROOT, "spice", "int1.spice")
INT2 = os.path.join(ROOT, "spice", "int2.spice")
OTA1_AC = os.path.join(ROOT, "benches", "ota1_ac.sp")
OTA2_AC = os.path.join(ROOT, "benches", "ota2_ac.sp")
PAIRS = {"int1": (INT1, OTA1_AC), "int2": (INT2, OTA2_AC)}


def mutated(tmp_path, source, old, new):
    """A copy of source in tmp_path with the one line old replaced by new."""
    with open(source) as handle:
        text = handle.read()
    assert text.count(old + "\n") == 1, f"{old!r} is not one whole line of {source}"
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old + "\n", new + "\n"))
    return str(path)


def mismatch(subcircuit, name, deck):
    with pytest.raises(networks.NetworkMismatch) as caught:
        networks.check(subcircuit, name, deck)
    return str(caught.value).splitlines()[1:]


def test_int1_copy_agrees():
    subcircuit, copy = networks.check(INT1, "int1", OTA1_AC)
    counts = {key: len(names) for key, names in networks.describe(subcircuit.elements).items()}
    assert counts == {"MIM capacitor W=31.47 L=31.47": 2, "MIM capacitor W=63.1 L=63.1": 2,
                      "MIM capacitor W=1.4 L=1.4": 2, "switch leaf sw_boot": 2, "switch leaf sw_tg_lvt": 10,
                      "switch leaf sw_ref": 4, "switch leaf sw_sum": 2, "wire load 50f": 2, "wire load 20f": 2,
                      "wire load 10f": 4, "wire load 5f": 4, "OTA ota1": 1}
    assert len(copy.elements) == len(subcircuit.elements) == 37


def test_int2_copy_agrees():
    subcircuit, copy = networks.check(INT2, "int2", OTA2_AC)
    counts = {key: len(names) for key, names in networks.describe(subcircuit.elements).items()}
    assert counts == {"MIM capacitor W=15.66 L=15.66": 2, "MIM capacitor W=27.24 L=27.24": 2,
                      "switch leaf sw_tg_lvt": 8, "wire load 5f": 6, "OTA ota2": 1}
    assert len(copy.elements) == len(subcircuit.elements) == 19


@pytest.mark.parametrize("name, left_out", [
    ("int1", ["xsum", "Csum_p", "Ccw_x1p", "XCs2p", "xl1p", "xl4n", "Ccw_cs2tp", "Ccw_vbp2", "Vinj_p", "Ldc_n"]),
    ("int2", ["xsum", "Ccw_x2n", "XCgp", "xsgbp", "xsgsn", "Ccw_gtopp", "Ccw_vbn1", "Iinj_p", "Esense_p"]),
])
def test_next_stage_and_harness_left_out(name, left_out):
    subcircuit = networks.Subcircuit(PAIRS[name][0], name)
    copy = networks.DeckCopy(PAIRS[name][1], subcircuit)
    names = {element.name for element in copy.elements}
    assert not names & set(left_out)


# each change: which file, its line, the changed line, words one message line must hold
CHANGES = {
    "cs1_width": ("int1", "xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47",
                  "xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=30 L=31.47",
                  "XCsp topp botp sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47",
                  "XCsp topp botp sky130_fd_pr__cap_mim_m3_1 W=30 L=31.47", ["xcsp", "W=30"]),
    "switch_type": ("int1", "xs1bp vinp botp ph1 ph1b vdd vss sw_boot", "xs1bp vinp botp ph1 ph1b vdd vss sw_tg_lvt",
                    "xs1bp vinp botp ph1 ph1b vdd 0 sw_boot", "xs1bp vinp botp ph1 ph1b vdd 0 sw_tg_lvt",
                    ["xs1bp", "sw_tg_lvt"]),
    "wire_load": ("int1", "Ccw_topp topp vss 10f", "Ccw_topp topp vss 12f",
                  "Ccw_topp topp 0 10f", "Ccw_topp topp 0 12f", ["Ccw_topp", "12f"]),
    "cg_same_side": ("int1", "xsgsp gtopp sump ph2e ph2eb vdd vss sw_tg_lvt",
                     "xsgsp gtopp sumn ph2e ph2eb vdd vss sw_tg_lvt",
                     "xsgsp gtopp fbp ph2e ph2eb vdd 0 sw_tg_lvt", "xsgsp gtopp fbn ph2e ph2eb vdd 0 sw_tg_lvt",
                     ["xsgsp node 2"]),
    "ci2_width": ("int2", "xci2p sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24",
                  "xci2p sumn outp sky130_fd_pr__cap_mim_m3_1 W=27 L=27.24",
                  "XCi2p fbn outp sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24",
                  "XCi2p fbn outp sky130_fd_pr__cap_mim_m3_1 W=27 L=27.24", ["xci2p", "W=27 "]),
    "summing_load": ("int2", "Ccw_sump sump vss 5f", "Ccw_sump sump vss 7f",
                     "Ccw_fbp fbp 0 5f", "Ccw_fbp fbp 0 7f", ["fbp", "7f"]),
}


@pytest.mark.parametrize("side", ["subcircuit", "deck"])
@pytest.mark.parametrize("change", sorted(CHANGES))
def test_change_is_caught(tmp_path, change, side):
    name, old, new, deck_old, deck_new, words = CHANGES[change]
    subcircuit, deck = PAIRS[name]
    if side == "subcircuit":
        subcircuit = mutated(tmp_path, subcircuit, old, new)
    else:
        deck = mutated(tmp_path, deck, deck_old, deck_new)
    lines = mismatch(subcircuit, name, deck)
    assert any(all(word.lower() in line.lower() for word in words) for line in lines), lines


@pytest.mark.parametrize("name, old, new, named", [
    ("int1", "Ccw_topn topn 0 10f", "Ccw_topn topn 0 10f\nCcw_extra topp 0 3f", "Ccw_extra"),
    ("int1", "Ccw_topn topn 0 10f", "Ccw_topn topn 0 10f\nxs9 vcmi topp ph2 ph2b vdd 0 sw_tg_lvt", "xs9"),
    ("int2", "Ccw_x2n outn 0 20f", "Ccw_x2n outn 0 20f\nCcw_outp outp 0 5f", "Ccw_outp"),
    ("int1", "xs1bp vinp botp ph1 ph1b vdd 0 sw_boot", "", "xs1bp"),
    ("int1", "Ccw_gtopn gtopn 0 5f", "", "Ccw_gtopn"),
    ("int1", ".control", ".control\nalter ccw_topp = 20f", "ccw_topp"),
])
def test_deck_addition_or_loss_is_caught(tmp_path, name, old, new, named):
    subcircuit, deck = PAIRS[name]
    lines = mismatch(subcircuit, name, mutated(tmp_path, deck, old, new))
    assert any(named.lower() in line.lower() for line in lines), lines


def test_other_ota_is_caught(tmp_path):
    old = "xota sump sumn outp outn vcm ph1 ph1b ph2 ph2b chop chopb vbp vbpc vbnc vbn vdd vss ota1"
    with pytest.raises(networks.NetworkMismatch, match="ota1b"):
        networks.check(mutated(tmp_path, INT1, old, old + "b"), "int1", OTA1_AC)


def test_comments_and_continuations_ignored(tmp_path):
    old = "XCsp topp botp sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47"
    new = ("* XCsp topp botp sky130_fd_pr__cap_mim_m3_1 W=1 L=1\n"
           "XCsp topp botp ; Cs1\n+ sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47")
    networks.check(INT1, "int1", mutated(tmp_path, OTA1_AC, old, new))


@pytest.mark.parametrize("which", ["subcircuit", "deck"])
def test_missing_file_fails(tmp_path, which):
    missing = str(tmp_path / "nothing.sp")
    with pytest.raises(networks.NetlistError, match="no such file"):
        if which == "subcircuit":
            networks.check(missing, "int1", OTA1_AC)
        else:
            networks.check(INT1, "int1", missing)


def test_file_without_subcircuit_fails():
    with pytest.raises(networks.NetlistError, match="no .subckt int1"):
        networks.check(INT2, "int1", OTA1_AC)


@pytest.mark.parametrize("source, old, new, reason", [
    (INT1, "xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47",
     "xcsp topp botp sky130_fd_pr__cap_mim_m3_1 L=31.47", "xcsp lacks W= or L="),
    (OTA1_AC, "XCsp topp botp sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47",
     "XCsp topp botp sky130_fd_pr__cap_mim_m3_1 W= L=31.47", "XCsp lacks W= or L="),
    (INT1, "Ccw_topp topp vss 10f", "Ccw_topp topp vss ten", "'ten' is not a number"),
    (OTA1_AC, "Ccw_topp topp 0 10f", "Ccw_topp topp 0", "Ccw_topp needs two nodes and one value"),
    (INT1, "Ccw_topp topp vss 10f", "Ccw_topp topp vss 10f\nRleak topp vss 1G", "Rleak is neither"),
    (INT1, "Ccw_topp topp vss 10f", "Ccw_topp topp vss 10f\nCcw_topp topp vss 10f", "used twice: ccw_topp"),
])
def test_garbled_line_fails(tmp_path, source, old, new, reason):
    path = mutated(tmp_path, source, old, new)
    with pytest.raises(networks.NetlistError, match=reason):
        networks.check(path if source == INT1 else INT1, "int1", path if source == OTA1_AC else OTA1_AC)


def test_spice_numbers():
    assert networks.number("50f", "here") == pytest.approx(50e-15)
    assert networks.number("1Meg", "here") == pytest.approx(1e6)
    assert networks.number("2.5m", "here") == pytest.approx(2.5e-3)
    assert networks.number("3e-15", "here") == pytest.approx(3e-15)
