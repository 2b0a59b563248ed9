# ==============================================================================
# rules.py
# Runs the own KLayout layout rules on a GDS
# ==============================================================================
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

from haavo import BUILD, ROOT

DECK    = ROOT / "rules" / "layout_rules.drc"
LAYOUT  = BUILD / "layout" / "amplifier.gds"
REPORT  = BUILD / "checks" / "rules" / "layout_rules.lyrdb"
TIMEOUT = 1800
METALS  = range(1, 6)
RULES   = ("LU.b_portion",
           *(f"M{number}.e_run" for number in METALS),
           *(f"M{number}.f_run" for number in METALS))


class RulesError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run and report
# ------------------------------------------------------------------------------
def run(gds, report, top="amplifier"):
    """Marker count of each rule on the cell top of gds, with the report at report."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RulesError("klayout is not on the PATH")
    gds, report = Path(gds), Path(report)
    if not gds.is_file():
        raise RulesError(f"no layout at {gds}")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise RulesError(f"klayout took more than {TIMEOUT} s on {gds}") from error
    if done.returncode != 0:
        lines = (done.stderr + done.stdout).splitlines()
        said = [line for line in lines if line.startswith("ERROR")] or lines[-3:]
        raise RulesError(f"klayout exited with {done.returncode} on {gds}: {' / '.join(said)}")
    if not report.is_file():
        raise RulesError(f"klayout wrote no report at {report}")
    return counts(report)


def counts(report):
    """Marker count of each rule in a report, which must hold exactly the rules in RULES."""
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise RulesError(f"cannot read {report}: {error}") from error

    found = {}
    for category in database.each_category():
        name = category.name()
        if name in found:
            raise RulesError(f"{report}: category {name} appears twice")
        found[name] = sum(1 for _ in database.each_item_per_category(category.rdb_id()))
    missing = [rule for rule in RULES if rule not in found]
    unexpected = sorted(set(found) - set(RULES))
    if missing:
        raise RulesError(f"{report}: no category for {', '.join(missing)}")
    if unexpected:
        raise RulesError(f"{report}: unexpected category {', '.join(unexpected)}")
    return {rule: found[rule] for rule in RULES}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haavo.checks.rules",
                                     description="Runs the own layout rules on the amplifier layout.")
    parser.add_argument("--gds", type=Path, default=LAYOUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--top", default="amplifier")
    args = parser.parse_args(argv)

    try:
        found = run(args.gds, args.report, args.top)
    except RulesError as error:
        print(f"layout rules failed: {error}", file=sys.stderr)
        return 1
    for rule, count in found.items():
        print(f"{rule:<14} {count}")
    markers = sum(found.values())
    print(f"markers: {markers}, report at {args.report}")
    return 1 if markers else 0


if __name__ == "__main__":
    sys.exit(main())
