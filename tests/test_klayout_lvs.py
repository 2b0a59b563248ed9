# ==============================================================================
# test_klayout_lvs.py
# The kit's KLayout LVS on the amplifier and on planted faults
# ==============================================================================
import os
import shutil
import subprocess
import sys

import pytest

from haavo import ROOT
from haavo.checks import klayout_lvs
from haavo.views import spice

FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_lvs") / "run"
    return folder, klayout_lvs.run(folder=folder)


def written(tmp_path, text):
    path = tmp_path / "amplifier.cdl"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# The amplifier as built
# ------------------------------------------------------------------------------
def test_the_amplifier_matches(matched):
    _, result = matched
    assert result.match, "\n".join(result.lines())
    assert result.devices > 60 and result.pins == 14


def test_the_cdl_lists_every_dummy_device_of_the_layout():
    text = klayout_lvs.NETLIST.read_text()
    assert "Mdummy_load_0_left vss vss vss vss sg13_lv_nmos" in text
    assert not [line for line in text.splitlines() if line.startswith("X")]


# ------------------------------------------------------------------------------
# Netlists that differ from the layout
# ------------------------------------------------------------------------------
def test_a_device_one_percent_wider_fails(tmp_path):
    text = klayout_lvs.NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("Mcross_p "))
    wider = line.replace(" w=6u ", " w=6.06u ")
    assert wider != line
    result = klayout_lvs.run(netlist=written(tmp_path, text.replace(line, wider)), folder=tmp_path / "run")
    assert not result.match
    assert any("CROSS_P" in item for item in result.mismatches)


def test_a_netlist_without_the_dummies_fails(tmp_path):
    text = spice.lvs_netlist(spice.netlist(), dummies=[])
    result = klayout_lvs.run(netlist=written(tmp_path, text), folder=tmp_path / "run")
    assert not result.match
    assert any(item.startswith("device $") and item.split("/ ")[1].startswith("-") for item in result.mismatches)


def test_the_open_dac_bit_fails(tmp_path):
    copy = tmp_path / "copy"
    for part in ("haavo", "design", "build/design"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["git", "apply", str(FAULTS / "dac_bit_open.patch")], cwd=copy, check=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "haavo", "layout"], cwd=copy, env=environment, check=True,
                   capture_output=True)
    result = klayout_lvs.run(layout=copy / "build/layout/amplifier.gds", folder=tmp_path / "run")
    assert not result.match
    assert any("DBIT3" in item.upper() for item in result.mismatches)


# ------------------------------------------------------------------------------
# Runs that cannot be judged
# ------------------------------------------------------------------------------
def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(klayout_lvs.LvsError, match="deck is missing"):
        klayout_lvs.run(folder=tmp_path / "run", pdk_root=tmp_path / "nokit")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(klayout_lvs.LvsError, match="layout is missing"):
        klayout_lvs.run(layout=tmp_path / "none.gds", folder=tmp_path / "run")


def test_a_garbled_database_fails(matched, tmp_path):
    folder, _ = matched
    garbled = tmp_path / "amplifier.lvsdb"
    garbled.write_text(folder.joinpath("amplifier.lvsdb").read_text()[:2000])
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.read(garbled, folder / "amplifier.log")


def test_a_log_without_a_verdict_fails(matched, tmp_path):
    folder, _ = matched
    log = tmp_path / "amplifier.log"
    log.write_text(folder.joinpath("amplifier.log").read_text().replace(klayout_lvs.MATCHED, ""))
    with pytest.raises(klayout_lvs.LvsError, match="no single verdict"):
        klayout_lvs.read(folder / "amplifier.lvsdb", log)


def test_a_log_that_contradicts_the_database_fails(matched, tmp_path):
    folder, _ = matched
    log = tmp_path / "amplifier.log"
    log.write_text(folder.joinpath("amplifier.log").read_text().replace(klayout_lvs.MATCHED, klayout_lvs.MISMATCH))
    with pytest.raises(klayout_lvs.LvsError, match="the opposite"):
        klayout_lvs.read(folder / "amplifier.lvsdb", log)


def test_a_device_of_no_known_model_fails():
    text = spice.netlist().replace(" sg13_lv_nmos ", " nokit_nmos ", 1)
    with pytest.raises(ValueError, match="no element letter"):
        spice.lvs_netlist(text, dummies=[])
