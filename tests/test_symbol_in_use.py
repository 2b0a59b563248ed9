# ==============================================================================
# test_symbol_in_use.py
# Amplifier symbol in an xschem testbench, against the trim bench
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from haavo import ROOT, circuit, measure
from haavo.views import xschem

CASES     = ROOT / "tests" / "cases" / "xschem"
TESTBENCH = CASES / "amplifier_tb.sch"
RCFILE    = CASES / "xschemrc"
NETLIST   = ROOT / "build" / "netlist" / "amplifier.spice"

# Trimmed code of benches/trim.py at tt, 27 C and 1.2 V on build/netlist/amplifier.spice.
# The trim ties of the testbench are drawn for this code.
CODE = 24

GAIN_LIMIT_DB   = 0.1
XSCHEM_TIMEOUT  = 60
NGSPICE_TIMEOUT = 120
BENCH_TIMEOUT   = 300


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_xschem(folder, rcfile=RCFILE):
    """Xschem's netlist of the testbench, run as haavo/views/xschem.py runs it
    but with the testbench's own rcfile."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")

    # Xschem writes its settings under HOME, so each run has a HOME of its own
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    output = folder / f"{TESTBENCH.stem}.spice"
    environment = dict(os.environ, HOME=str(home), PWD=str(folder), PDK_ROOT=root, PDK=measure.KIT)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder), str(TESTBENCH)]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"xschem ran longer than {XSCHEM_TIMEOUT} s on {TESTBENCH}")
    (folder / "xschem.log").write_text(done.stdout + done.stderr)

    if done.returncode != 0:
        pytest.fail(f"xschem exited with {done.returncode}; see {folder / 'xschem.log'}")
    if not output.is_file():
        pytest.fail(f"xschem wrote no {output.name}; see {folder / 'xschem.log'}")

    # xschem netlists an instance of a symbol it cannot find as a comment
    text = output.read_text()
    if missing := re.findall(r"(?m)^\*\s*(\S+) -\s+(\S+)\s+IS MISSING", text):
        pytest.fail(f"xschem found no symbol for {', '.join(' '.join(pair) for pair in missing)}; see {output}")
    return text


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    measure.kit_init(folder)
    environment = dict(os.environ, PDK=measure.KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran longer than {NGSPICE_TIMEOUT} s on {deck}")
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)

    measure.check_log(log, measure.TRIM_TEMP, str(folder / "ngspice.log"), marker="testbench done")
    if done.returncode != 0:
        pytest.fail(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")
    return log


def start_bench(folder, *options):
    command = [sys.executable, str(ROOT / "benches" / "trim.py"), "--netlist", str(NETLIST), "--process", "tt",
               "--temp", f"{measure.TRIM_TEMP:g}", "--vdd", f"{measure.TRIM_VDD:g}", "--dir", str(folder), *options]
    return subprocess.Popen(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"), stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def printed(text, name, where):
    """The one value that a run printed as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        pytest.fail(f"{where} printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        pytest.fail(f"{where} printed {name} = {found[0]}, which is not a number")
    if not math.isfinite(value):
        pytest.fail(f"{where} printed {name} = {found[0]}")
    return value


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def joined(text):
    return re.sub(r"\n\+", " ", text)


def instance_nets(text, name="x1"):
    lines = [line.split() for line in joined(text).splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        pytest.fail(f"testbench netlist has {len(lines)} instance lines {name}")
    if lines[0][-1] != xschem.CELL or any("=" in word for word in lines[0]):
        pytest.fail(f"unparsed instance line: {' '.join(lines[0])}")
    return lines[0][1:-1]


def subcircuit(text):
    """Subcircuit block of the amplifier, and the schematic xschem took it from."""
    blocks = re.findall(rf"(?ms)^\*\* sch_path: (\S+)\n(\.subckt {xschem.CELL} .*?^\.ends)$", joined(text))
    if len(blocks) != 1:
        pytest.fail(f"testbench netlist has {len(blocks)} subcircuits {xschem.CELL}")
    return blocks[0]


def intended_nets(code):
    """Nets of the testbench at each subcircuit port, in port order."""
    ties = {f"trim[{bit}]": "vdd" if value else "GND" for bit, value in enumerate(measure.bits(code))}
    return [ties.get(port, "GND" if port == "vss" else port) for port in circuit.PORTS]


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("testbench")
    return folder, run_xschem(folder)


@pytest.fixture(scope="module")
def simulated(netlisted):
    folder, _ = netlisted
    return run_ngspice(folder, folder / f"{TESTBENCH.stem}.spice")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Trim bench output at CODE, and of its own trim search, run side by side."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run python3 -m haavo views")
    runs = {"code": start_bench(tmp_path_factory.mktemp("bench_code"), "--code", str(CODE)),
            "search": start_bench(tmp_path_factory.mktemp("bench_search"))}
    outputs = {}
    try:
        for name, process in runs.items():
            outputs[name], _ = process.communicate(timeout=BENCH_TIMEOUT)
            if process.returncode != 0:
                pytest.fail(f"trim bench ({name}) exited with {process.returncode}:\n{outputs[name]}")
    except subprocess.TimeoutExpired:
        pytest.fail(f"trim bench ran longer than {BENCH_TIMEOUT} s")
    finally:
        for process in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    return outputs


# ------------------------------------------------------------------------------
# Symbol in the testbench
# ------------------------------------------------------------------------------
def test_testbench_places_the_project_symbol(netlisted):
    _, text = netlisted
    assert instance_nets(text) == intended_nets(CODE)

    # The subcircuit is xschem's netlist of xschem/amplifier.sch, and it must be
    # the amplifier that the trim bench includes.
    path, block = subcircuit(text)
    assert os.path.realpath(path) == os.path.realpath(xschem.FOLDER / f"{xschem.CELL}.sch")
    assert xschem.compare(block, NETLIST.read_text()) == []


def test_trim_bench_still_trims_to_the_code(bench):
    assert printed(bench["search"], "trimmed_code", "trim bench") == CODE


def test_gain_matches_the_trim_bench(simulated, bench):
    assert printed(bench["code"], "code", "trim bench") == CODE

    # servo holds both outputs at mid-output
    out_diff = printed(simulated, "out_diff", "testbench")
    out_cm = (printed(simulated, "out_p", "testbench") + printed(simulated, "out_n", "testbench")) / 2
    assert abs(out_diff) < 1e-6
    assert abs(out_cm - measure.VOCM) <= measure.CM_LIMIT

    testbench_db = printed(simulated, "gain_mid_db", "testbench")
    bench_db = printed(bench["code"], "gain_mid_db", "trim bench")
    assert abs(testbench_db - bench_db) <= GAIN_LIMIT_DB, \
        f"testbench {testbench_db:.4f} dB, trim bench {bench_db:.4f} dB at code {CODE}"


# ------------------------------------------------------------------------------
# Swapped symbol
# ------------------------------------------------------------------------------
def test_swapped_symbol_changes_the_instance_line(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    shutil.copy(xschem.FOLDER / f"{xschem.CELL}.sch", library)
    lines = (xschem.FOLDER / f"{xschem.CELL}.sym").read_text().split("\n")
    outp, outn = (next(index for index, line in enumerate(lines) if f"{{name={port} " in line)
                  for port in ("outp", "outn"))
    lines[outp:outp + 3], lines[outn:outn + 3] = lines[outn:outn + 3], lines[outp:outp + 3]
    swapped = "\n".join(lines)
    (library / f"{xschem.CELL}.sym").write_text(swapped)

    # the copy goes ahead of the project library
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(f"source {RCFILE}\nset XSCHEM_LIBRARY_PATH \"{library}:$XSCHEM_LIBRARY_PATH\"\n")
    text = run_xschem(tmp_path, rcfile)

    nets = instance_nets(text)
    assert nets != intended_nets(CODE)
    assert nets[2:4] == ["outn", "outp"]
    with pytest.raises(xschem.XschemError, match="pins run inp inn outn outp"):
        xschem.check_symbol(swapped)

    # xschem writes the subcircuit ports in the same swapped order, so the
    # testbench still simulates, while the project netlist's ports differ
    path, block = subcircuit(text)
    assert os.path.realpath(path) == os.path.realpath(library / f"{xschem.CELL}.sch")
    assert any(difference.startswith("subcircuit") for difference in xschem.compare(block, NETLIST.read_text()))
