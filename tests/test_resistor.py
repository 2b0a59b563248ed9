# ==============================================================================
# test_resistor.py
# rppd resistance against ngspice, and its failures
# ==============================================================================
import shutil

import pytest

from haavo import resistor
from haavo.resistor import ResistorError, Scope

# Width and length in um and temperature in C, off the nominal temperature
POINTS = {
    "typ": (2.0, 20.0, 43.0),
    "bcs": (1.0, 10.0, -31.0),
    "wcs": (0.5, 7.0, 112.0),
}
LIMIT = 1e-5


# ------------------------------------------------------------------------------
# Resistance against ngspice
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", sorted(POINTS))
def test_resistance_matches_ngspice(tmp_path, corner):
    width, length, temp = POINTS[corner]
    simulated = resistor.simulate(width, length, temp, corner, tmp_path)
    found = resistor.load(corner).resistance(width, length, temp)
    error = found / simulated - 1
    assert abs(error) < LIMIT, f"res_{corner} {width:g}/{length:g} um at {temp:g} C: {found:.2f} against " \
                               f"{simulated:.2f} ohm ({error:+.4%})"


def test_resistance_at_tnom_is_sheet_and_ends():
    device = resistor.load("typ")
    tnom = device.parameter("tnom")
    width, length = 2.0, 20.0
    xw = device.parameter("xw")
    effective_w = width + 0.006 + xw
    expected = device.sheet * length / effective_w + 2 * device.end_resistance(width)
    assert device.resistance(width, length, tnom) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("first, second", [(-40.0, 125.0), (125.0, -40.0)])
def test_resistance_follows_tc1_and_tc2(first, second):
    device = resistor.load("typ")
    tnom = device.parameter("tnom")
    body = device.sheet * 100.0 / (10.0 + 0.006 + device.parameter("xw"))
    ends = 2 * device.end_resistance(10.0)
    tc1, tc2, tc1rc = (device.parameter(name) for name in ("tc1", "tc2", "tc1rc"))

    def expected(temp):
        delta = temp - tnom
        return body * (1 + tc1 * delta + tc2 * delta ** 2) + ends * (1 + tc1rc * delta)

    change = device.resistance(10.0, 100.0, second) - device.resistance(10.0, 100.0, first)
    assert change == pytest.approx(expected(second) - expected(first), rel=1e-9)


# ------------------------------------------------------------------------------
# Parameters read from the kit
# ------------------------------------------------------------------------------
@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(resistor.models_folder() / name, folder / name)
    return folder


def edit(path, old, new, after=""):
    """Replaces the first old after the text after, which keeps an edit of
    resistors_mod.lib inside the rppd subcircuit."""
    text = path.read_text()
    start = text.index(after)
    assert old in text[start:], old
    path.write_text(text[:start] + text[start:].replace(old, new, 1))


def test_sheet_resistance_comes_from_the_corner_file(models):
    edit(models / "cornerRES.lib", ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 312.5")
    assert resistor.load("typ", folder=models).sheet == 312.5
    assert resistor.load("bcs", folder=models).sheet == resistor.load("bcs").sheet


def test_missing_sheet_resistance_fails(models):
    edit(models / "cornerRES.lib", "  .param rsh_rppd  = 260.0\n", "")
    with pytest.raises(ResistorError, match="no parameter rsh_rppd"):
        resistor.load("typ", folder=models).resistance(1.0, 10.0, 27.0)


@pytest.mark.parametrize("line, name", [("+tc1=170e-6\n", "tc1"), ("+tc2=0.4e-6\n", "tc2"),
                                        ("+tc1rc=-950e-6\n", "tc1rc"), ("+rc=rz\n", "rc")])
def test_missing_model_parameter_fails(models, line, name):
    edit(models / "resistors_mod.lib", line, "", after=".subckt rppd")
    with pytest.raises(ResistorError, match=f"has no {name}"):
        resistor.load("typ", folder=models).resistance(1.0, 10.0, 27.0)


def test_missing_end_resistance_expression_fails(models):
    edit(models / "resistors_mod.lib", "+rzspec=35e-6\n", "", after=".subckt rppd")
    with pytest.raises(ResistorError, match="no parameter rzspec"):
        resistor.load("typ", folder=models).resistance(1.0, 10.0, 27.0)


def test_unmodelled_card_parameter_fails(models):
    edit(models / "resistors_mod.lib", "+tc1rc=-950e-6\n", "+tc1rc=-950e-6\n+tc1w=1e-6\n",
         after=".subckt rppd")
    with pytest.raises(ResistorError, match="tc1w"):
        resistor.load("typ", folder=models)


def test_missing_r3_source_fails(models, tmp_path):
    with pytest.raises(ResistorError, match="r3_cmc source"):
        resistor.load("typ", folder=models, source=tmp_path / "r3_cmc.va")


def test_missing_section_and_file_fail(models):
    with pytest.raises(ResistorError, match="no RES corner"):
        resistor.load("tt", folder=models)
    edit(models / "cornerRES.lib", ".LIB res_wcs\n", ".LIB res_wcs_old\n")
    with pytest.raises(ResistorError, match="no section res_wcs"):
        resistor.load("wcs", folder=models)
    (models / "resistors_mod.lib").unlink()
    with pytest.raises(ResistorError, match="resistors_mod.lib"):
        resistor.load("typ", folder=models)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ResistorError, match="nokit"):
        resistor.load("typ", kit="nokit")
    with pytest.raises(ResistorError, match="nokit"):
        resistor.simulate(1.0, 10.0, 27.0, "typ", tmp_path, kit="nokit")


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------
def test_expressions_by_hand():
    scope = Scope({"w": "2e-6", "l": "5e-6", "b": "1", "kappa": "2", "ps": "1e-6", "weff": "w+0.5e-6",
                   "leff": "(b+1)*l+(2/kappa*weff+ps)*b", "postsim": "0", "rz": "35e-6/w-(postsim>0)*4e-6/w"},
                  "by hand")
    assert scope["leff"] == pytest.approx(13.5e-6, rel=1e-12)
    assert scope["rz"] == pytest.approx(17.5, rel=1e-12)


@pytest.mark.parametrize("expressions, reason", [
    ({"a": "b+1", "b": "a*2"}, "depends on itself"),
    ({"a": "exp(1)"}, "not a plain arithmetic"),
    ({"a": "1+"}, "cannot be read"),
    ({"a": "c"}, "no parameter c"),
])
def test_bad_expression_fails(expressions, reason):
    with pytest.raises(ResistorError, match=reason):
        Scope(expressions, "by hand")["a"]
