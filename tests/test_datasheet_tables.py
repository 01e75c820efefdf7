import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import datasheet_tables  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_where_parsing():
    assert datasheet_tables.parse_where("ss_cold rate=1") == ("ss_cold", "rate=1", None)
    assert datasheet_tables.parse_where("tt vin=0.0 sample 2") == ("tt", "vin=0.0", 2)
    assert datasheet_tables.parse_where("tt") == ("tt", "", None)
    assert datasheet_tables.parse_where("tt, 3sigma of 30 samples") == ("tt", "3sigma of 30 samples", "statistic")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.parse_where("tt, median of 30 samples")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.parse_where("nokit_corner rate=1")


def test_table_places_values_by_corner(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text(HEADER + "gain,ss_cold rate=1,61.5,dB,schematic\ngain,tt rate=1,70.25,dB,schematic\n")
    text = datasheet_tables.table("gain", datasheet_tables.read(str(path))["gain"])
    assert "| parameters | tt | ss_cold |" in text
    assert "| rate=1 | 70.25 | 61.5 |" in text


def test_samples_give_least_and_greatest(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text(HEADER + "e,tt vin=0.0 sample 1,0.02,,schematic\ne,tt vin=0.0 sample 2,0.01,,schematic\n")
    text = datasheet_tables.table("e", datasheet_tables.read(str(path))["e"])
    assert "| tt | vin=0.0 | 2 | 0.01 | 0.02 |" in text


@pytest.mark.parametrize("text", ["", "row,where\n", HEADER + "gain,tt,abc,dB,schematic\n", HEADER + "gain,tt,1\n", HEADER])
def test_garbled_fails(tmp_path, text):
    path = tmp_path / "v.csv"
    path.write_text(text)
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read(str(path))


def test_statistic_row(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text(HEADER + 'off,"tt, 3sigma of 30 samples",9.1,mV,schematic\noff,"tt, 3sigma of 30 samples",-7.4,mV,schematic\n')
    text = datasheet_tables.table("off", datasheet_tables.read(str(path))["off"])
    assert "| -7.4 | 9.1 |" in text


def write_run(spec_dir, bench, first_line):
    run = spec_dir / bench / "tt_rate_1"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(first_line + "\n.subckt x a b\n.ends\n")


def write_config(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "ota1_ac.gain_db"\n')
    config = tmp_path / "config.toml"
    config.write_text('include = "limits.toml"\n[[spec]]\nname = "weights"\nfigure = "summer.error_pct"\n')
    return config


def test_rows_map_to_benches_through_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert datasheet_tables.bench_of_rows(str(write_config(tmp_path))) == {"gain": "ota1_ac", "weights": "summer"}


def test_extracted_cell_is_named_and_schematic_is_not(tmp_path):
    write_run(tmp_path, "ota1_ac", "* ota1, extracted by Magic")
    write_run(tmp_path, "summer", "* summer cells from the schematic")
    assert datasheet_tables.extracted_cells(str(tmp_path), "ota1_ac") == ["ota1"]
    assert datasheet_tables.extracted_cells(str(tmp_path), "summer") == []
    assert datasheet_tables.source_note("schematic", ["ota1"]) == (
        "From the schematic netlists, except ota1, which is extracted from the layout.")
    assert datasheet_tables.source_note("schematic", []) == "From the schematic netlists."


def test_bench_without_runs_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.extracted_cells(str(tmp_path), "ota1_ac")


def test_row_outside_the_configuration_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    config = write_config(tmp_path)
    spec_dir = tmp_path / "spec"
    spec_dir.mkdir()
    write_run(spec_dir, "ota1_ac", "* ota1, extracted by Magic")
    values = spec_dir / "values.csv"
    values.write_text(HEADER + "gain,tt rate=1,70.25,dB,schematic\nstray,tt rate=1,1,dB,schematic\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.main(["datasheet_tables.py", str(values), "run", str(config)])


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[spec]\nname = \n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.bench_of_rows(str(config))


def test_notes_name_the_model_and_the_logic():
    assert datasheet_tables.source_note("schematic", ["ota1"], "model").startswith("The real-number model")
    assert "ota1, which is extracted" in datasheet_tables.source_note("schematic", ["ota1"], "agree")
    assert datasheet_tables.source_note("configured", [], "decimator") == "The RTL in Icarus; no netlist."
    assert "OpenROAD" in datasheet_tables.source_note("configured", [], "flow")
    assert datasheet_tables.source_note("schematic", [], "conv") == "From the schematic netlists."
