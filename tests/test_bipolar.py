# ==============================================================================
# test_bipolar.py
# npn13G2 tables against ngspice, and their failures
# ==============================================================================
import math

import numpy as np
import pytest

from haavo import bipolar
from haavo.bipolar import BipolarError

# Off-grid currents, VCB and temperatures, one run for each corner
POINTS = {
    "typ": (43.0, [(1.37e-6, 0.0), (0.303e-6, 0.13)]),
    "bcs": (-33.0, [(0.71e-6, 0.0), (23.7e-6, 0.27)]),
    "wcs": (118.0, [(4.1e-9, 0.0), (0.37e-3, 0.37)]),
}
VBE_LIMIT = 0.1e-3
IB_LIMIT  = 0.005

# The PTAT pair at 27 C
RATIO       = 8
PAIR_IC     = 1e-6
DELTA_LIMIT = 0.05e-3


# ------------------------------------------------------------------------------
# Tables against ngspice
# ------------------------------------------------------------------------------
def test_points_are_off_the_grid():
    for corner, (temp, points) in POINTS.items():
        assert np.abs(np.array(bipolar.TEMPS) - temp).min() > 1, f"{corner}: {temp} C is on the grid"
        table = bipolar.load(corner)
        for ic, vcb in points:
            vbe = table.vbe_at(ic, temp, vcb)
            assert np.abs(table.vbe - vbe).min() > 0.2e-3, f"{corner}: VBE {vbe} V at {ic} A is on the grid"
            if vcb:
                assert np.abs(np.array(bipolar.VCB) - vcb).min() > 0.01, f"{corner}: VCB {vcb} V is on the grid"


@pytest.mark.parametrize("corner", sorted(POINTS))
def test_vbe_matches_ngspice(tmp_path, corner):
    temp, points = POINTS[corner]
    direct = bipolar.simulate_points(points, corner, temp, tmp_path)
    table = bipolar.load(corner)

    for (ic, vcb), values in zip(points, direct):
        where = f"hbt_{corner} {temp:g} C, IC {ic:g} A, VCB {vcb:g} V"
        vbe = table.vbe_at(ic, temp, vcb)
        assert abs(vbe - values["vbe"]) < VBE_LIMIT, f"{where}: table {vbe:.6f} V, ngspice {values['vbe']:.6f} V"
        ib = table.ib_at(ic, temp, vcb)
        assert abs(ib / values["ib"] - 1) < IB_LIMIT, f"{where}: table IB {ib:.4g} A, ngspice {values['ib']:.4g} A"


def test_delta_vbe_at_27C(tmp_path):
    """VBE(I) - VBE(I/8) is VT ln 8 times the ideality between the two
    currents, which the table gives as 1.02 to 1.03 at 1 uA."""
    table = bipolar.load("typ")
    found = table.delta_vbe(PAIR_IC, RATIO, 27.0)
    effective = found / (bipolar.thermal_voltage(27.0) * math.log(RATIO))
    least, greatest = table.ideality_span(PAIR_IC, PAIR_IC / RATIO, 27.0)
    assert least - 1e-3 <= effective <= greatest + 1e-3, (effective, least, greatest)
    assert 1.02 < least <= greatest < 1.03, (least, greatest)

    direct = bipolar.simulate_points([(PAIR_IC, 0.0), (PAIR_IC / RATIO, 0.0)], "typ", 27.0, tmp_path)
    simulated = direct[0]["vbe"] - direct[1]["vbe"]
    assert abs(found - simulated) < DELTA_LIMIT, f"table {found * 1e3:.4f} mV, ngspice {simulated * 1e3:.4f} mV"


def test_build_repeats_the_stored_table(tmp_path):
    path, = bipolar.build(["typ"], folder=tmp_path)
    stored = bipolar.load("typ")
    rebuilt = bipolar.Table(path)
    for quantity in bipolar.QUANTITIES:
        assert np.array_equal(rebuilt.values[quantity], stored.values[quantity]), quantity


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
def test_lookup_on_a_node_gives_the_stored_vbe():
    table = bipolar.load("typ")
    for temp_index, vcb_index, vbe_index in ((5, 0, 200), (0, 4, 330), (12, 2, 90)):
        ic = float(table.values["ic"][temp_index, vcb_index, vbe_index])
        found = table.vbe_at(ic, table.temps[temp_index], table.vcb[vcb_index])
        assert found == pytest.approx(table.vbe[vbe_index], abs=1e-12)


@pytest.mark.parametrize("first, second", [(1e-6 / 8, 1e-6), (1e-6, 1e-6 / 8), (2e-9, 0.5e-3), (0.5e-3, 2e-9)])
def test_ideality_span_in_either_order(first, second):
    table = bipolar.load("typ")
    least, greatest = table.ideality_span(first, second, 43.0)
    assert (least, greatest) == table.ideality_span(second, first, 43.0)
    assert 1.0 < least < greatest
    assert least <= table.ideality_at(math.sqrt(first * second), 43.0) <= greatest


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_slope_at_the_ends_of_the_grid(temp):
    table = bipolar.load("typ")
    slope = table.slope_at(1e-6, temp)
    assert -2.0e-3 < slope < -1.0e-3, f"{temp:g} C: {slope * 1e3:.3f} mV/K"


# ------------------------------------------------------------------------------
# Small tables
# ------------------------------------------------------------------------------
TINY_TEMPS = np.array([-40.0, 0.0, 27.0, 80.0, 125.0])
TINY_VCB   = np.array([0.0, 0.1, 0.2, 0.4])
TINY_VBE   = np.round(np.arange(0.0, 1.2 + 1e-9, 0.01), 6)


def tiny_arrays():
    """An ideal junction with IS = 1e-16 A and n = 1 at every temperature."""
    thermal = bipolar.thermal_voltage(TINY_TEMPS)[:, None, None]
    ic = np.broadcast_to(1e-16 * np.exp(TINY_VBE / thermal), (len(TINY_TEMPS), len(TINY_VCB), len(TINY_VBE))).copy()
    ideality, saturation = bipolar.derive(TINY_VBE, ic, TINY_TEMPS)
    return dict(format=bipolar.FORMAT, device=bipolar.DEVICE, corner="typ", nx=1, library="", temps=TINY_TEMPS,
                vcb=TINY_VCB, vbe=TINY_VBE, ic=ic, ib=ic / 100, ideality=ideality, saturation=saturation)


def write_table(folder, arrays):
    path = folder / bipolar.file_name("typ")
    np.savez(path, **arrays)
    return path


def test_small_table_follows_the_diode_law(tmp_path):
    write_table(tmp_path, tiny_arrays())
    table = bipolar.load("typ", folder=tmp_path)
    thermal = bipolar.thermal_voltage(27.0)
    assert table.vbe_at(3.3e-6, 27.0) == pytest.approx(thermal * math.log(3.3e-6 / 1e-16), abs=1e-6)
    assert table.delta_vbe(1e-6, 8, 27.0) == pytest.approx(thermal * math.log(8), abs=1e-6)
    assert table.ideality_at(1e-6, 27.0) == pytest.approx(1.0, abs=1e-4)
    assert table.saturation_at(1e-6, 27.0) == pytest.approx(1e-16, rel=1e-3)
    assert table.ib_at(1e-6, 27.0) == pytest.approx(1e-8, rel=1e-9)


def drop_ib(arrays):
    del arrays["ib"]


def spoil_ic(arrays):
    arrays["ic"][1, 2, 60] = np.inf


def falling_ic(arrays):
    arrays["ic"][2, 0, 90] = arrays["ic"][2, 0, 89] / 2


def short_sweep(arrays):
    for name in ("ic", "ib", "ideality", "saturation"):
        arrays[name] = arrays[name][:, :, :80]
    arrays["vbe"] = TINY_VBE[:80]


def next_format(arrays):
    arrays["format"] = bipolar.FORMAT + 1


def worded_vcb(arrays):
    arrays["vcb"] = np.array(["a", "b", "c", "d"])


def other_shape(arrays):
    arrays["ideality"] = arrays["ideality"][:, :3]


def other_corner(arrays):
    arrays["corner"] = "wcs"


def other_device(arrays):
    arrays["nx"] = 8


def temperature_of_nan(arrays):
    arrays["temps"] = np.array(arrays["temps"], dtype=float)
    arrays["temps"][1] = np.nan


@pytest.mark.parametrize("spoil, reason", [
    (drop_ib, "lacks ib"),
    (spoil_ic, "not finite"),
    (falling_ic, "does not rise"),
    (short_sweep, "does not span"),
    (next_format, "rebuild"),
    (worded_vcb, "garbled"),
    (other_shape, "has shape"),
    (other_corner, "holds hbt_wcs"),
    (other_device, "Nx=8"),
    (temperature_of_nan, "temps axis is not rising"),
])
def test_garbled_table_fails(tmp_path, spoil, reason):
    arrays = tiny_arrays()
    spoil(arrays)
    write_table(tmp_path, arrays)
    with pytest.raises(BipolarError, match=reason):
        bipolar.load("typ", folder=tmp_path)


def test_table_of_random_bytes_fails(tmp_path):
    generator = np.random.default_rng(5)
    (tmp_path / bipolar.file_name("typ")).write_bytes(generator.bytes(4096))
    with pytest.raises(BipolarError, match="cannot be read"):
        bipolar.load("typ", folder=tmp_path)


def test_truncated_table_fails(tmp_path):
    path = write_table(tmp_path, tiny_arrays())
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(BipolarError, match="cannot be read"):
        bipolar.load("typ", folder=tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BipolarError, match="no table"):
        bipolar.load("typ", folder=tmp_path)


# ------------------------------------------------------------------------------
# Queries outside the table
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ic, temp, vcb, reason", [
    (0.5e-9, 27.0, 0.0, "outside"),
    (2e-3, 27.0, 0.0, "outside"),
    (1e-6, -41.0, 0.0, "temperature"),
    (1e-6, 126.0, 0.0, "temperature"),
    (1e-6, 27.0, -0.05, "VCB"),
    (1e-6, 27.0, 0.45, "VCB"),
    (True, 27.0, 0.0, "outside"),
])
def test_query_outside_the_table_fails(ic, temp, vcb, reason):
    table = bipolar.load("typ")
    with pytest.raises(BipolarError, match=reason):
        table.vbe_at(ic, temp, vcb)


def test_unknown_corner_fails():
    with pytest.raises(BipolarError, match="no HBT corner"):
        bipolar.load("tt")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(BipolarError, match="nokit"):
        bipolar.build(["typ"], folder=tmp_path, kit="nokit")
    with pytest.raises(BipolarError, match="nokit"):
        bipolar.simulate_points([(1e-6, 0.0)], "typ", 27.0, tmp_path, kit="nokit")


def test_command_refuses_a_mos_corner(capsys):
    from haavo import cli

    assert cli.main(["tables", "--bipolar", "--corners", "tt"]) == 2
    assert "no HBT corner 'tt'" in capsys.readouterr().err
