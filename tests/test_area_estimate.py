# ----------------------------------------------------------------------------
# test_area_estimate.py    device area of a netlist
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import area_estimate  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_device_area_known():
    text = (CASES / "area_devices.spice").read_text()
    assert area_estimate.device_area(text) == pytest.approx(155.0)


def test_device_area_missing_length_fails():
    with pytest.raises(ValueError):
        area_estimate.device_area((CASES / "area_missing_length.spice").read_text())


def test_packing_factor_needs_a_drawn_cell():
    with pytest.raises(ValueError):
        area_estimate.packing_factor({})
