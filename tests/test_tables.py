# ==============================================================================
# test_tables.py
# gm/ID tables, their lookup and their failures
# ==============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from haavo import ROOT, tables
from haavo.tables import Geometry, TableError

LOAD  = Geometry("nmos", 3.0, 3.0)
CROSS = Geometry("pmos", 2.0, 1.0)

# Off-grid biases of the lower load device (triode) and the cross-coupled pair
LOAD_BIAS  = {"vgs": 0.437, "vds": 0.113, "vsb": 0.0}
CROSS_BIAS = {"vgs": 0.387, "vds": 0.437, "vsb": 0.137}
LIMIT      = 0.005

CONDITIONS = [("tt", 27.0), ("ss", 125.0), ("ff", -40.0)]
CASES = {
    "load gds": (LOAD, (12, 5), LOAD_BIAS, "gds"),
    "cross gm": (CROSS, (6, 3), CROSS_BIAS, "gm"),
}


# ------------------------------------------------------------------------------
# Tables against ngspice
# ------------------------------------------------------------------------------
def test_biases_are_off_the_grid():
    for grid, value in ((tables.VGS, LOAD_BIAS["vgs"]), (tables.VDS, LOAD_BIAS["vds"]),
                        (tables.VGS, CROSS_BIAS["vgs"]), (tables.VDS, CROSS_BIAS["vds"]),
                        (tables.VSB, CROSS_BIAS["vsb"])):
        assert np.abs(grid - value).min() > 1e-3, f"{value} V is on the grid"


@pytest.mark.parametrize("case", sorted(CASES))
@pytest.mark.parametrize("corner, temp", CONDITIONS)
def test_table_matches_ngspice(tmp_path, corner, temp, case):
    geometry, counts, bias, quantity = CASES[case]
    points = [(geometry, fingers, bias["vgs"], bias["vds"], bias["vsb"]) for fingers in counts]
    direct = tables.simulate_points(points, corner, temp, tmp_path)
    table = tables.load(corner, temp)

    for fingers, values in zip(counts, direct):
        found = table.lookup(quantity, geometry, fingers=fingers, **bias)
        error = found / values[quantity] - 1
        assert abs(error) < LIMIT, (f"{corner} {temp:g} C, {geometry} x{fingers}: table {quantity} {found:.6g}, "
                                    f"ngspice {values[quantity]:.6g} ({error:+.3%})")


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
def test_lookup_on_a_node_gives_the_stored_value():
    table = tables.load("tt", 27.0)
    where = table.index(LOAD)
    for vsb_index, vds_index, vgs_index in ((0, 11, 17), (3, 40, 30), (6, 64, 52), (0, 0, 0)):
        bias = [table.axes[axis][index] for axis, index in zip(tables.AXES, (vsb_index, vds_index, vgs_index))]
        found = table.point(LOAD, vgs=bias[2], vds=bias[1], vsb=bias[0])
        for quantity in tables.QUANTITIES:
            stored = table.values[quantity][where, vsb_index, vds_index, vgs_index]
            if quantity in tables.LOGARITHMIC and found[quantity] != stored:
                # Logarithmic quantities pass through exp(log(x)), which can move the last bits
                assert found[quantity] == pytest.approx(stored, rel=1e-14, abs=0), quantity
            else:
                assert found[quantity] == stored, quantity


def cubic(x):
    return 1 + 2 * x - 3 * x ** 2 + 4 * x ** 3


def test_cubic_weights_by_hand():
    grid = np.array([0.0, 0.1, 0.3, 0.6, 1.0])

    # Nodes 0, 0.1, 0.3 and 0.6 around 0.2
    start, weights = tables._weights(grid, 0.2, "vgs")
    assert start == 0
    assert weights == pytest.approx([-2 / 9, 4 / 5, 4 / 9, -1 / 45], rel=1e-12)
    assert weights @ cubic(grid[0:4]) == pytest.approx(1.312, rel=1e-12)

    # Nodes 0.1, 0.3, 0.6 and 1.0 around 0.9, at the top end
    start, weights = tables._weights(grid, 0.9, "vgs")
    assert start == 1
    assert weights @ cubic(grid[1:5]) == pytest.approx(3.286, rel=1e-12)


# ------------------------------------------------------------------------------
# Small tables
# ------------------------------------------------------------------------------
TINY_VSB = np.array([0.0, 0.1, 0.3, 0.6])
TINY_VDS = np.array([0.0, 0.05, 0.1, 0.2, 0.4])
TINY_VGS = np.array([0.0, 0.2, 0.3, 0.5, 0.8])


def polynomial(vsb, vds, vgs):
    return 0.3 + 0.1 * vsb ** 3 - 0.2 * vds ** 2 * vgs + 0.4 * vgs ** 3


def tiny_arrays():
    vsb, vds, vgs = np.meshgrid(TINY_VSB, TINY_VDS, TINY_VGS, indexing="ij")
    value = polynomial(vsb, vds, vgs)[None]
    return dict(format=tables.FORMAT, corner="tt", temp=27.0, library="", kinds=np.array(["nmos"]),
                finger_w=np.array([3.0]), l=np.array([3.0]), vsb=TINY_VSB, vds=TINY_VDS, vgs=TINY_VGS,
                **{quantity: value.copy() for quantity in tables.QUANTITIES})


def write_table(folder, arrays):
    path = folder / tables.file_name("tt", 27.0)
    np.savez(path, **arrays)
    return path


def test_small_table_follows_a_cubic(tmp_path):
    write_table(tmp_path, tiny_arrays())
    table = tables.load("tt", 27.0, folder=tmp_path)
    found = table.point(LOAD, vgs=0.41, vds=0.13, vsb=0.23, fingers=3)
    assert found["vth"] == pytest.approx(polynomial(0.23, 0.13, 0.41), rel=1e-12)
    assert found["cgg"] == pytest.approx(3 * polynomial(0.23, 0.13, 0.41), rel=1e-12)


def drop_gds(arrays):
    del arrays["gds"]


def spoil_gm(arrays):
    arrays["gm"][0, 1, 2, 3] = np.nan


def next_format(arrays):
    arrays["format"] = tables.FORMAT + 1


def worded_format(arrays):
    arrays["format"] = "one"


def worded_gds(arrays):
    arrays["gds"] = np.full(arrays["gds"].shape, "x")


def other_corner(arrays):
    arrays["corner"] = "ss"


def other_temperature(arrays):
    arrays["temp"] = 125.0


def extra_width(arrays):
    arrays["finger_w"] = np.array([0.7, 1.0])


@pytest.mark.parametrize("spoil, reason", [
    (drop_gds, "lacks gds"),
    (spoil_gm, "not finite"),
    (next_format, "rebuild"),
    (worded_format, "garbled"),
    (worded_gds, "garbled"),
    (other_corner, "holds ss"),
    (other_temperature, "at 125 C"),
    (extra_width, "differ in length"),
])
def test_garbled_table_fails(tmp_path, spoil, reason):
    arrays = tiny_arrays()
    spoil(arrays)
    write_table(tmp_path, arrays)
    with pytest.raises(TableError, match=reason):
        tables.load("tt", 27.0, folder=tmp_path)


def test_table_of_random_bytes_fails(tmp_path):
    generator = np.random.default_rng(11)
    (tmp_path / tables.file_name("tt", 27.0)).write_bytes(generator.bytes(4096))
    with pytest.raises(TableError, match="cannot be read"):
        tables.load("tt", 27.0, folder=tmp_path)


def test_truncated_table_fails(tmp_path):
    path = write_table(tmp_path, tiny_arrays())
    path.write_bytes(path.read_bytes()[:1500])
    with pytest.raises(TableError, match="cannot be read"):
        tables.load("tt", 27.0, folder=tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        tables.load("tt", 27.0, folder=tmp_path)


# ------------------------------------------------------------------------------
# Queries outside the table
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("axis, grid", [("vgs", tables.VGS), ("vds", tables.VDS), ("vsb", tables.VSB)])
@pytest.mark.parametrize("end", ["low", "high"])
def test_bias_outside_the_table_fails(axis, grid, end):
    value = grid[0] - 0.01 if end == "low" else grid[-1] + 0.01
    with pytest.raises(TableError, match=f"{axis} .*outside"):
        tables.load("tt", 27.0).lookup("gds", LOAD, **(LOAD_BIAS | {axis: value}))


@pytest.mark.parametrize("geometry", [Geometry("nmos", 0.7, 1.0), Geometry("pmos", 0.7, 2.0)])
def test_geometry_not_held_fails(geometry):
    with pytest.raises(TableError, match="has no"):
        tables.load("tt", 27.0).lookup("gds", geometry, **LOAD_BIAS)


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_bad_finger_count_fails(fingers):
    with pytest.raises(TableError, match="fingers"):
        tables.load("tt", 27.0).lookup("gds", LOAD, fingers=fingers, **LOAD_BIAS)


def test_unknown_quantity_fails():
    with pytest.raises(TableError, match="no quantity"):
        tables.load("tt", 27.0).lookup("gmid", LOAD, **LOAD_BIAS)


def test_temperature_as_text_fails():
    with pytest.raises(TableError, match="number"):
        tables.load("tt", "27")


def test_geometry_a_hair_off_is_found():
    table = tables.load("tt", 27.0)
    exact = table.point(LOAD, vgs=0.437, vds=0.113, vsb=0.0, quantities=("gds",))
    close = table.point(Geometry("nmos", 3.0000000001, 3.0), vgs=0.437, vds=0.113, vsb=0.0, quantities=("gds",))
    assert close == exact


def test_unknown_corner_or_temperature_fails():
    with pytest.raises(TableError, match="no corner"):
        tables.load("sf", 27.0)
    with pytest.raises(TableError, match="no table at 85"):
        tables.load("tt", 85.0)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def test_unknown_kit_fails_before_ngspice(tmp_path, monkeypatch):
    def started(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(tables.subprocess, "Popen", started)
    with pytest.raises(TableError, match="nokit"):
        tables.build(kit="nokit", folder=tmp_path)
    assert not list(tmp_path.iterdir())


def test_command_line_with_unknown_kit_fails():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "haavo", "tables", "--kit", "nokit"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "nokit" in done.stderr


@pytest.mark.parametrize("corner", tables.CORNERS)
@pytest.mark.parametrize("temp", tables.TEMPS)
def test_built_tables_hold_every_geometry(corner, temp):
    table = tables.load(corner, temp)
    assert (table.corner, table.temp) == (corner, temp)
    assert set(tables.geometries()) <= set(table.shapes)
    for axis, grid in zip(tables.AXES, (tables.VSB, tables.VDS, tables.VGS)):
        assert np.array_equal(table.axes[axis], grid), axis


# ------------------------------------------------------------------------------
# ngspice raw files
# ------------------------------------------------------------------------------
def write_raw(path, names, rows, flags="real", variables=None, cut=0):
    header = ["Title: * test", "Date: Thu Jan  1 00:00:00  1970", "Plotname: DC transfer characteristic",
              f"Flags: {flags}", f"No. Variables: {variables or len(names)}", f"No. Points: {len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


RAW_NAMES = ["v(g)", "i(@n.xn0.nsg13_lv_nmos[ids])", "v(@n.xn0.nsg13_lv_nmos[vth])"]
RAW_ROWS  = [[0.0, 1.0e-12, 0.231], [0.437, 2.258004e-05, 1 / 3], [1.3, -4.5e-4, 0.2]]


def test_raw_file_is_read(tmp_path):
    raw = tables.read_raw(write_raw(tmp_path / "sweep.raw", RAW_NAMES, RAW_ROWS))
    assert list(raw) == ["v(g)", "@n.xn0.nsg13_lv_nmos[ids]", "@n.xn0.nsg13_lv_nmos[vth]"]
    assert np.array_equal(np.column_stack(list(raw.values())), np.array(RAW_ROWS))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(TableError, match="No such file"):
        tables.read_raw(tmp_path / "absent.raw")


def test_raw_file_without_binary_section_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text("Title: * test\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 3\nVariables:\n\t0\tv(g)\tvoltage\n\t1\tv(d)\tvoltage\nValues:\n0\t0\t0\n")
    with pytest.raises(TableError, match="no binary section"):
        tables.read_raw(path)


@pytest.mark.parametrize("changes, reason", [
    ({"cut": 4}, "bytes of data"),
    ({"cut": 8 * 3}, "bytes of data"),
    ({"flags": "complex"}, "not real"),
    ({"variables": 4}, "garbled header"),
])
def test_garbled_raw_file_fails(tmp_path, changes, reason):
    path = write_raw(tmp_path / "sweep.raw", RAW_NAMES, RAW_ROWS, **changes)
    with pytest.raises(TableError, match=reason):
        tables.read_raw(path)


def test_sweep_off_the_grid_fails(tmp_path):
    vds = np.array([0.0, 0.01])
    gate, drain = (array.ravel() for array in np.meshgrid(tables.VGS, vds))
    generator = np.random.default_rng(5)
    device = generator.uniform(1e-9, 1e-6, (len(tables.QUANTITIES), gate.size))
    names = ["v(g)", "v(d)", "v(b)"] + [tables.vector(0, LOAD, quantity) for quantity in tables.QUANTITIES]

    # On the grid
    path = write_raw(tmp_path / "on.raw", names, np.column_stack([gate, drain, np.zeros_like(gate), *device]))
    values = tables.sweep_values(tables.read_raw(path), path, [LOAD], 0.0, vds)
    assert np.array_equal(values[0].reshape(len(tables.QUANTITIES), -1), device)

    # Gate 5 mV off
    path = write_raw(tmp_path / "off.raw", names,
                     np.column_stack([gate + 0.005, drain, np.zeros_like(gate), *device]))
    with pytest.raises(TableError, match=r"v\(g\) is not on the table's grid"):
        tables.sweep_values(tables.read_raw(path), path, [LOAD], 0.0, vds)


# ------------------------------------------------------------------------------
# Random biases
# ------------------------------------------------------------------------------
def test_random_biases_follow_ngspice(tmp_path):
    generator = np.random.default_rng(2026)
    table = tables.load("tt", 27.0)
    points = []
    for geometry in table.shapes:
        for _ in range(10):
            vds = generator.uniform(0.005, 0.2) if generator.random() < 0.5 else generator.uniform(0.2, 1.2)
            points.append((geometry, int(generator.integers(1, 9)), generator.uniform(0.2, 1.2), vds,
                           generator.uniform(0.0, 0.6)))
    direct = tables.simulate_points(points, "tt", 27.0, tmp_path)

    worst = 0.0
    for (geometry, fingers, vgs, vds, vsb), values in zip(points, direct):
        found = table.point(geometry, vgs, vds, vsb, fingers, tables.LOGARITHMIC)
        for quantity in tables.LOGARITHMIC:
            error = abs(found[quantity] / values[quantity] - 1)
            worst = max(worst, error)
            assert error < LIMIT, (f"{geometry} x{fingers} at VGS {vgs:.3f}, VDS {vds:.3f}, VSB {vsb:.3f}: "
                                   f"table {quantity} {found[quantity]:.6g}, ngspice {values[quantity]:.6g}")
    print(f"largest error of id, gm, gds and gmb over {len(points)} biases: {worst:.3%}")
