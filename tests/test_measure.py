# ==============================================================================
# test_measure.py
# Parsers and figures of the open-loop bench
# ==============================================================================
import math

import numpy as np
import pytest

from haavo import measure
from haavo.measure import BenchError, Level


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def log_text(full=True):
    lines = []
    for index, outp in enumerate(measure.LEVELS, 1):
        lines.append(f"level {index}")
        values = {"rout": 1.5e7}
        if full:
            values |= {"out_p": outp, "out_n": 1.2 - outp, "in_diff": 1e-4, "supply": 4e-5,
                       "gain_re": 2000.0, "gain_im": -1.0}
        lines += [f"{name} = {value:.10e}" for name, value in values.items()]
    lines.append("bench done")
    return "\n".join(lines)


def test_levels_are_read_in_order():
    levels = measure.parse_levels(log_text())
    assert [level.outp for level in levels] == list(measure.LEVELS)
    assert levels[0].rout == 1.5e7
    assert levels[6].gain == complex(2000.0, -1.0)
    assert levels[2].cm == pytest.approx(0.6)


def test_search_log_needs_only_rout():
    levels = measure.parse_levels(log_text(full=False), full=False)
    assert [level.rout for level in levels] == [1.5e7] * 7


@pytest.mark.parametrize("word", ["nan", "inf", "1.2e+07,3.0e+00", "****", ""])
def test_garbled_value_fails(word):
    lines = log_text().split("\n")
    at = lines.index("level 3") + 1
    name = lines[at].split(" = ")[0]
    lines[at] = f"{name} = {word}"
    with pytest.raises(BenchError):
        measure.parse_levels("\n".join(lines))


def test_missing_value_fails():
    lines = [line for line in log_text().split("\n") if not line.startswith("gain_im")]
    with pytest.raises(BenchError, match="lacks gain_im"):
        measure.parse_levels("\n".join(lines))


def test_missing_level_fails():
    text = log_text()
    cut = text.index("level 7")
    with pytest.raises(BenchError, match="6 output levels"):
        measure.parse_levels(text[:cut])


def test_empty_log_fails():
    with pytest.raises(BenchError):
        measure.parse_levels("")


def test_repeated_value_fails():
    text = log_text().replace("level 2\n", "level 2\nrout = 1.0e+06\n")
    with pytest.raises(BenchError, match="twice"):
        measure.parse_levels(text)


def test_levels_in_any_order_are_sorted():
    blocks = log_text().replace("bench done", "").split("level ")[1:]
    text = "".join("level " + block for block in reversed(blocks)) + "bench done"
    levels = measure.parse_levels(text)
    assert [level.outp for level in levels] == list(measure.LEVELS)


def test_repeated_level_fails():
    text = log_text().replace("level 2\n", "level 3\n", 1)
    with pytest.raises(BenchError, match="level 3 twice"):
        measure.parse_levels(text)


def search_log(routs):
    return "\n".join(f"level {level}\nrout = {rout:.10e}" for level, rout in routs) + "\nbench done"


def test_search_may_stop_at_a_latching_level():
    levels = measure.parse_levels(search_log([(4, 2e7), (3, 1e7), (5, -3.0)]), full=False)
    assert [level.outp for level in levels] == [0.5, 0.6, 0.7]
    assert levels[2].latched


def test_search_stopping_without_latching_fails():
    with pytest.raises(BenchError, match="3 output levels"):
        measure.parse_levels(search_log([(4, 2e7), (3, 1e7), (5, 3.0)]), full=False)


def test_full_run_may_not_stop_early():
    text = search_log([(4, -2e7)])
    with pytest.raises(BenchError):
        measure.parse_levels(text)


def test_unpinned_level_fails():
    text = log_text().replace("out_p = 3.0000000000e-01", "out_p = 3.1000000000e-01")
    with pytest.raises(BenchError, match="did not pin"):
        measure.parse_levels(text)


@pytest.mark.parametrize("bad, reason", [
    ("Error: no such vector rout", "failed"),
    ("Note: Transient op started", "failed"),
    ("simulation(s) aborted", "failed"),
])
def test_log_with_failure_fails(bad, reason):
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + bad + "\nbench done\n"
    with pytest.raises(BenchError, match=reason):
        measure.check_log(text, 27.0)


def test_log_must_reach_the_end():
    with pytest.raises(BenchError, match="stopped"):
        measure.check_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 27.0)


def test_log_at_another_temperature_fails():
    text = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nbench done\n"
    with pytest.raises(BenchError, match="not 27"):
        measure.check_log(text, 27.0)
    measure.check_log(text, 125.0)


@pytest.mark.parametrize("ran, reason", [
    ((27, -40, 125), None),
    ((125, -40, 27), None),
    ((27, -40), "not 27, -40, 125"),
    ((27, -40, 125, 85), "not 27, -40, 125"),
])
def test_table_log_needs_every_temperature(ran, reason):
    text = "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in ran) + "tables done\n"
    if reason is None:
        measure.check_log(text, (27.0, -40.0, 125.0), marker="tables done")
    else:
        with pytest.raises(BenchError, match=reason):
            measure.check_log(text, (27.0, -40.0, 125.0), marker="tables done")


def test_table_log_needs_its_own_marker():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nbench done\n"
    with pytest.raises(BenchError, match="stopped"):
        measure.check_log(text, (27.0,), marker="tables done")


# ------------------------------------------------------------------------------
# Response files
# ------------------------------------------------------------------------------
def write_response(path, frequency, response):
    rows = [f" {f:.10e}  {r.real:.10e} {r.imag:.10e} " for f, r in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")
    return path


def two_poles(frequency, gain=1000.0, first=1e4, second=2e7):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_response_is_read(tmp_path):
    frequency = np.logspace(0, 10, 201)
    path = write_response(tmp_path / "r.txt", frequency, two_poles(frequency))
    read_frequency, read_response = measure.parse_response(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_response, two_poles(frequency), rtol=1e-9)


@pytest.mark.parametrize("text, reason", [
    ("1 2 3\n4 5\n", "columns"),
    ("1 2 3\n2 x 3\n", "not a number"),
    ("1 2 3\n2 nan 3\n", "not finite"),
    ("1 2 3\n", "holds 1"),
    ("", "holds 0"),
    ("2 1 0\n1 1 0\n", "rising"),
])
def test_garbled_response_fails(tmp_path, text, reason):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        measure.parse_response(path)


def test_missing_response_fails(tmp_path):
    with pytest.raises(BenchError):
        measure.parse_response(tmp_path / "absent.txt")


def test_unity_gain_of_two_poles():
    frequency = np.logspace(0, 10, 401)
    crossing, margin = measure.unity_gain(frequency, two_poles(frequency))

    # |A| = 1 where f sqrt(1 + (f / 20 MHz)^2) = 1000 x 10 kHz
    exact = 2e7 * math.sqrt((math.sqrt(1 + 4 * (1e7 / 2e7) ** 2) - 1) / 2)
    assert crossing == pytest.approx(exact, rel=2e-3)
    lag = math.degrees(math.atan(exact / 1e4) + math.atan(exact / 2e7))
    assert margin == pytest.approx(180 - lag, abs=0.1)


def test_unity_gain_of_an_inverting_stage_counts_from_180():
    frequency = np.logspace(0, 10, 401)
    _, margin = measure.unity_gain(frequency, -two_poles(frequency))
    _, plain = measure.unity_gain(frequency, two_poles(frequency))
    assert margin == pytest.approx(plain, abs=1e-6)


def test_no_crossing_gives_none():
    frequency = np.logspace(0, 10, 201)
    assert measure.unity_gain(frequency, two_poles(frequency, gain=0.5)) is None
    assert measure.unity_gain(frequency, two_poles(frequency, gain=1e9, second=1e12)) is None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def levels_with(gains=None, routs=None, cms=None, input_diff=1e-4):
    gains = gains or [1000.0] * 7
    routs = routs or [2e7] * 7
    cms = cms or [0.6] * 7
    found = []
    for outp, gain, rout, cm in zip(measure.LEVELS, gains, routs, cms):
        out_n = 1.2 - outp
        shift = cm - 0.6
        found.append(Level(outp, rout, outp + shift, out_n + shift, input_diff, 4.2e-5, complex(gain, -3.0)))
    return found


def response():
    frequency = np.logspace(0, 10, 201)
    return frequency, two_poles(frequency)


def db(gain):
    return 20 * math.log10(abs(complex(gain, -3.0)))


@pytest.mark.parametrize("gains", [
    [300.0, 800.0, 1500.0, 2000.0, 1500.0, 800.0, 600.0],
    [600.0, 800.0, 1500.0, 2000.0, 1500.0, 800.0, 300.0],
])
def test_gain_swing_is_the_least_gain(gains):
    values = measure.figures(levels_with(gains=gains), response())
    assert values["gain_swing_db"] == pytest.approx(db(300.0))
    assert values["gain_mid_db"] == pytest.approx(db(2000.0))


@pytest.mark.parametrize("routs", [
    [1e7, 3e7, 5e7, 9e7, 5e7, 3e7, 2e7],
    [2e7, 3e7, 5e7, 9e7, 5e7, 3e7, 1e7],
])
def test_rout_min_is_the_least_resistance_in_megohm(routs):
    values = measure.figures(levels_with(routs=routs), response())
    assert values["rout_min_mohm"] == pytest.approx(10.0)


@pytest.mark.parametrize("cms", [
    [0.590, 0.595, 0.6, 0.6, 0.6, 0.604, 0.607],
    [0.607, 0.604, 0.6, 0.6, 0.6, 0.595, 0.590],
])
def test_common_mode_error_is_the_largest(cms):
    values = measure.figures(levels_with(cms=cms), response())
    assert values["cm_error_mv"] == pytest.approx(10.0)
    assert [values[f"cm_mv_L{index}"] for index in range(1, 8)] == pytest.approx([1e3 * cm for cm in cms])


def test_just_latched_level_fails_every_gain():
    routs = [2e7, 2e7, 2e7, 2e7, 2e7, 2e7, -1.0]
    values = measure.figures(levels_with(routs=routs), response())
    assert values["latched_levels"] == 1
    assert values["rout_min_mohm"] == pytest.approx(-1e-6)
    assert values["gain_mid_db"] == pytest.approx(-db(1000.0))
    assert values["gain_swing_db"] == pytest.approx(-db(1000.0))


def test_just_positive_resistance_keeps_gains():
    routs = [2e7, 2e7, 2e7, 2e7, 2e7, 2e7, 1.0]
    values = measure.figures(levels_with(routs=routs), response())
    assert values["latched_levels"] == 0
    assert values["rout_min_mohm"] == pytest.approx(1e-6)
    assert values["gain_mid_db"] == pytest.approx(db(1000.0))


def test_zero_resistance_counts_as_latched():
    values = measure.figures(levels_with(routs=[0.0] + [2e7] * 6), response())
    assert values["latched_levels"] == 1
    assert values["gain_mid_db"] < 0


def test_failed_search_fails_every_gain():
    values = measure.figures(levels_with(), response(), failed=True)
    assert values["gain_mid_db"] == pytest.approx(-db(1000.0))
    assert values["gain_swing_db"] == pytest.approx(-db(1000.0))
    assert values["supply_ua"] > 0
    assert values["ugf_mhz"] > 0


def test_unheld_level_fails_every_gain():
    values = measure.figures(levels_with(input_diff=0.3), response())
    assert values["unheld_levels"] == 7
    assert values["gain_mid_db"] < 0


def test_failed_gain_below_one_stays_negative():
    values = measure.figures(levels_with(gains=[0.5] * 7), response(), failed=True)
    assert values["gain_mid_db"] == pytest.approx(-abs(db(0.5)))


def test_zero_gain_fails():
    levels = levels_with()
    levels[0] = Level(0.3, 2e7, 0.3, 0.9, 1e-4, 4.2e-5, complex(0.0, 0.0))
    with pytest.raises(BenchError, match="gain at output 0.3 V"):
        measure.figures(levels, response())


def test_supply_current_is_positive():
    values = measure.figures(levels_with(), response())
    assert values["supply_ua"] == pytest.approx(42.0)


@pytest.mark.parametrize("highest", [0, 6])
def test_supply_current_is_the_highest_over_levels(highest):
    levels = levels_with()
    levels[highest] = Level(levels[highest].outp, 2e7, levels[highest].out_p, levels[highest].out_n, 1e-4, 5.1e-5,
                            complex(1000.0, -3.0))
    assert measure.figures(levels, response())["supply_ua"] == pytest.approx(51.0)


@pytest.mark.parametrize("index", [0, measure.MID])
def test_reversed_supply_current_fails(index):
    levels = levels_with()
    levels[index] = Level(levels[index].outp, 2e7, levels[index].out_p, levels[index].out_n, 0.0, -4.2e-5,
                          complex(1000.0, 0.0))
    with pytest.raises(BenchError, match="out of the vdd pin"):
        measure.figures(levels, response())


def test_latched_mid_level_fails_the_crossing():
    routs = [2e7, 2e7, 2e7, -5e6, 2e7, 2e7, 2e7]
    values = measure.figures(levels_with(routs=routs), response())
    assert values["ugf_mhz"] < 0 and values["phase_margin_deg"] < 0


def test_latched_outer_level_keeps_the_crossing():
    routs = [-5e6, 2e7, 2e7, 2e7, 2e7, 2e7, 2e7]
    values = measure.figures(levels_with(routs=routs), response())
    assert values["ugf_mhz"] > 0 and values["phase_margin_deg"] > 0


def test_no_crossing_prints_nan():
    frequency = np.logspace(0, 10, 201)
    values = measure.figures(levels_with(), (frequency, two_poles(frequency, gain=0.5)))
    assert math.isnan(values["ugf_mhz"]) and math.isnan(values["phase_margin_deg"])


# ------------------------------------------------------------------------------
# Models and deck
# ------------------------------------------------------------------------------
HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 125
.param vdd=1.14
"""


def test_header_gives_models_and_conditions(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    models = measure.read_header(path)
    assert (models.temp, models.vdd) == (125.0, 1.14)
    assert models.lines == ("* tt", ".lib /kit/cornerMOSlv.lib mos_tt", ".option seed=1")


@pytest.mark.parametrize("text, reason", [
    (HEADER.replace(".temp 125\n", ""), "one .temp"),
    (HEADER + ".temp 27\n", "one .temp"),
    (HEADER.replace(".param vdd=1.14\n", ""), "one .param vdd"),
    (HEADER.replace(".temp 125", ".temp hot"), "not a number"),
    (HEADER.replace(".lib /kit/cornerMOSlv.lib mos_tt\n", ""), "no models"),
])
def test_bad_header_fails(tmp_path, text, reason):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        measure.read_header(path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(BenchError):
        measure.read_header(tmp_path / "header.spice")


def test_kit_models_name_the_section():
    lines = measure.kit_models("ss")
    assert lines[0].endswith("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss")
    assert lines[1].endswith("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ")
    assert lines[2] == ".option seed=1"
    assert measure.kit_models("ff", seed=7)[0].endswith(" mos_ff_mismatch")
    assert measure.kit_models("ff", seed=7)[1].endswith(" cap_typ_mismatch")
    assert measure.kit_models("ff", seed=7)[2] == ".option seed=7"


def test_capacitor_corner_is_named():
    assert measure.kit_models("ss", capacitors="bcs")[1].endswith("cornerCAP.lib cap_bcs")
    assert measure.kit_models("ss", seed=2, capacitors="wcs")[1].endswith("cornerCAP.lib cap_wcs_mismatch")
    with pytest.raises(BenchError, match="capacitor corner"):
        measure.kit_models("ss", capacitors="nokit")


def test_unknown_process_fails():
    with pytest.raises(BenchError, match="unknown process"):
        measure.kit_models("nokit")


def test_kit_models_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="cornerMOSlv.lib"):
        measure.kit_models("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT"):
        measure.kit_models("tt")


def test_seed_zero_fails():
    with pytest.raises(BenchError, match="seed"):
        measure.kit_models("tt", seed=0)


PORTS = "inp inn outp outn vocm ibias trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] vdd vss"


def test_instance_follows_the_port_order(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt amplifier vdd vss trim[5] trim[4] trim[3]\n+ trim[2] trim[1] trim[0] outn outp inn inp vocm ibias\n.ends\n")
    assert measure.instance(path) == "Xdut vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 outn outp inn inp vocm ibias amplifier"


def test_instance_reads_escaped_brackets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".SUBCKT amplifier " + PORTS.replace("[", "\\[").replace("]", "\\]") + "\n.ends\n")
    assert "trim0 trim1" in measure.instance(path)


@pytest.mark.parametrize("ports, reason", [
    (PORTS.replace(" vocm", ""), "ports"),
    (PORTS + " vbias", "ports"),
])
def test_instance_with_other_ports_fails(tmp_path, ports, reason):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt amplifier {ports}\n.ends\n")
    with pytest.raises(BenchError, match=reason):
        measure.instance(path)


def test_instance_of_absent_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt other {PORTS}\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit amplifier"):
        measure.instance(path)
    with pytest.raises(BenchError):
        measure.instance(tmp_path / "absent.spice")


def test_decks_differ_only_in_values(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt amplifier {PORTS}\n.ends\n")
    models = measure.Models((".lib /kit/cornerMOSlv.lib mos_tt_mismatch", ".option seed=3"), 125.0, 1.14)
    first = measure.deck(models, path, 5, 27.0, 1.2, False, "a.response").split("\n")
    second = measure.deck(models, path, 58, 125.0, 1.14, True, "b.response").split("\n")
    changed = [(one, two) for one, two in zip(first, second) if one != two]
    assert len(first) == len(second)
    assert all(one.split()[0] in (".temp", ".param", "wrdata") for one, _ in changed)
    assert ".param bit0=1 bit1=0 bit2=1 bit3=0 bit4=0 bit5=0" in first


def test_code_outside_the_dac_fails():
    with pytest.raises(BenchError, match="outside"):
        measure.bits(64)
    with pytest.raises(BenchError, match="outside"):
        measure.bits(-1)


@pytest.mark.parametrize("error, spoiled", [(0.0199, False), (0.0201, True), (-0.0199, False), (-0.0201, True)])
def test_common_mode_limit_spoils_every_gain(error, spoiled):
    cms = [0.6] * 7
    cms[0] = 0.6 + error
    values = measure.figures(levels_with(cms=cms), response())
    assert values["cm_missed_levels"] == int(spoiled)
    assert (values["gain_mid_db"] < 0) == spoiled and (values["gain_swing_db"] < 0) == spoiled
    assert values["cm_error_mv"] == pytest.approx(abs(error) * 1e3)


def test_missing_common_mode_spoils_every_gain():
    levels = levels_with()
    levels[2] = Level(levels[2].outp, 2e7, math.nan, levels[2].out_n, 1e-4, 4.2e-5, complex(1000.0, -3.0))
    values = measure.figures(levels, response())
    assert values["cm_missed_levels"] == 1 and values["gain_mid_db"] < 0
    assert math.isnan(values["cm_error_mv"])


# ------------------------------------------------------------------------------
# Loop-gain probe
# ------------------------------------------------------------------------------
LOOP = {"loop_vod": 1e-9, "loop_input_cm": 0.35, "loop_output_cm": 0.6, "loop_re": 1000.0, "loop_im": 0.0}


@pytest.mark.parametrize("offset, holds", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False), (-1.001e-3, False)])
def test_loop_input_common_mode_just_inside_and_outside_1_mv(offset, holds):
    loop = LOOP | {"loop_input_cm": measure.INPUT_CM + offset}
    if holds:
        assert measure.loop_figures(loop, 60.0)["gain_probe_db"] == pytest.approx(60.0)
    else:
        with pytest.raises(measure.BenchError, match="open-loop bench's 350 mV"):
            measure.loop_figures(loop, 60.0)


@pytest.mark.parametrize("open_loop, gap", [(59.0, 1.0), (61.0, 1.0), (-61.0, 1.0), (60.0, 0.0)])
def test_gap_is_the_size_of_the_difference_either_way(open_loop, gap):
    assert measure.loop_figures(LOOP, open_loop)["gain_method_gap_db"] == pytest.approx(gap)


def test_loop_gain_of_a_complex_value():
    figures = measure.loop_figures(LOOP | {"loop_re": 600.0, "loop_im": 800.0}, 60.0)
    assert figures["gain_probe_db"] == pytest.approx(60.0)


@pytest.mark.parametrize("text, message", [
    ("loop_vod = 1e-9\nloop_input_cm = 0.35\n", "lacks the loop-gain probe's loop_output_cm"),
    ("".join(f"{name} = 1\n" for name in measure.LOOP_NAMES) + "loop_re = 2\n", "loop_re twice"),
    ("".join(f"{name} = {'x' if name == 'loop_im' else 1}\n" for name in measure.LOOP_NAMES), "not a number"),
])
def test_missing_or_garbled_loop_values_fail(text, message):
    with pytest.raises(measure.BenchError, match=message):
        measure.parse_loop(text)


def test_zero_loop_gain_fails():
    with pytest.raises(measure.BenchError, match="cannot be compared"):
        measure.loop_figures(LOOP | {"loop_re": 0.0}, 60.0)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("input_diff", [1.5e-3, -1.5e-3])
def test_offset_is_the_held_mid_level_input_in_millivolts(input_diff):
    assert measure.offset_mv(levels_with(input_diff=input_diff)) == pytest.approx(input_diff * 1e3)


def test_offset_of_a_latched_mid_level_fails():
    routs = [2e7, 2e7, 2e7, -5e6, 2e7, 2e7, 2e7]
    with pytest.raises(BenchError, match="mid level latches"):
        measure.offset_mv(levels_with(routs=routs))


def test_offset_of_an_unheld_mid_level_fails():
    with pytest.raises(BenchError, match="not held"):
        measure.offset_mv(levels_with(input_diff=0.3))


# ------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------
REJECTION = "from_supply_re = 0.2\nfrom_supply_im = -0.1\nfrom_cm_re = 0.03\nfrom_cm_im = 0.04\n"


def test_rejection_run_is_read():
    assert measure.parse_rejection(REJECTION) == {"supply": complex(0.2, -0.1), "cm": complex(0.03, 0.04)}


@pytest.mark.parametrize("text, message", [
    (REJECTION.replace("from_cm_im = 0.04\n", ""), "lacks the rejection run's from_cm_im"),
    (REJECTION.replace("0.03", "x"), "not a number"),
    (REJECTION.replace("0.03", "nan"), "not finite"),
    (REJECTION + "from_supply_re = 0.2\n", "from_supply_re twice"),
    ("", "lacks"),
])
def test_missing_or_garbled_rejection_values_fail(text, message):
    with pytest.raises(BenchError, match=message):
        measure.parse_rejection(text)


def test_rejection_is_the_gain_over_the_leak():
    assert measure.rejection_db(complex(3000.0, -40.0), complex(0.06, 0.08), "psrr_db") == pytest.approx(
        20 * math.log10(abs(complex(3000.0, -40.0)) / 0.1))


def test_spoiled_rejection_is_negative():
    assert measure.rejection_db(1000.0, 0.01, "cmrr_db", spoiled=True) == pytest.approx(-100.0)


def test_leak_above_the_gain_gives_a_negative_rejection():
    assert measure.rejection_db(1000.0, 2000.0, "cmrr_db") == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("leak, resolved", [(1.01e-4, True), (0.99e-4, False), (0.0, False)])
def test_rejection_just_inside_and_outside_the_resolution(leak, resolved):
    if resolved:
        assert measure.rejection_db(1000.0, leak, "psrr_db") == pytest.approx(139.9, abs=0.1)
    else:
        with pytest.raises(BenchError, match="psrr_db not measured: .* not resolved"):
            measure.rejection_db(1000.0, leak, "psrr_db")


@pytest.mark.parametrize("gain, leak", [(0.0, 0.1), (1000.0, complex(math.nan, 0.0)), (complex(math.inf, 0), 0.1)])
def test_rejection_of_a_broken_gain_fails(gain, leak):
    with pytest.raises(BenchError, match="not measured"):
        measure.rejection_db(gain, leak, "psrr_db")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
NOISE_FREQUENCY = np.logspace(0, 8, 81)


def flat_response(gain=1000.0):
    frequency = np.logspace(0, 10, 201)
    return frequency, np.full(len(frequency), complex(0.0, gain))


def flicker_density(frequency, floor=30e-9, corner=50e3, rise=20e6):
    """Input density of a floor with a flicker corner, rising again above
    rise, as the gain's second pole makes it."""
    return floor * np.sqrt(1 + corner / frequency) * np.sqrt(1 + (frequency / rise) ** 2)


def write_noise(path, frequency, density):
    path.write_text("".join(f" {f:.10e}  {value:.10e} \n" for f, value in zip(frequency, density)))
    return path


def test_noise_spectrum_is_read(tmp_path):
    density = flicker_density(NOISE_FREQUENCY)
    frequency, onoise = measure.parse_noise(write_noise(tmp_path / "n.txt", NOISE_FREQUENCY, density))
    assert np.allclose(frequency, NOISE_FREQUENCY) and np.allclose(onoise, density, rtol=1e-9)


@pytest.mark.parametrize("text, reason", [
    ("1 2e-6\n10 1e-6 3\n100 1e-7\n", "columns"),
    ("1 2e-6\n10 x\n100 1e-7\n", "not a number"),
    ("1 2e-6\n10 nan\n100 1e-7\n", "not finite"),
    ("1 2e-6\n10 0\n100 1e-7\n", "not positive"),
    ("1 2e-6\n10 -1e-6\n100 1e-7\n", "not positive"),
    ("10 2e-6\n1 1e-6\n100 1e-7\n", "rising"),
    ("1 2e-6\n10 1e-6\n", "holds 2"),
    ("", "holds 0"),
])
def test_garbled_noise_spectrum_fails(tmp_path, text, reason):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        measure.parse_noise(path)


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(BenchError, match="noise"):
        measure.parse_noise(tmp_path / "absent.txt")


def test_output_noise_is_referred_by_the_differential_gain():
    onoise = flicker_density(NOISE_FREQUENCY) * 1000.0
    density = measure.input_noise(NOISE_FREQUENCY, onoise, flat_response(1000.0))
    assert np.allclose(density, flicker_density(NOISE_FREQUENCY), rtol=1e-9)


def test_noise_outside_the_response_fails():
    frequency = np.logspace(0, 11, 12)
    with pytest.raises(BenchError, match="outside the response"):
        measure.input_noise(frequency, np.ones(12), flat_response())


def test_noise_figures_of_a_known_spectrum():
    values, notes = measure.noise_figures(NOISE_FREQUENCY, flicker_density(NOISE_FREQUENCY) * 1000.0,
                                          flat_response(1000.0))
    assert notes == []
    assert values["noise_1k_nv"] == pytest.approx(30 * math.sqrt(1 + 50), rel=1e-6)

    # The least density lies at 2 MHz, where flicker noise and the rise add
    # 3.5 % in power, so the corner is found about 7 % low.
    assert values["noise_floor_nv"] == pytest.approx(30.0 * math.sqrt(1.035), rel=1e-3)
    assert 45.0 < values["flicker_corner_khz"] < 50.0


def test_noise_without_1_khz_fails():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(BenchError, match="does not reach 1000 Hz"):
        measure.noise_figures(frequency, flicker_density(frequency) * 1000.0, flat_response(1000.0))


def test_still_falling_noise_keeps_1_khz_and_leaves_out_the_floor():
    values, notes = measure.noise_figures(NOISE_FREQUENCY, flicker_density(NOISE_FREQUENCY, rise=1e12) * 1000.0,
                                          flat_response(1000.0))
    assert set(values) == {"noise_1k_nv"}
    assert "still falls" in notes[0]


def test_flat_noise_has_no_flicker_corner():
    density = flicker_density(NOISE_FREQUENCY, corner=1e-3)
    with pytest.raises(BenchError, match="within twice the floor"):
        measure.flicker_corner(NOISE_FREQUENCY, density)


@pytest.mark.parametrize("density, least", [
    ([9.0, 4.0, 3.0, 5.0, 2.0, 6.0], 4),
    ([9.0, 4.0, 2.0, 5.0, 3.0, 6.0], 2),
])
def test_white_floor_is_the_least_density(density, least):
    frequency = np.logspace(0, 5, 6)
    assert measure.white_floor(frequency, np.array(density)) == (density[least], frequency[least])


def test_deck_of_the_noise_run_holds_the_mid_level(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt amplifier {PORTS}\n.ends\n")
    models = measure.Models((".lib /kit/cornerMOSlv.lib mos_tt",), 27.0, 1.2)
    text = measure.deck(models, path, 24, 27.0, 1.2, 4, "n.spectrum", solver=measure.NOISE_SOLVERS[0])
    assert f"foreach level {measure.MID + 1}\n" in text
    options = [line for line in text.split("\n") if line.startswith(".option")]
    assert ".param full=4" in text and not any("klu" in line for line in options)
    with pytest.raises(BenchError, match="not 0, 1, 2, 3 or 4"):
        measure.deck(models, path, 24, 27.0, 1.2, 5)
