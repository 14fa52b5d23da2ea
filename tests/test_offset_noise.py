# ----------------------------------------------------------------------------
# test_offset_noise.py    offset sigma and noise arithmetic
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from railbuffer import offset_noise

CASES = Path(__file__).parent / "cases"


def expectation(path):
    for line in path.read_text().splitlines():
        if line.startswith("# expect:"):
            return line.removeprefix("# expect:").split()
    raise AssertionError(f"{path.name} has no expect line")


def rows(name):
    return [line.split() for line in (CASES / name).read_text().splitlines()
            if line.strip() and not line.startswith("#")]


# ============================================================================
# Offset sigma
# ============================================================================

@pytest.mark.parametrize("name", ["offset_noise_devices.txt", "offset_noise_devices_reversed.txt"])
def test_sigma_and_ranking(name):
    sigma, first, second = expectation(CASES / name)
    devices = offset_noise.read_devices(CASES / name)
    assert offset_noise.offset_sigma_mv(devices) == pytest.approx(float(sigma), rel=1e-5)
    ranked = offset_noise.largest_contributors(devices, 2)
    assert [device.path for device, _, _ in ranked] == [first, second]
    assert ranked[0][1] == pytest.approx(1.655584, rel=1e-5)
    assert ranked[0][2] == pytest.approx((1.655584 / float(sigma)) ** 2, rel=1e-4)


def test_blocks_add_up():
    devices = offset_noise.read_devices(CASES / "offset_noise_devices.txt")
    blocks = offset_noise.block_sigmas_mv(devices)
    assert blocks["xcp"] == pytest.approx(np.hypot(0.563489, 0.702946), rel=1e-5)
    assert np.sqrt(sum(value ** 2 for value in blocks.values())) == pytest.approx(1.912834, rel=1e-5)


def test_table_round_trip(tmp_path):
    devices = offset_noise.read_devices(CASES / "offset_noise_devices.txt")
    offset_noise.write_devices(devices, tmp_path / "devices.txt")
    again = offset_noise.read_devices(tmp_path / "devices.txt")
    assert [(device.path, device.sensitivity) for device in again] == \
           [(device.path, device.sensitivity) for device in devices]


@pytest.mark.parametrize("name", ["offset_noise_garbled_width.txt",
                                  "offset_noise_missing_sensitivity.txt",
                                  "offset_noise_foreign_model.txt"])
def test_bad_device_table_fails(name):
    with pytest.raises(ValueError):
        offset_noise.read_devices(CASES / name)


def test_empty_sum_fails():
    with pytest.raises(ValueError):
        offset_noise.offset_sigma_mv([])


# ============================================================================
# Gate probes and threshold steps
# ============================================================================

@pytest.mark.parametrize("row", rows("offset_noise_probes.txt"), ids=lambda row: f"{row[0]}C_{row[3]}")
def test_gate_transfer(row):
    temp, plain, summed, transfer = (float(value) for value in row)
    assert offset_noise.gate_transfer(plain, summed, temp) == pytest.approx(transfer, rel=1e-6)


def test_inconsistent_probe_fails():
    temp, plain, summed = (float(value) for value in rows("offset_noise_probes_inconsistent.txt")[0])
    with pytest.raises(ValueError):
        offset_noise.gate_transfer(plain, summed, temp)


@pytest.mark.parametrize("row", rows("offset_noise_ratios.txt"), ids=lambda row: f"{row[0]}_{row[2]}")
def test_threshold_ratio(row):
    base, lowered, raised, ratio = (float(value) for value in row)
    assert offset_noise.threshold_ratio(base, lowered, raised) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("row", rows("offset_noise_ratios_garbled.txt"), ids=lambda row: row[1])
def test_bad_threshold_ratio_fails(row):
    with pytest.raises(ValueError):
        offset_noise.threshold_ratio(*(float(value) for value in row))


# ============================================================================
# Resistor bodies
# ============================================================================

@pytest.mark.parametrize("row", rows("offset_noise_resistor.txt"), ids=lambda row: row[0])
def test_resistor_unit(row):
    res, width, length, body, total = row[0], *(float(value) for value in row[1:])
    assert offset_noise.body_ohms(width, length, res) == pytest.approx(body, abs=0.01)
    total_ohms = offset_noise.body_ohms(width, length, res) + 2 * offset_noise.head_ohms(width, res)
    assert total_ohms == pytest.approx(total, abs=0.01)


def test_body_density():
    # A 1 pV/rtHz probe of 1 GOhm across a 7068.77 Ohm body in a 7252.92 Ohm unit
    density = offset_noise.body_density([1e-12, 2e-12], 7068.77, 7252.92)
    assert density == pytest.approx([366.572e-12, 733.144e-12], rel=1e-5)


def test_unknown_resistor_corner_fails():
    with pytest.raises(ValueError):
        offset_noise.body_ohms(0.69, 2.3, "nominal")


# ============================================================================
# Spectra
# ============================================================================

@pytest.mark.parametrize("name", ["offset_noise_white.txt", "offset_noise_flicker.txt"])
def test_rms_and_density(name):
    _, rms, _, density = expectation(CASES / name)
    frequency, values = np.loadtxt(CASES / name, unpack=True)
    assert offset_noise.band_rms(frequency, values, 1.0, 1e5) * 1e6 == pytest.approx(float(rms), rel=2e-3)
    assert offset_noise.density_at(frequency, values, 1e3) * 1e9 == pytest.approx(float(density), rel=1e-4)


def test_short_spectrum_fails():
    frequency, values = np.loadtxt(CASES / "offset_noise_short.txt", unpack=True)
    with pytest.raises(ValueError):
        offset_noise.band_rms(frequency, values, 1.0, 1e5)
    with pytest.raises(ValueError):
        offset_noise.density_at(frequency, values, 2e4)


def test_garbled_spectrum_fails():
    frequency, values = np.loadtxt(CASES / "offset_noise_garbled_spectrum.txt", unpack=True)
    with pytest.raises(ValueError):
        offset_noise.band_rms(frequency, values, 1.0, 1e5)


# ============================================================================
# Probe copy of a netlist
# ============================================================================

def probed(cells, **probes):
    return offset_noise.probe_netlist((CASES / cells).read_text(),
                                      (CASES / "offset_noise_top.spice").read_text(), **probes)


def test_probe_copy():
    text, devices, resistors = probed("offset_noise_cells.spice", gates=True, resistors=True)
    assert [device.path for device in devices] == ["xs.x2", "xa.xm1", "xa.xm2", "xb.xm1", "xb.xm2"]
    assert (devices[1].model, devices[1].w, devices[1].l) == ("sky130_fd_pr__nfet_01v8_lvt", 8, 5)
    assert devices[1].nets == "vdd in out vss"
    assert [(resistor.path, resistor.w, resistor.l) for resistor in resistors] == \
           [("xs.x0", 0.69, 2.3), ("xs.x1", 0.69, 2.3)]

    lines = text.splitlines()
    assert ".subckt pair_cell_probed vdd vss in out bias" in lines
    assert "xa vdd vss inp mid top pair_cell_probed" in lines
    assert "xm1 vdd ngi_xm1 out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58" in lines
    assert "rgp_xm1 in ngm_xm1 1.0" in lines
    assert "ggp_xm1 0 gate_sum ngi_xm1 in 1" in lines
    assert "rbp_x0 top mid 1e+09" in lines


def test_probe_copy_without_probes():
    text, devices, _ = probed("offset_noise_cells.spice")
    assert "gate_sum" not in text and "rbp_" not in text
    assert len(devices) == 5


@pytest.mark.parametrize("name", ["offset_noise_cells_garbled.spice", "offset_noise_cells_no_length.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(ValueError):
        probed(name, gates=True, resistors=True)
