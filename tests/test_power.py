"""Tests of the power bench deck"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import power  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def includes(path):
    return [line.split()[1] for line in Path(path).read_text().splitlines() if line.startswith(".include")]


def test_extracted_core_replaces_the_project_copy(tmp_path):
    deck = power.write_deck(str(tmp_path), "/run/header.spice", str(CASES / "extracted_core.spice"))
    found = includes(deck)
    print(found)
    assert found[:2] == ["/run/header.spice", str(CASES / "extracted_core.spice")]
    assert "spice/current_core.spice" not in found
    assert "spice/dahrin_analog.spice" in found and "spice/dahrin_logic.spice" in found
    assert Path(deck).read_text().splitlines()[0] == "Dahrin whole circuit, one conversion"


def test_schematic_cells_keep_the_project_copy(tmp_path):
    deck = power.write_deck(str(tmp_path), "/run/header.spice", str(CASES / "loop_leaves.spice"))
    found = includes(deck)
    assert found[2:5] == ["spice/current_core.spice", "spice/dahrin_analog.spice", "spice/dahrin_logic.spice"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        power.write_deck(str(tmp_path), "/run/header.spice", str(tmp_path / "absent.spice"))


def test_missing_project_level_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("Bench\n.include spice/no_such_level.spice\n")
    with pytest.raises(MeasureError, match="no_such_level.spice, which does not exist"):
        power.write_deck(str(tmp_path), "/run/header.spice", str(CASES / "extracted_core.spice"), str(bench))
