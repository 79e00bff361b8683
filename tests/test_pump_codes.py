import json
import pathlib

import pytest

from tools import pump_codes
from tools.pump_codes import CodesError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def without_code_5():
    blocks = json.loads((CASES / "blocks_tt.json").read_text())
    pump = blocks["pump"]
    row = pump["codes"].index(5)
    measured = {"codes": [5], "voltages": pump["voltages"], "up": [pump["up"][row]],
                "dn": [pump["dn"][row]]}
    offset = blocks["detector"]["offset"].pop("5")
    for key in ("codes", "up", "dn"):
        del pump[key][row]
    return blocks, measured, {5: offset}


def test_both_tables_give_codes_5_to_7():
    assert pump_codes.driven_codes() == [5, 6, 7]
    assert pump_codes.driven_codes(CASES / "pump_table_distinct.csv") == list(range(1, 16))


def test_a_missing_code_is_added_in_order():
    blocks, measured, offsets = without_code_5()
    merged, added = pump_codes.merge(blocks, measured, offsets)
    assert added == [5]
    assert merged["pump"] == json.loads((CASES / "blocks_tt.json").read_text())["pump"]
    assert list(merged["detector"]["offset"]) == ["5", "6", "7"]


def test_held_codes_keep_their_values():
    blocks, measured, offsets = without_code_5()
    full, _ = pump_codes.merge(blocks, measured, offsets)
    doubled = {key: [[2 * value for value in row] for row in full["pump"][key]] for key in ("up", "dn")}
    again = dict(full["pump"], **doubled)
    merged, added = pump_codes.merge(full, again, {5: 1e-12, 6: 1e-12, 7: 1e-12})
    assert added == [] and merged["pump"] == full["pump"]
    assert merged["detector"]["offset"] == full["detector"]["offset"]


def test_other_voltages_fail():
    blocks, measured, offsets = without_code_5()
    measured["voltages"] = [value + 0.01 for value in measured["voltages"]]
    with pytest.raises(CodesError):
        pump_codes.merge(blocks, measured, offsets)


def test_a_code_without_an_offset_fails():
    blocks, measured, _ = without_code_5()
    with pytest.raises(CodesError):
        pump_codes.merge(blocks, measured, {})


def test_a_header_of_another_corner_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(CodesError):
        pump_codes.corner("tt", tmp_path / "out", tmp_path)
    with pytest.raises(CodesError):
        pump_codes.corner("hot", tmp_path / "out", tmp_path)
    with pytest.raises(CodesError):
        pump_codes.corner("ss", tmp_path / "out", tmp_path / "absent")
