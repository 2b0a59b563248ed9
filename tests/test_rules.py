# ==============================================================================
# test_rules.py
# Own layout rules on drawn cases and the amplifier
# ==============================================================================
import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

from haavo.checks import rules

CASES = Path(__file__).parent / "cases" / "rules"
KIT_VALUES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
              / "drc" / "rule_decks" / "sg13g2_tech_default.json")
KEYS = ("LU_b",
        "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
        "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr")

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

# Markers of each case; a rule left out has none
EXPECTED = {
    "tie_far":         {"LU.b_portion": 1},
    "tie_near":        {},
    "long_strip":      {"LU.b_portion": 1},
    "ring_tie":        {"LU.b_portion": 1},
    "m1_close_long":   {"M1.e_run": 1},
    "m1_close_short":  {},
    "m1_apart_long":   {},
    "m1_jogged":       {"M1.e_run": 1},
    "m1_both_wide":    {"M1.e_run": 1},
    "m1_comb":         {},
    "m3_close":        {"M3.e_run": 1},
    "m3_apart":        {},
    "m2_plates_close": {"M2.f_run": 1},
    "m2_plates_apart": {},
    "placed":          {"LU.b_portion": 1, "M1.e_run": 1},
}


@pytest.fixture(scope="module")
def jogged_report(tmp_path_factory):
    """Report of the jogged case, written once for the tests that edit a copy of it."""
    folder = tmp_path_factory.mktemp("jogged")
    report = folder / "m1_jogged.lyrdb"
    rules.run(make_cases.write("m1_jogged", folder), report, top="m1_jogged")
    return report.read_text()


def category(name):
    return re.compile(rf"\s*<category>\s*<name>{re.escape(name)}</name>.*?</category>", re.S)


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------
def test_every_case_has_its_counts():
    assert set(EXPECTED) == set(make_cases.CASES)


@pytest.mark.parametrize("name", EXPECTED)
def test_case_markers(name, tmp_path):
    found = rules.run(make_cases.write(name, tmp_path), tmp_path / f"{name}.lyrdb", top=name)
    assert found == {rule: EXPECTED[name].get(rule, 0) for rule in rules.RULES}


# ------------------------------------------------------------------------------
# Amplifier layout
# ------------------------------------------------------------------------------
def test_amplifier_layout_has_no_marker(tmp_path):
    assert rules.LAYOUT.is_file(), f"{rules.LAYOUT} is missing; make all writes it"
    found = rules.run(rules.LAYOUT, tmp_path / "amplifier.lyrdb")
    assert found == dict.fromkeys(rules.RULES, 0)


# ------------------------------------------------------------------------------
# Runs that fail
# ------------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no layout"):
        rules.run(tmp_path / "absent.gds", tmp_path / "absent.lyrdb")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    gds = make_cases.write("tie_near", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rules.RulesError, match="klayout is not on the PATH"):
        rules.run(gds, tmp_path / "tie_near.lyrdb", top="tie_near")


def test_unknown_top_cell_fails(tmp_path):
    gds = make_cases.write("tie_near", tmp_path)
    with pytest.raises(rules.RulesError, match="exited with"):
        rules.run(gds, tmp_path / "tie_near.lyrdb", top="absent")
    assert not (tmp_path / "tie_near.lyrdb").exists()


def test_report_without_a_category_fails(jogged_report, tmp_path):
    edited, removed = category("M5.f_run").subn("", jogged_report)
    assert removed == 1
    (tmp_path / "edited.lyrdb").write_text(edited)
    with pytest.raises(rules.RulesError, match="no category for M5.f_run"):
        rules.counts(tmp_path / "edited.lyrdb")


def test_report_with_an_extra_category_fails(jogged_report, tmp_path):
    block = category("M5.f_run").search(jogged_report).group(0)
    edited = jogged_report.replace(block, block + block.replace("M5.f_run", "M6.f_run"))
    (tmp_path / "edited.lyrdb").write_text(edited)
    with pytest.raises(rules.RulesError, match="unexpected category M6.f_run"):
        rules.counts(tmp_path / "edited.lyrdb")


def test_garbled_report_fails(jogged_report, tmp_path):
    (tmp_path / "garbled.lyrdb").write_text(jogged_report[: len(jogged_report) // 2])
    with pytest.raises(rules.RulesError, match="cannot read"):
        rules.counts(tmp_path / "garbled.lyrdb")


def test_command_line_fails_on_markers(tmp_path, capsys):
    gds = make_cases.write("m1_jogged", tmp_path)
    assert rules.main(["--gds", str(gds), "--top", "m1_jogged", "--report", str(tmp_path / "out.lyrdb")]) == 1
    assert "M1.e_run       1" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------
def test_rule_values_are_the_kit_values():
    kit = json.loads(KIT_VALUES.read_text())["drc_rules"]
    deck = dict(re.findall(r"^(\w+)\s*=\s*([0-9.]+)\s*$", rules.DECK.read_text(), re.M))
    assert {key: float(deck[key]) for key in KEYS} == {key: float(kit[key]) for key in KEYS}
