# ==============================================================================
# test_measure_routes.py
# Bench figures against plain ngspice decks
# ==============================================================================
import math
import re
from pathlib import Path

import pytest

from haavo import measure, trim
from haavo.views import spice

# Behavioural stand-in with known figures. The outputs see 10 Mohm each to a
# common-mode reference, the trim code sets a negative conductance of
# code x 1 nS x (1 + 0.5 vod^2) between them, and gm is 20 uS with a second
# pole at 20 MHz. The stage latches first at the outer levels, from code 33,
# while gain and resistance are least at the mid level.
FIXTURE = """* behavioural stand-in of the amplifier
.subckt fixture inp inn outp outn vocm ibias trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] vdd vss
Rsupply  vdd    vss   30k
Rbias    ibias  vss   100k
Gtrim0   vss    code  trim[0]  vss  {1/1.2}
Gtrim1   vss    code  trim[1]  vss  {2/1.2}
Gtrim2   vss    code  trim[2]  vss  {4/1.2}
Gtrim3   vss    code  trim[3]  vss  {8/1.2}
Gtrim4   vss    code  trim[4]  vss  {16/1.2}
Gtrim5   vss    code  trim[5]  vss  {32/1.2}
Rcode    code   vss   1
Ginput   vss    x     inp  inn  1m
Rx       x      vss   1k
Cx       x      vss   7.9577e-12
Goutp    vss    outp  x    vss  20u
Goutn    outn   vss   x    vss  20u
Routp    outp   ref   10meg
Routn    outn   ref   10meg
Bref     ref    vss   v = v(vocm, vss) + 0.01 * v(outp, outn) * v(outp, outn)
Bneg     outn   outp  i = 1n * v(code, vss) * v(outp, outn) * (1 + 0.5 * v(outp, outn) * v(outp, outn))
.ends fixture
"""


# Mismatch sample of the schematic at the trimmed code of tt, with an offset
# of about 1.6 mV
SEED        = 3
SAMPLE_CODE = 24


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def fixture_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fixture")
    netlist = folder / "fixture.spice"
    netlist.write_text(FIXTURE)
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    return netlist, "fixture", trim.trim_and_measure(netlist, models, folder / "bench", cell="fixture")


@pytest.fixture(scope="module")
def amplifier_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("amplifier")
    netlist = folder / "amplifier.spice"
    netlist.write_text(spice.netlist())
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    return netlist, "amplifier", trim.trim_and_measure(netlist, models, folder / "bench")


@pytest.fixture(params=["fixture_run", "amplifier_run"])
def run(request):
    return request.getfixturevalue(request.param)


# ------------------------------------------------------------------------------
# Plain decks
# ------------------------------------------------------------------------------
def plain(folder, netlist, cell, code, vid, elements, control, models=None, swept=False):
    """A deck of its own around the cell, with the inputs held at vid and no servo.
    With swept, the source vsweep sets the input difference instead."""
    bits = measure.bits(code)
    trims = " ".join(f"trim{bit}" for bit in range(measure.BITS))
    text = "\n".join([
        "* second route",
        *(models or measure.kit_models("tt")),
        ".option reltol=1e-6",
        ".temp 27",
        f".include {netlist}",
        "Vsupply  vdd   0     1.2  ac 0",
        "Vmeter   vdd   pin   0",
        "Vocm     vocm  0     0.6",
        "Iref     0     ibias 1u",
        *(f"Vtrim{bit}   trim{bit} 0  {1.2 * value}" for bit, value in enumerate(bits)),
        "Vcm      cm    0     0.35  ac 0",
        *([f"Vsweep   sweep 0     dc {vid:.12e}",
           "Ep       inp   cm    sweep 0  0.5",
           "En       cm    inn   sweep 0  0.5"] if swept else
          [f"Vp       inp   cm    dc {vid / 2:.12e}  ac 0",
           f"Vn       cm    inn   dc {vid / 2:.12e}  ac 0"]),
        "Cp       outp  0     1p",
        "Cn       outn  0     1p",
        f"Xdut     inp inn outp outn vocm ibias {trims} pin 0 {cell}",
        *elements,
        ".control",
        "set numdgt=12",
        *control,
        'echo "bench done"',
        ".endc",
        ".end",
    ])
    folder.mkdir(parents=True, exist_ok=True)
    log = measure.simulate(text, folder, "route", 27.0)
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({measure.NUMBER})$", log)}


@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sample")
    netlist = folder / "amplifier.spice"
    netlist.write_text(spice.netlist())
    models = measure.Models(measure.kit_models("tt", seed=SEED), 27.0, 1.2)
    report = trim.trim_and_measure(netlist, models, folder / "bench", code=SAMPLE_CODE)
    assert report.figures["latched_levels"] == 0 and report.figures["unheld_levels"] == 0
    return netlist, "amplifier", report, folder / "bench"


def mid(report):
    return report.levels[measure.MID]


def test_dc_transfer_gives_the_gain(run, tmp_path):
    netlist, cell, report = run
    vid, step = mid(report).input_diff, 2e-6
    control = [f"alter vp dc = {(vid + step) / 2:.12e}", f"alter vn dc = {(vid + step) / 2:.12e}", "op",
               "let high = v(outp) - v(outn)", "print high",
               f"alter vp dc = {(vid - step) / 2:.12e}", f"alter vn dc = {(vid - step) / 2:.12e}", "op",
               "let low = v(outp) - v(outn)", "print low"]
    values = plain(tmp_path, netlist, cell, report.code, vid, [], control)
    gain = (values["high"] - values["low"]) / (2 * step)
    assert report.figures["gain_mid_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)
    assert report.figures["gain_probe_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)


def test_injected_dc_current_gives_the_resistance(run, tmp_path):
    netlist, cell, report = run
    step = 2e-10
    control = [f"alter itest dc = {step}", "op", "let high = v(outp) - v(outn)", "print high",
               f"alter itest dc = {-step}", "op", "let low = v(outp) - v(outn)", "print low"]
    values = plain(tmp_path, netlist, cell, report.code, mid(report).input_diff, ["Itest outn outp dc 0"], control)
    assert mid(report).rout == pytest.approx((values["high"] - values["low"]) / (2 * step), rel=0.02)


def test_separate_sweep_gives_unity_gain_and_phase_margin(run, tmp_path):
    netlist, cell, report = run
    control = ["alter vp acmag = 0.5", "alter vn acmag = 0.5", "ac dec 100 1 10g",
               "let gain_db = db(v(outp) - v(outn))", "let gain_phase = cph(v(outp) - v(outn))",
               "meas ac crossing when gain_db = 0", "meas ac lag find gain_phase when gain_db = 0",
               "let margin = 180 + lag * 180 / pi", "print crossing margin"]
    values = plain(tmp_path, netlist, cell, report.code, mid(report).input_diff, [], control)
    assert report.figures["ugf_mhz"] == pytest.approx(values["crossing"] / 1e6, rel=0.02)
    assert report.figures["phase_margin_deg"] == pytest.approx(values["margin"], abs=1.0)


def test_ammeter_gives_the_supply_current(run, tmp_path):
    netlist, cell, report = run
    values = plain(tmp_path, netlist, cell, report.code, mid(report).input_diff, [],
                   ["op", "let pin_current = i(vmeter)", "print pin_current"])
    assert mid(report).supply == pytest.approx(values["pin_current"], rel=0.005)
    assert report.figures["supply_ua"] == pytest.approx(max(level.supply for level in report.levels) * 1e6)


# ------------------------------------------------------------------------------
# Offset and rejection of a mismatch sample
# ------------------------------------------------------------------------------
def sample_models():
    return measure.kit_models("tt", seed=SEED)


def frozen(report, folder):
    """The servo at the mid level as fixed sources: its input difference, and
    the small current that its forcing source still carries between the
    outputs. Without that current the output difference of this sample sits
    about 11 mV from the level, and psrr moves by 0.5 dB."""
    log = measure.read(Path(folder) / f"measure_code{report.code:02d}_27C_1.2V.log", "bench log")
    block = log.split(f"level {measure.MID + 1}\n", 1)[1]
    force = float(re.search(rf"(?m)^force = ({measure.NUMBER})$", block)[1])
    return mid(report).input_diff, [f"Ifrozen  outp  outn  dc {force:.12e}"]


def stepped(run, folder, source, centre, step):
    """Output difference at the frozen servo, and its change for a step of one
    source, the input difference included."""
    netlist, cell, report, bench_folder = run
    vid, elements = frozen(report, bench_folder)
    control = ["op", "let held = v(outp) - v(outn)", "print held",
               f"alter {source} dc = {centre + step:.12e}", "op", "let high = v(outp) - v(outn)", "print high",
               f"alter {source} dc = {centre - step:.12e}", "op", "let low = v(outp) - v(outn)", "print low"]
    values = plain(folder, netlist, cell, report.code, vid, elements, control, sample_models(), swept=True)
    return values["held"], (values["high"] - values["low"]) / (2 * step)


def rejection(run, folder, source, centre):
    vid, _ = frozen(run[2], run[3])
    held, gain = stepped(run, folder / "gain", "vsweep", vid, 2e-6)
    _, leak = stepped(run, folder / source, source, centre, 0.01)
    assert abs(held) < 1e-4
    return 20 * math.log10(abs(gain / leak))


def test_open_loop_sweep_gives_the_offset(sample_run, tmp_path):
    netlist, cell, report, _ = sample_run
    control = ["dc vsweep -20m 20m 50u", "let vod = v(outp) - v(outn)", "meas dc crossing when vod = 0",
               "print crossing"]
    values = plain(tmp_path, netlist, cell, report.code, 0.0, [], control, sample_models(), swept=True)
    offset = report.figures["offset_mv"]
    assert abs(offset) > 0.5
    assert offset == pytest.approx(values["crossing"] * 1e3, rel=0.02, abs=0.01)


def test_stepped_supply_gives_the_psrr(sample_run, tmp_path):
    figure = sample_run[2].figures["psrr_db"]
    assert figure == pytest.approx(rejection(sample_run, tmp_path, "vsupply", 1.2), abs=0.2)


def test_stepped_common_mode_gives_the_cmrr(sample_run, tmp_path):
    figure = sample_run[2].figures["cmrr_db"]
    assert figure == pytest.approx(rejection(sample_run, tmp_path, "vcm", measure.INPUT_CM), abs=0.2)


# ------------------------------------------------------------------------------
# Noise floor by hand
# ------------------------------------------------------------------------------
BOLTZMANN = 1.380649e-23

# Devices whose channel noise reaches the output difference as the input
# pair's does, at node X of each side. The top current sources add a few
# percent more and are left out.
NOISY = {"input": ("xinput_p0", "xinput_p1", "xinput_n0", "xinput_n1"),
         "load":  ("xload_lower_p", "xload_lower_n"),
         "cross": ("xcross_p", "xcross_n")}
KINDS = {"input": "pmos", "load": "nmos", "cross": "pmos"}


def thermal_factor(kind):
    """fnto of the kit's low-voltage model card, which scales the channel's
    thermal noise."""
    library = measure.kit_models("tt")[0].split()[1]
    text = measure.read(library.replace("cornerMOSlv.lib", "sg13g2_moslv_parm.lib"), "kit parameters")
    card = re.search(rf"(?is)^\.model\s+sg13g2_lv_{kind}_psp\s.*?(?=^\.model)", text, re.M)
    return float(re.search(rf"(?i)\bfnto\s*=\s*({measure.NUMBER})", card[0])[1])


def channel_noise(gm, gds, factor, temp=27.0):
    """Drain current noise in A^2/Hz of a long channel from its small-signal
    conductances: gamma runs from 2/3 in saturation to 1 at zero drain
    voltage, with gd0 = gm + gds and eta = gds / gd0 in the square law."""
    gd0 = gm + gds
    eta = gds / gd0
    gamma = 2 / 3 * (1 + eta + eta ** 2) / (1 + eta)
    return 4 * BOLTZMANN * (temp + 273.15) * factor * gamma * gd0


def test_hand_noise_of_the_stage_gives_the_white_floor(amplifier_run, tmp_path):
    netlist, cell, report = amplifier_run
    spectrum = measure.run_noise(measure.Models(measure.kit_models("tt"), 27.0, 1.2), netlist, report.code,
                                 tmp_path / "noise")
    floor = measure.noise_figures(*spectrum, report.response)[0]["noise_floor_nv"] * 1e-9

    # conductances at the bench's mid level
    control = ["op"]
    for group, devices in NOISY.items():
        for device in devices:
            name = f"@n.xdut.{device}.nsg13_lv_{KINDS[group]}"
            control += [f"let gm_{device} = {name}[gm]", f"let gds_{device} = {name}[gds]",
                        f"print gm_{device} gds_{device}"]
    values = plain(tmp_path / "op", netlist, cell, report.code, mid(report).input_diff, [], control)

    # Both sides' current noise over one side's input gm
    total = sum(channel_noise(values[f"gm_{device}"], values[f"gds_{device}"], thermal_factor(KINDS[group]))
                for group, devices in NOISY.items() for device in devices)
    side = values["gm_xinput_p0"] + values["gm_xinput_p1"]
    assert 0.7 < total / side ** 2 / floor ** 2 < 1.4


# ------------------------------------------------------------------------------
# Known figures of the stand-in
# ------------------------------------------------------------------------------
def test_stand_in_trims_where_expected(fixture_run):
    _, _, report = fixture_run
    figures = report.figures
    assert (figures["latch_code"], figures["best_code"], figures["trimmed_code"]) == (33, 32, 32 - trim.GUARD)


def test_stand_in_figures(fixture_run):
    _, _, report = fixture_run
    figures = report.figures

    # 10 Mohm a side less code x 1 nS between the outputs, 20 uS of gm
    rout = 1 / (50e-9 - report.code * 1e-9)
    gain = 20 * math.log10(20e-6 * rout)
    assert figures["rout_min_mohm"] == pytest.approx(rout / 1e6, rel=1e-3)
    assert figures["gain_mid_db"] == pytest.approx(gain, abs=0.01)
    assert figures["gain_swing_db"] == pytest.approx(gain, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(40.0, rel=1e-4)
    assert figures["cm_mv_L1"] == pytest.approx(603.6, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(3.6, abs=0.01)

    # One pole at 1 / (2 pi rout 0.5 pF) and one at 20 MHz
    first = 1 / (2 * math.pi * rout * 0.5e-12)
    crossing = 20e6 * math.sqrt((math.sqrt(1 + 4 * (20e-6 / (2 * math.pi * 0.5e-12) / 20e6) ** 2) - 1) / 2)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / 20e6))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["latched_levels"] == 0 and figures["unheld_levels"] == 0

    # the loop-gain probe of a stage with a feedback factor of one gives its open-loop gain
    assert figures["gain_probe_db"] == pytest.approx(gain, abs=0.01)
    assert figures["gain_method_gap_db"] < 0.01


def test_stand_in_outer_level_resistance(fixture_run):
    _, _, report = fixture_run
    outer = 1 / (5e-8 - report.code * 1e-9 * (1 + 1.5 * 0.36))
    assert report.levels[0].rout == pytest.approx(outer, rel=1e-3)
    assert report.levels[6].rout == pytest.approx(outer, rel=1e-3)
