# ==============================================================================
# klayout_lvs.py
# The kit's KLayout LVS of the amplifier layout
# ==============================================================================
import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from haavo import BUILD

DECK     = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
LAYOUT   = BUILD / "layout" / "amplifier.gds"
NETLIST  = BUILD / "netlist" / "amplifier.cdl"
FOLDER   = BUILD / "checks" / "klayout_lvs"
TOP      = "amplifier"
# The deck takes about 4 s on this block, so only a hung run reaches this.
TIMEOUT  = 900
MATCHED  = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


class LvsError(RuntimeError):
    pass


@dataclass
class Result:
    match: bool
    devices: int = 0
    nets: int = 0
    pins: int = 0
    mismatches: list = field(default_factory=list)

    def lines(self):
        verdict = "match" if self.match else f"mismatch, {len(self.mismatches)} items"
        yield f"kit LVS: {verdict}; {self.devices} devices, {self.nets} nets, {self.pins} pins compared"
        yield from (f"  {item}" for item in self.mismatches)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def deck(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / DECK
    if not path.is_file():
        raise LvsError(f"the kit's LVS deck is missing: {path}")
    return path


def run(layout=LAYOUT, netlist=NETLIST, folder=FOLDER, top=TOP, pdk_root=None):
    """Runs the kit's deck in deep mode with its default simplification and
    returns the comparison read back from its database."""
    script = deck(pdk_root)
    for path, what in ((layout, "layout"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise LvsError(f"the {what} is missing: {path}")
    if shutil.which("klayout") is None:
        raise LvsError("the klayout binary, which the kit's deck calls, is not on the PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, str(script), f"--layout={Path(layout).resolve()}",
               f"--netlist={Path(netlist).resolve()}", f"--run_dir={folder.resolve()}", f"--topcell={top}",
               "--run_mode=deep"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LvsError(f"the kit's LVS did not finish in {TIMEOUT} s") from error
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LvsError(f"the kit's LVS ended with exit code {done.returncode}; see {folder / 'run.log'}")
    return read(folder / f"{top}.lvsdb", folder / f"{top}.log", top)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def verdict(log):
    """The deck's own verdict, from its log: True for a match."""
    log = Path(log)
    if not log.is_file():
        raise LvsError(f"the kit's LVS log is missing: {log}")
    text = log.read_text(errors="replace")
    found = [MATCHED in text, MISMATCH in text]
    if found.count(True) != 1:
        raise LvsError(f"the kit's LVS log gives no single verdict: {log}")
    return found[0]


def read(lvsdb, log, top=TOP):
    """The comparison of the top cell, item by item, which must agree with
    the deck's own verdict."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise LvsError(f"the kit's LVS database is missing: {lvsdb}")
    said = verdict(log)
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise LvsError(f"the kit's LVS database cannot be read: {error}") from error
    xref = lvs.xref()
    if xref is None:
        raise LvsError(f"the kit's LVS database holds no comparison: {lvsdb}")

    pairs = [pair for pair in xref.each_circuit_pair()
             if pair.first() is not None and pair.first().name.lower() == top.lower()]
    if len(pairs) != 1:
        raise LvsError(f"the kit's LVS database has no layout circuit {top}")
    pair = pairs[0]
    result = Result(match=pair.status() == db.NetlistCrossReference.Match)
    if pair.second() is None:
        result.mismatches.append(f"circuit {top}: no schematic circuit")
    kinds = (("device", xref.each_device_pair), ("net", xref.each_net_pair), ("pin", xref.each_pin_pair))
    for kind, pairs_of in kinds:
        for item in pairs_of(pair):
            setattr(result, kind + "s", getattr(result, kind + "s") + 1)
            if item.status() != db.NetlistCrossReference.Match:
                result.mismatches.append(f"{kind} {_name(item.first())} / {_name(item.second())}: {item.status()}")
    if result.mismatches:
        result.match = False
    if said != result.match:
        raise LvsError(f"the kit's LVS log says {'match' if said else 'mismatch'}, its database the opposite")
    if result.match and result.devices == 0:
        raise LvsError("the kit's LVS compared no device")
    return result


def _name(item):
    return "-" if item is None else item.expanded_name()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haavo.checks.klayout_lvs",
                                     description="Runs the kit's KLayout LVS on the amplifier's layout.")
    parser.add_argument("--layout", default=str(LAYOUT))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        result = run(args.layout, args.netlist, args.folder)
    except LvsError as error:
        print(f"kit LVS: error: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(line)
    return 0 if result.match else 1


if __name__ == "__main__":
    sys.exit(main())
