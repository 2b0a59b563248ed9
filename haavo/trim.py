# ==============================================================================
# trim.py
# Trim codes and the search for the latch code
# ==============================================================================
import math
from dataclasses import dataclass, field
from pathlib import Path

from haavo import measure

LOWEST  = 0
HIGHEST = 2 ** measure.BITS - 1
GUARD   = 2
REACH   = 4


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
@dataclass
class Search:
    latch: int = None
    checked: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def best(self):
        return None if self.latch is None else self.latch - 1

    @property
    def predicted(self):
        # The best code stands in until haavo predicts one
        return self.best

    @property
    def trimmed(self):
        if self.predicted is None or self.predicted - GUARD < LOWEST:
            return None
        return self.predicted - GUARD

    @property
    def measured(self):
        """The code at which the rows are measured, even after a failed search."""
        if self.trimmed is not None:
            return self.trimmed
        if self.latch is not None or self.checked.get(LOWEST):
            return LOWEST
        return HIGHEST


def find_latch(latches, low=LOWEST, high=HIGHEST, start=None, reach=REACH):
    """Lowest latching code, with latches(code) rising monotonically. From a start
    code the search walks at most reach codes towards the edge, then widens once
    to the end of the range and bisects."""
    search = Search()

    def test(code):
        if code not in search.checked:
            search.checked[code] = bool(latches(code))
        return search.checked[code]

    below, above = _bracket(test, low, high, start, reach)
    if below == low and test(low):
        search.failure = f"code {low} already latches"
        return search
    if above == high and not test(high):
        search.failure = f"code {high} does not latch"
        return search

    while above - below > 1:
        middle = (below + above) // 2
        if test(middle):
            above = middle
        else:
            below = middle
    search.latch = above

    if above < high and not test(above + 1):
        search.failure = f"code {above + 1} does not latch, although code {above} does"
    elif search.trimmed is None:
        search.failure = f"latch code {above} leaves no code below it for the guard of {GUARD}"
    return search


def _bracket(test, low, high, start, reach):
    """Codes (below, above) around the edge. An end of the range is not tested here."""
    if start is None:
        return low, high
    code = min(max(start, low + 1), high - 1)
    if test(code):
        for above in range(code, max(low, code - reach), -1):
            if not test(above - 1):
                return above - 1, above
        return low, max(low, code - reach)
    for below in range(code, min(high, code + reach)):
        if test(below + 1):
            return below, below + 1
    return min(high, code + reach), high


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
@dataclass
class Report:
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    code: int = None
    levels: list = field(default_factory=list)


def latch_test(models, netlist, folder, init, cell, temp):
    def latches(candidate):
        levels, _ = measure.run_code(models, netlist, candidate, temp, measure.TRIM_VDD, folder,
                                     full=False, init=init, cell=cell)
        return any(level.latched for level in levels)

    return latches


def trim_and_measure(netlist, models, folder, init=None, cell="amplifier", code=None, search_only=False,
                     trim_temp=measure.TRIM_TEMP, start_netlist=None):
    """Trim at 27 C and 1.2 V, then measure at the trimmed code at the models' own conditions.
    Studies of the latch code's drift search at another trim_temp. With start_netlist
    (the schematic), its latch code found by bisection starts the search of netlist."""
    report = Report()
    failed = False
    if code is None:
        start = None
        if start_netlist:
            # The schematic's devices are drawn in another order, so a mismatch
            # sample there is another sample: start from the nominal one.
            first = find_latch(latch_test(models.nominal(), start_netlist, Path(folder) / "start", init, cell, trim_temp))
            start = first.latch
            report.notes.append(f"search starts at code {start}, the nominal latch code of {start_netlist}"
                                if start is not None else f"no start code from {start_netlist}: {first.failure}")
        search = find_latch(latch_test(models, netlist, folder, init, cell, trim_temp), start=start)
        report.notes.append("codes tried: " + ", ".join(f"{tried} {'latches' if state else 'holds'}"
                                                       for tried, state in sorted(search.checked.items())))
        if search.failure:
            failed = True
            report.notes.append(f"trim search failed: {search.failure}; measured at code {search.measured}")
        for name in ("latch", "best", "predicted", "trimmed"):
            if (value := getattr(search, name)) is not None:
                report.figures[f"{name}_code"] = value
        code = search.measured
    else:
        report.figures["code"] = code
    report.code = code
    if search_only:
        return report

    levels, response = measure.run_code(models, netlist, code, models.temp, models.vdd, folder, init=init, cell=cell)
    report.levels = levels
    figures = measure.figures(levels, response, failed)
    if math.isnan(figures["ugf_mhz"]):
        report.notes.append("the open-loop gain does not cross 1 between 1 Hz and 10 GHz")
    report.figures |= figures
    return report
