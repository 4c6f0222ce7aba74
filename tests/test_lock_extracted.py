"""Tests of the lock bench with an extracted core"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lock  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


@pytest.mark.parametrize("mode", ["free", "coupled"])
def test_deck_leaves_out_the_core_copy_on_request(mode):
    own, _ = lock.deck_text("run", mode, 50.0, lock.MEASURE, "header.spice", "cells.spice")
    given, _ = lock.deck_text("run", mode, 50.0, lock.MEASURE, "header.spice", "cells.spice", own_core=False)
    print(includes(own), includes(given))
    assert includes(own) == ["header.spice", "cells.spice", "current_core.spice", "dahrin_analog_free.spice"]
    assert includes(given) == ["header.spice", "cells.spice", "dahrin_analog_free.spice"]


@pytest.mark.parametrize("netlist, own_core", [("extracted_core.spice", False), ("loop_leaves.spice", True)])
def test_prepare_copies_the_core_only_when_needed(tmp_path, netlist, own_core):
    bench = lock.Bench(str(tmp_path), "header.spice", str(CASES / netlist), 1.2, 1)
    bench.prepare()
    assert bench.own_core is own_core
    assert (tmp_path / "current_core.spice").is_file() is own_core
    assert (tmp_path / "dahrin_analog_free.spice").is_file()


def test_prepare_with_a_missing_netlist_fails(tmp_path):
    bench = lock.Bench(str(tmp_path), "header.spice", os.path.join(tmp_path, "absent.spice"), 1.2, 1)
    with pytest.raises(OSError):
        bench.prepare()
