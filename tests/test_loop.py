"""Tests of the loop bench script."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = (loop.Channel("ref", "xref_opamp", "xref_mirror", "gate_ref", "gate_ref_in"),)


def leaves():
    return loop.subcircuit_ports((CASES / "loop_leaves.spice").read_text())


def core():
    return (CASES / "loop_core.spice").read_text()


def opened_lines(text):
    return text.splitlines()


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_margin(dc_gain, first_pole, second_pole):
    """Crossover and phase margin of a two-pole loop gain, from the closed form of |L| = 1."""
    a, b = first_pole ** 2, second_pole ** 2
    # (1 + f^2/a)(1 + f^2/b) = dc_gain^2 is a quadratic in f^2
    square = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain ** 2))) / 2
    crossover = np.sqrt(square)
    margin = 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))
    return margin, crossover


def sweep(start=1.0, stop=1e9, per_decade=20):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def current_injection(loop_gain, voltage_gain):
    """The current injection ratio that, with voltage_gain, combines into loop_gain."""
    return (loop_gain * voltage_gain + 2 * loop_gain + 1) / (voltage_gain - loop_gain)


def write_channel(path, frequency, loop_gain):
    tv = 2 * loop_gain
    ti = current_injection(loop_gain, tv)
    columns = np.column_stack([frequency, tv.real, tv.imag, ti.real, ti.imag])
    np.savetxt(path, columns, header="frequency real(ac1.tv) imag(ac1.tv) real(ti) imag(ti)", comments="")


# Net splitting

def test_leaf_ports_read_with_continuations():
    ports = leaves()
    print("leaf pin lists:", ports)
    assert ports["opamp"][0] == "OUT"
    assert ports["converter_mirror"][-1] == "GATE"
    assert ports["bias_startup"] == ["VDD", "VSS", "ANALOG_EN", "ENABLE", "ENABLE_B", "BIAS_IN", "BIAS_OUT"]


def test_open_renames_the_mirror_gate_alone():
    text, ports, sources = loop.open_loops(core(), leaves(), REFERENCE)
    print(text)
    lines = opened_lines(text)
    assert lines[0] == ".subckt current_core_open VDD VSS ANALOG_EN VH_REF VL_REF gate_ref gate_ref_in"
    assert ports == ["VDD", "VSS", "ANALOG_EN", "VH_REF", "VL_REF", "gate_ref", "gate_ref_in"]
    assert lines[-1] == ".ends current_core_open"
    mirror = [line for line in lines if line.startswith("xref_mirror")]
    assert mirror == ["xref_mirror VDD VSS top_ref VH_REF VL_REF bias_in enable enable_b gate_ref_in converter_mirror"]
    assert not any(line.startswith("+") for line in lines)
    assert sources == {"ref": "top_ref"}

    # every other line is kept as written
    original = opened_lines(core())
    start = original.index(".subckt current_core VDD VSS ANALOG_EN VH_REF VL_REF")
    kept = [line for line in original[start + 1:-1] if not line.startswith(("xref_mirror", "+"))]
    assert [line for line in lines[1:-1] if not line.startswith("xref_mirror")] == kept
    assert "xref_opamp gate_ref VDD VSS ve_ref top_ref opamp_bias enable enable_b opamp" in lines
    assert "cwire_ref gate_ref VSS 2f" in lines


def test_open_follows_the_leaf_pin_order():
    ports = leaves()
    ports["converter_mirror"] = ["GATE", "VDD", "VSS", "SOURCE", "VH", "VL", "BIAS_OUT", "ENABLE", "ENABLE_B"]
    text = core().replace("xref_mirror VDD VSS top_ref VH_REF VL_REF\n+ bias_in enable enable_b gate_ref",
                          "xref_mirror gate_ref VDD VSS top_ref VH_REF VL_REF bias_in enable enable_b")
    opened, _, sources = loop.open_loops(text, ports, REFERENCE)
    print(opened)
    assert ("xref_mirror gate_ref_in VDD VSS top_ref VH_REF VL_REF bias_in enable enable_b converter_mirror"
            in opened_lines(opened))
    assert sources == {"ref": "top_ref"}


def test_missing_net_fails():
    text = core().replace("gate_ref", "drive_ref")
    with pytest.raises(loop.LoopError, match="gate_ref must join exactly"):
        loop.open_loops(text, leaves(), REFERENCE)


def test_net_on_a_third_instance_fails():
    text = core().replace("xref_array top_ref", "xref_extra VDD VSS gate_ref sense_element\nxref_array top_ref")
    with pytest.raises(loop.LoopError, match="xref_extra"):
        loop.open_loops(text, leaves(), REFERENCE)


def test_net_on_one_instance_fails():
    text = core().replace("enable enable_b gate_ref converter_mirror", "enable enable_b drive_ref converter_mirror")
    with pytest.raises(loop.LoopError, match="but it is on xref_opamp$"):
        loop.open_loops(text, leaves(), REFERENCE)


def test_net_on_the_wrong_pin_fails():
    text = core().replace("xref_opamp gate_ref VDD VSS ve_ref top_ref", "xref_opamp top_ref VDD VSS ve_ref gate_ref")
    with pytest.raises(loop.LoopError, match="pin OUT of xref_opamp"):
        loop.open_loops(text, leaves(), REFERENCE)


def test_net_that_is_a_port_fails():
    text = core().replace("VH_REF VL_REF\n\n", "VH_REF VL_REF gate_ref\n\n", 1)
    with pytest.raises(loop.LoopError, match="is a port"):
        loop.open_loops(text, leaves(), REFERENCE)


def test_instance_with_a_missing_node_fails():
    text = core().replace("xref_opamp gate_ref VDD VSS", "xref_opamp gate_ref VDD")
    with pytest.raises(loop.LoopError, match="has 7 nodes, but opamp has 8 ports"):
        loop.open_loops(text, leaves(), REFERENCE)


def test_unknown_leaf_cell_fails():
    ports = leaves()
    del ports["opamp"]
    with pytest.raises(loop.LoopError, match="does not define"):
        loop.open_loops(core(), ports, REFERENCE)


def test_core_without_ends_fails():
    text = core().replace(".ends current_core", "")
    with pytest.raises(loop.LoopError, match="no .ends"):
        loop.open_loops(text, leaves(), REFERENCE)


def test_missing_core_fails():
    with pytest.raises(loop.LoopError, match="current_core not found"):
        loop.open_loops((CASES / "loop_leaves.spice").read_text(), leaves(), REFERENCE)


def test_core_nets_need_supply_and_enable():
    nets = loop.core_nets(["VDD", "VSS", "ANALOG_EN", "VH_REF", "gate_ref", "gate_ref_in"], REFERENCE)
    assert nets == ["vdd", "0", "analog_en", "vh_ref", "out_ref", "in_ref"]
    with pytest.raises(loop.LoopError, match="ANALOG_EN"):
        loop.core_nets(["VDD", "VSS", "EN"], REFERENCE)


# Loop gain and phase margin

def test_injections_combine_symmetrically():
    gain = np.array([100.0, 3 - 4j])
    print("loop gain from an ideal break point:", loop.loop_gain(gain, 1e12))
    assert np.allclose(loop.loop_gain(gain, np.full(2, 1e12)), gain, rtol=1e-9)
    assert np.allclose(loop.loop_gain(np.full(2, 1e12), gain), gain, rtol=1e-9)


def test_injections_give_the_return_ratio_of_a_loaded_break():
    # A source of gain -A and output impedance Zo drives a load Zi, which it senses.
    # Its return ratio is A Zi / (Zi + Zo), and the injections see tv = A + Zo / Zi
    # and ti = (1 + A) Zi / Zo.
    for gain, source, load in ((2.0, 1e3, 1e3), (2 - 1j, 500 + 200j, 1e3), (1e3, 1e3, 3e3)):
        tv = gain + source / load
        ti = (1 + gain) * load / source
        expected = gain * load / (load + source)
        print(f"A {gain}, Zo {source}, Zi {load}: tv {tv:.4g}, ti {ti:.4g}, loop {expected:.4g}")
        assert loop.loop_gain(tv, ti) == pytest.approx(expected, rel=1e-9)
        assert abs(tv - expected) > 0.2 * abs(expected)


def test_two_pole_margin():
    frequency = sweep()
    expected, crossover = two_pole_margin(1e3, 1e3, 2e6)
    margin, found = loop.phase_margin(frequency, two_pole(frequency, 1e3, 1e3, 2e6))
    print(f"two poles: margin {margin:.3f} against {expected:.3f} degrees, "
          f"crossover {found:.4g} against {crossover:.4g} Hz")
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.02)

    # a crossover off by a factor of 2 would move the margin well beyond the tolerance
    for wrong in (crossover / 2, crossover * 2):
        phase = np.degrees(np.angle(two_pole(wrong, 1e3, 1e3, 2e6)))
        assert abs((180 + phase) - expected) > 5


def test_pole_and_delay_margin():
    frequency = sweep()
    delay = 50e-9
    gain = 1e4 / (1 + 1j * frequency / 100) * np.exp(-2j * np.pi * frequency * delay)
    crossover = 100 * np.sqrt(1e8 - 1)
    expected = 180 - np.degrees(np.arctan(crossover / 100)) - 360 * crossover * delay
    margin, found = loop.phase_margin(frequency, gain)
    print(f"pole and delay: margin {margin:.3f} against {expected:.3f} degrees")
    assert expected == pytest.approx(72.0, abs=0.1)
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.02)


def test_first_crossing_is_taken():
    frequency = sweep()
    gain = two_pole(frequency, 1e3, 1e3, 2e6)
    # a bump above the first crossing lifts the gain over 0 dB again
    gain = gain * (1 + 1e4 * np.exp(-((np.log10(frequency) - 8) / 0.2) ** 2))
    expected, crossover = two_pole_margin(1e3, 1e3, 2e6)
    assert np.any(np.abs(gain[frequency > 2e7]) > 1)
    margin, found = loop.phase_margin(frequency, gain)
    assert found == pytest.approx(crossover, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)


def test_gain_that_never_crosses_fails():
    frequency = sweep()
    with pytest.raises(loop.LoopError, match="never crosses 0 dB"):
        loop.phase_margin(frequency, two_pole(frequency, 1e8, 1e3, 1e15))
    with pytest.raises(loop.LoopError, match="never crosses 0 dB"):
        loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_positive_feedback_fails():
    frequency = sweep()
    with pytest.raises(loop.LoopError, match="negatively"):
        loop.phase_margin(frequency, -two_pole(frequency, 1e3, 1e3, 2e6))


def test_garbled_arrays_fail():
    frequency = sweep()
    gain = two_pole(frequency, 1e3, 1e3, 2e6)
    with pytest.raises(loop.LoopError, match="one length"):
        loop.phase_margin(frequency[:-1], gain)
    with pytest.raises(loop.LoopError, match="rising"):
        loop.phase_margin(frequency[::-1], gain[::-1])


# Both channels from written data

@pytest.mark.parametrize("order", [("ref", "ptat"), ("ptat", "ref")])
def test_each_channel_keeps_its_margin(tmp_path, order):
    frequency = sweep()
    low = two_pole(frequency, 1e3, 1e3, 1.2e6)
    high = two_pole(frequency, 1e3, 1e3, 4e6)
    write_channel(tmp_path / f"loop_{order[0]}.txt", frequency, low)
    write_channel(tmp_path / f"loop_{order[1]}.txt", frequency, high)
    results = loop.margins(tmp_path)
    low_margin = two_pole_margin(1e3, 1e3, 1.2e6)[0]
    high_margin = two_pole_margin(1e3, 1e3, 4e6)[0]
    print(f"{order[0]} {results[order[0]][0]:.2f}, {order[1]} {results[order[1]][0]:.2f} degrees")
    assert high_margin - low_margin > 10
    assert results[order[0]][0] == pytest.approx(low_margin, abs=0.5)
    assert results[order[1]][0] == pytest.approx(high_margin, abs=0.5)


def test_missing_channel_file_fails(tmp_path):
    frequency = sweep()
    write_channel(tmp_path / "loop_ref.txt", frequency, two_pole(frequency, 1e3, 1e3, 2e6))
    with pytest.raises(loop.LoopError, match="loop_ptat.txt was not written"):
        loop.margins(tmp_path)


def test_garbled_channel_file_fails(tmp_path):
    frequency = sweep()
    write_channel(tmp_path / "loop_ref.txt", frequency, two_pole(frequency, 1e3, 1e3, 2e6))
    (tmp_path / "loop_ptat.txt").write_text("frequency tv\n1.0 nan\n10.0 oops\n")
    with pytest.raises(loop.LoopError, match="garbled"):
        loop.margins(tmp_path)
    (tmp_path / "loop_ptat.txt").write_text("frequency a b\n1.0 2.0 3.0\n10.0 2.0 3.0\n")
    with pytest.raises(loop.LoopError, match="not frequency, tv and ti"):
        loop.margins(tmp_path)


def test_crossing_failure_names_the_channel(tmp_path):
    frequency = sweep()
    write_channel(tmp_path / "loop_ref.txt", frequency, two_pole(frequency, 1e3, 1e3, 2e6))
    write_channel(tmp_path / "loop_ptat.txt", frequency, two_pole(frequency, 0.5, 1e3, 2e6))
    with pytest.raises(loop.LoopError, match="ptat loop: the loop gain never crosses"):
        loop.margins(tmp_path)


# Operating point

def test_operating_point_rejects_zero_current():
    loop.operating_point("source_ref_v = 0.41\nsource_ptat_v = 0.42\n")
    with pytest.raises(loop.LoopError, match="ptat follower source is at 0.001"):
        loop.operating_point("source_ref_v = 0.41\nsource_ptat_v = 0.001\n")
    with pytest.raises(loop.LoopError, match="ref follower source is at 0.001"):
        loop.operating_point("source_ref_v = 0.001\nsource_ptat_v = 0.41\n")
    with pytest.raises(loop.LoopError, match="no follower source voltage of the ptat"):
        loop.operating_point("source_ref_v = 0.41\n")


def test_deck_includes_the_run_files(tmp_path):
    deck = loop.write_deck(tmp_path, "/run/header.spice", "/run/cells.spice", core(), leaves(), REFERENCE)
    text = Path(deck).read_text()
    print(text)
    assert text.splitlines()[0] == "Dahrin converter loops opened at the op-amp outputs"
    assert '.include "/run/header.spice"' in text
    assert '.include "/run/cells.spice"' in text
    assert "xcore vdd 0 analog_en vh_ref vl_ref out_ref in_ref current_core_open" in text
    assert "vinj_ref in_ref out_ref dc 0 ac 0" in text
    assert "let source_ref = v(xcore.top_ref)" in text
    assert "set num_threads=1" in text
    assert (tmp_path / "current_core_open.spice").is_file()


def test_main_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main([]) == 1
