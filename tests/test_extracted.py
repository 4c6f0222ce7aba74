"""Tests of the extracted netlist reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import extracted  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def core():
    return (CASES / "extracted_core.spice").read_text()


def names(devices):
    return [device.name for device in devices]


# Transistors

def test_transistor_terminals_with_continuation():
    devices = {device.name: device for device in extracted.transistors(core(), "current_core")}
    print(f"{len(devices)} transistors")
    assert len(devices) == 22
    follower = devices["X4"]
    assert (follower.drain, follower.gate, follower.source, follower.bulk) == \
        ("VH_REF", "gate_ref", "xref_mirror_follower", "VSS")
    assert follower.model == "sg13_lv_nmos" and follower.polarity == "n"
    assert devices["X3"].polarity == "p"
    assert "X8" not in devices and "X13" not in devices and "X16" not in devices


def test_garbled_transistor_fails():
    text = core().replace("X3 VH_REF VH_REF VDD VDD sg13_lv_pmos", "X3 VH_REF VH_REF VDD sg13_lv_pmos")
    with pytest.raises(extracted.NetlistError, match="X3 does not list drain, gate, source and bulk"):
        extracted.transistors(text, "current_core")


def test_missing_or_cut_subcircuit_fails():
    with pytest.raises(extracted.NetlistError, match="current_core not found"):
        extracted.transistors(core().replace("current_core", "other_core"), "current_core")
    with pytest.raises(extracted.NetlistError, match="no .ends"):
        extracted.transistors(core().replace(".ends current_core", ""), "current_core")
    with pytest.raises(extracted.NetlistError, match="continues nothing"):
        extracted.transistors("+ X1 a b c d sg13_lv_nmos\n", "current_core")


# Master fingers

@pytest.mark.parametrize("order", [("VH_REF", "VH_PTAT"), ("VH_PTAT", "VH_REF")])
def test_master_fingers_of_each_channel(order):
    expected = {"VH_REF": ["X3", "X10", "X20", "X22"], "VH_PTAT": ["X0", "X17", "X19"]}
    for high in order:
        found = names(extracted.master_fingers(core(), high))
        print(high, found)
        assert found == expected[high]


def test_master_fingers_leave_out_copies_switches_and_other_sources():
    found = names(extracted.master_fingers(core(), "vh_ref"))
    for other in ("X5", "X6", "X23", "X2"):
        assert other not in found
    assert "X24" not in names(extracted.master_fingers(core(), "VH_PTAT"))


def test_no_master_fails():
    with pytest.raises(extracted.NetlistError, match="no PMOS with gate and drain on VL_REF"):
        extracted.master_fingers(core(), "VL_REF")


def test_current_sum_probes_every_finger():
    fingers = extracted.master_fingers(core(), "VH_PTAT")
    expression, probes = extracted.current_sum(fingers, "xdut.xcore")
    print(expression)
    assert probes == [f"@n.xdut.xcore.{name}.nsg13_lv_pmos[ids]" for name in ("x0", "x17", "x19")]
    assert expression == "(" + " + ".join(probes) + ")"
    with pytest.raises(extracted.NetlistError, match="no fingers"):
        extracted.current_sum([], "xdut.xcore")


# Project copies of the cells

def test_own_copy_needed_only_without_the_cell(tmp_path):
    own = tmp_path / "current_core.spice"
    own.write_text("* core\n.subckt current_core VDD VSS\n.ends\n")
    assert extracted.own_copy_needed(own, core()) is False
    assert extracted.own_copy_needed(own, ".subckt ring_oscillator A B\n.ends\n") is True


def test_own_copy_defined_in_part_fails(tmp_path):
    own = tmp_path / "levels.spice"
    own.write_text(".subckt current_core VDD VSS\n.ends\n.subckt dahrin_analog VDD VSS\n.ends\n")
    with pytest.raises(extracted.NetlistError, match="defines current_core of levels.spice, but not dahrin_analog"):
        extracted.own_copy_needed(own, core())


def test_own_copy_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        extracted.own_copy_needed(tmp_path / "absent.spice", core())


def test_drop_own_copies_keeps_other_includes():
    deck = (CASES / "extracted_top.sp").read_text()
    kept = extracted.drop_own_copies(deck, core(), str(ROOT))
    print(kept)
    assert ".include spice/current_core.spice" not in kept
    assert '.include "spice/dahrin_analog.spice"' in kept
    assert ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" in kept
    assert len(kept.splitlines()) == len(deck.splitlines()) - 1

    # a netlist without the core keeps every line
    assert extracted.drop_own_copies(deck, ".subckt ring_oscillator A\n.ends\n", str(ROOT)) == deck


def test_drop_own_copies_missing_project_file_fails():
    deck = "title\n.include spice/no_such_level.spice\n"
    with pytest.raises(extracted.NetlistError, match="does not exist"):
        extracted.drop_own_copies(deck, core(), str(ROOT))
