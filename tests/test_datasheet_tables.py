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
