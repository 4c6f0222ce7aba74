"""Tests of the loop bench on a flat extracted core"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# The run's netlist of an extracted core defines the core and the rings, but no leaf of the core.
CELLS = {"current_core": ["VDD", "VSS", "ANALOG_EN", "VH_REF", "VL_REF", "VH_PTAT", "VL_PTAT"],
         "ring_oscillator": ["VDD", "VSS", "ENABLE", "VH", "VL", "OUT"]}


def core():
    return (CASES / "extracted_core.spice").read_text()


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


# Opening at the follower fingers

@pytest.mark.parametrize("channels", [loop.CHANNELS, loop.CHANNELS[::-1]])
def test_flat_core_opens_at_the_follower_gates(channels):
    text, ports, sources = loop.open_loops(core(), CELLS, channels)
    print(text)
    assert text.splitlines()[0].split()[:2] == [".subckt", "current_core_open"]
    assert ports[:7] == CELLS["current_core"]
    assert sorted(ports[7:]) == ["gate_ptat", "gate_ptat_in", "gate_ref", "gate_ref_in"]
    assert sources == {"ref": "xref_mirror_follower", "ptat": "xptat_mirror_follower"}

    # each channel's fingers move to its own opened net
    for name in ("X4", "X9"):
        assert lines_of(text, name)[0].split()[1:5] == ["VH_REF", "gate_ref_in", "xref_mirror_follower", "VSS"]
    for name in ("X15", "X18"):
        assert lines_of(text, name)[0].split()[1:5] == ["VH_PTAT", "gate_ptat_in", "xptat_mirror_follower", "VSS"]
    assert "pre_layout=0" in lines_of(text, "X4")[0]

    # drivers, the Miller capacitor and the wire capacitors stay on the op-amp side
    for name in ("X1", "X7", "X11", "X8", "Cw1", "Cw2", "Cw3"):
        assert "gate_ref" in lines_of(text, name)[0].split()
        assert "gate_ref_in" not in lines_of(text, name)[0].split()
    assert text.count("gate_ref_in") == 3
    assert text.count("gate_ptat_in") == 3


def test_flat_core_keeps_the_schematic_path_for_leaf_cells():
    leaves = loop.subcircuit_ports((CASES / "loop_leaves.spice").read_text())
    flat = loop.find_subcircuit(core().splitlines(), "current_core")
    tree = loop.find_subcircuit((CASES / "loop_core.spice").read_text().splitlines(), "current_core")
    assert not loop.hierarchical(flat, CELLS)
    assert not loop.hierarchical(flat, leaves)
    assert loop.hierarchical(tree, leaves)


def test_finger_on_the_other_channel_fails():
    text = core().replace("X9 VH_REF gate_ref", "X9 VH_PTAT gate_ref")
    with pytest.raises(loop.LoopError, match="X9 has its gate on gate_ref but is no NMOS follower "
                                             "with its drain on VH_REF"):
        loop.open_loops(text, CELLS)


def test_pmos_on_the_gate_fails():
    text = core().replace("X9 VH_REF gate_ref xref_mirror_follower VSS sg13_lv_nmos",
                          "X9 VH_REF gate_ref xref_mirror_follower VSS sg13_lv_pmos")
    with pytest.raises(loop.LoopError, match="X9 has its gate on gate_ref but is no NMOS"):
        loop.open_loops(text, CELLS)


def test_fingers_on_two_sources_fail():
    text = core().replace("X9 VH_REF gate_ref xref_mirror_follower", "X9 VH_REF gate_ref top_ref")
    with pytest.raises(loop.LoopError, match="sources on top_ref, xref_mirror_follower"):
        loop.open_loops(text, CELLS)


def test_net_on_a_resistor_fails():
    text = core().replace("X13 top_ref net_n1 VSS rppd", "X13 top_ref gate_ref VSS rppd")
    with pytest.raises(loop.LoopError, match="gate_ref reaches X13, which is neither"):
        loop.open_loops(text, CELLS)


def test_gate_and_drain_on_the_net_fail():
    text = core().replace("X11 gate_ref enable_b VSS", "X11 gate_ref gate_ref VSS")
    with pytest.raises(loop.LoopError, match="X11 has gate_ref on its gate and on another terminal"):
        loop.open_loops(text, CELLS)


def test_no_finger_fails():
    text = core().replace("VH_PTAT gate_ptat xptat_mirror_follower", "VH_PTAT bias_ptat xptat_mirror_follower")
    with pytest.raises(loop.LoopError, match="no follower finger has its gate on gate_ptat"):
        loop.open_loops(text, CELLS)


def test_no_driver_fails():
    text = core()
    for name in ("X1", "X7", "X11"):
        text = text.replace(f"{name} gate_ref ", f"{name} out_ref ")
    with pytest.raises(loop.LoopError, match="no transistor drives gate_ref"):
        loop.open_loops(text, CELLS)


def test_garbled_finger_fails():
    text = core().replace("X15 VH_PTAT gate_ptat xptat_mirror_follower VSS", "X15 VH_PTAT gate_ptat VSS")
    with pytest.raises(loop.LoopError, match="X15 does not list drain, gate, source and bulk"):
        loop.open_loops(text, CELLS)


def test_channel_without_drain_net_fails():
    channel = loop.Channel("ref", "xref_opamp", "xref_mirror", "gate_ref", "gate_ref_in")
    with pytest.raises(loop.LoopError, match="names no follower drain net"):
        loop.open_loops(core(), CELLS, (channel,))


# Source of the core's text

def test_core_source_prefers_the_given_file_then_the_netlist():
    assert loop.core_source("mine.spice", "cells.spice", CELLS) == "mine.spice"
    assert loop.core_source(None, "cells.spice", CELLS) == "cells.spice"
    leaves = {"opamp": ["OUT"], "ring_oscillator": CELLS["ring_oscillator"]}
    assert loop.core_source(None, "cells.spice", leaves) == str(Path(loop.ROOT) / "spice" / "current_core.spice")


def test_deck_probes_the_follower_source(tmp_path):
    deck = loop.write_deck(tmp_path, "/run/header.spice", "/run/cells.spice", core(), CELLS)
    text = Path(deck).read_text()
    print(text)
    assert '.include "/run/cells.spice"' in text
    assert "let source_ref = v(xcore.xref_mirror_follower)" in text
    assert "let source_ptat = v(xcore.xptat_mirror_follower)" in text
    assert ("xcore vdd 0 analog_en vh_ref vl_ref vh_ptat vl_ptat out_ref in_ref out_ptat in_ptat "
            "current_core_open") in text
    assert (tmp_path / "current_core_open.spice").read_text().count("gate_ref_in") == 3


def test_main_with_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert loop.main([]) == 1
