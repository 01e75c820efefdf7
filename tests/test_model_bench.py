import os
import sys

import numpy as np
import pytest

from conftest import write_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402

HEADER = "* tt rate=1.0\n.param vdd=1.8\n.param rate=1.0\n"


def test_includes_inlined_and_leaf_cells_dropped(tmp_path):
    print("a deck's own include is inlined, a leaf cell's include is dropped")
    (tmp_path / "part.inc").write_text("R1 a 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include part.inc\n.include {bench.LEAF_FOLDER}/bias.spice\nV1 a 0 1\n.end\n")
    assert bench.deck_lines(str(deck)) == ["title", "R1 a 0 1k", "V1 a 0 1", ".end"]


def test_missing_include_fails(tmp_path):
    print("an include that does not exist fails")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.inc\n")
    with pytest.raises(bench.BenchError, match="nowhere.inc"):
        bench.deck_lines(str(deck))


def test_ac_runs_stop_after_the_integration_phase():
    print("the AC decks run their integration-phase sweeps only: no hold phase, no transient")
    for name in ("ota1_ac", "ota2_ac"):
        text = bench.compose(name, bench.BLOCKS[name], HEADER, "/cells.spice")
        control = text[text.index(".control"):]
        assert "wrdata loop.dat" in control
        assert "loop_hold.dat" not in control and "tran " not in control
        assert control.rstrip().endswith(".endc\n.end") or control.rstrip().endswith(".end")


def test_summer_runs_with_coarser_steps():
    print("the summer's .tran card takes a 1 ns step and reltol 1e-4, its stop time unchanged")
    text = bench.compose("summer", bench.BLOCKS["summer"], HEADER, "/cells.spice")
    cards = [line for line in text.splitlines() if line.lower().startswith(".tran")]
    assert cards == [".tran 1n 1.92u"]
    assert ".option reltol=1e-4" in text.splitlines()


def test_composed_deck_order():
    print("title, header, the netlist, the deck without its title, its control, .end")
    text = bench.compose("ota1_step", bench.BLOCKS["ota1_step"], HEADER, "/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "model bench: ota1_step"
    assert lines[1:4] == HEADER.splitlines()
    assert lines[4] == ".include /cells.spice"
    assert "ota1_step: integrator-1 settling" not in text
    assert lines[-1] == ".end" and ".endc" in lines
    assert not any("build/xschem" in line for line in lines)


def test_comparator_ramp_replaced():
    print("cmp_offset runs its own short ramp and writes the record its measurement reads")
    text = bench.compose("cmp_offset", bench.BLOCKS["cmp_offset"], HEADER, "/cells.spice")
    control = text[text.index(".control"):]
    assert "alter @vrp[pwl]" in control and "tran 5n 10.1u" in control
    assert "wrdata cmp_offset.dat v(phc) v(q) vid" in control


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    ({"SIGNOFF_RATE": "0.5"}, "neither 0 nor 1"),
    ({"SIGNOFF_TEMP": "hot"}, "SIGNOFF_TEMP"),
])
def test_environment_must_be_whole(monkeypatch, tmp_path, change, message):
    print("a missing or wrong signoff variable fails")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt",
              "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_RATE": "1.0"}
    values.update(change)
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(bench.BenchError, match=message):
        bench.environment()


def test_echoed_figure_must_be_there_once(tmp_path):
    print("an echoed figure is read once; missing or repeated fails")
    (tmp_path / "run.log").write_text("noise_band_uv = 12.5\nother = 1\n")
    assert bench.echoed(str(tmp_path), "noise_band_uv") == 12.5
    (tmp_path / "run.log").write_text("noise_band_uv = 12.5\nnoise_band_uv = 13\n")
    with pytest.raises(bench.BenchError, match="2 lines"):
        bench.echoed(str(tmp_path), "noise_band_uv")


@pytest.mark.parametrize("line", ["print v(nowhere)", "let twice = 2 * v(nowhere)", "Xbad a b nosuchcell"])
def test_failed_simulation_stops_the_bench(tmp_path, line):
    print("an ngspice error or a missing vector in a block's deck fails the bench, though ngspice exits 0")
    deck = tmp_path / "broken.sp"
    if line.startswith("X"):
        deck.write_text(f"broken\nR1 a 0 1k\nV1 a 0 1\n{line}\n.control\nop\n.endc\n.end\n")
    else:
        deck.write_text(f"broken\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n{line}\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(bench.BenchError, match="ngspice failed on broken"):
        bench.simulate("broken", {"deck": str(deck)}, env)
