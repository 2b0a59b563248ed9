# ==============================================================================
# trim.py
# Trim codes and the search for the latch code
# ==============================================================================
import math
from dataclasses import dataclass, field

from haavo import measure

LOWEST  = 0
HIGHEST = 2 ** measure.BITS - 1
GUARD   = 4
REACH   = 4


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
@dataclass
class Search:
    latch: int = None
    checked: dict = field(default_factory=dict)
    failure: str = ""
    # The predicted best code, where a prediction started the search
    predicted: int = None

    @property
    def best(self):
        return None if self.latch is None else self.latch - 1

    @property
    def trimmed(self):
        """The predicted code less the guard; without a prediction, the best code found stands in."""
        base = self.best if self.predicted is None else self.predicted
        if base is None or base - GUARD < LOWEST:
            return None
        return base - GUARD

    @property
    def error(self):
        """Predicted best less found best, signed, where both are known."""
        if self.predicted is None or self.best is None:
            return None
        return self.predicted - self.best

    @property
    def measured(self):
        """The code at which the rows are measured, even after a failed search."""
        if self.trimmed is not None:
            return self.trimmed
        if self.latch is not None or self.checked.get(LOWEST):
            return LOWEST
        return HIGHEST


def find_latch(latches, low=LOWEST, high=HIGHEST, start=None, reach=REACH, widen=True, predicted=None):
    """Lowest latching code, with latches(code) rising monotonically. From a start
    code the search walks at most reach codes towards the edge, then, with widen,
    goes on to the end of the range and bisects; without, it reports the miss.
    predicted, the predicted best code, sets the trimmed code."""
    search = Search(predicted=predicted)

    def test(code):
        if code not in search.checked:
            search.checked[code] = bool(latches(code))
        return search.checked[code]

    bracket = _bracket(test, low, high, start, reach)
    if bracket is None or (not widen and start is not None and bracket[1] - bracket[0] > 1):
        search.failure = f"no latch edge within {reach} codes of code {start}"
        return search
    below, above = bracket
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
    """Codes (below, above) around the edge, which is found next to each other
    where the latch code lies within reach codes of the start either way. An
    end of the range is not tested here."""
    if start is None:
        return low, high
    code = min(max(start, low + 1), high - 1)
    if test(code):
        for above in range(code, max(low, code - reach - 1), -1):
            if not test(above - 1):
                return above - 1, above
        return low, max(low, code - reach - 1)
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
    response: tuple = None


def search_figures(search):
    """Codes of a search and its code error, as the bench prints them. The rows
    hold code_error_lsb, the size of the error; code_error_signed_lsb keeps
    its sign."""
    for name in ("latch", "predicted"):
        value = getattr(search, name)
        if value is not None and (isinstance(value, bool) or not isinstance(value, int)):
            raise measure.BenchError(f"the {name} code is {value!r}, not a whole number")

    figures = {}
    for name in ("latch", "best", "predicted", "trimmed"):
        if (value := getattr(search, name)) is not None:
            figures[f"{name}_code"] = value
    if search.error is not None:
        figures["code_error_lsb"]        = abs(search.error)
        figures["code_error_signed_lsb"] = search.error
    return figures


def latch_test(models, netlist, folder, init, cell, temp):
    def latches(candidate):
        levels, _ = measure.run_code(models, netlist, candidate, temp, measure.TRIM_VDD, folder,
                                     full=False, init=init, cell=cell)
        return any(level.latched for level in levels)

    return latches


def offset_and_rejection(levels, log, failed, notes):
    """Offset, psrr and cmrr of a full run. A figure that cannot be measured is
    left out with a note."""
    figures = {}
    try:
        figures["offset_mv"] = measure.offset_mv(levels)
    except measure.BenchError as failure:
        notes.append(f"offset not measured: {failure}")

    # psrr and cmrr
    try:
        rejection = measure.parse_rejection(log)
    except measure.BenchError as failure:
        notes.append(f"psrr and cmrr not measured: {failure}")
        return figures
    spoiled = measure.spoiled(levels, failed)
    for name, source in (("psrr_db", "supply"), ("cmrr_db", "cm")):
        try:
            figures[name] = measure.rejection_db(levels[measure.MID].gain, rejection[source], name, spoiled)
        except measure.BenchError as failure:
            notes.append(str(failure))
    return figures


def trim_and_measure(netlist, models, folder, init=None, cell="amplifier", code=None, search_only=False,
                     trim_temp=measure.TRIM_TEMP, predicted=None):
    """Trim at 27 C and 1.2 V, then measure at the trimmed code at the models' own conditions.
    With predicted, the predicted latch code, the trimmed code follows the prediction and the
    search looks no further than REACH codes either side of it for the true latch code.
    Without, the search bisects the whole range and its best code stands in: for the
    behavioural stand-in of the tests and for studies of the drift, which search at
    another trim_temp."""
    report = Report()
    failed = False
    if code is None:
        test = latch_test(models, netlist, folder, init, cell, trim_temp)
        if predicted is None:
            search = find_latch(test)
        else:
            search = find_latch(test, start=predicted, widen=False, predicted=predicted - 1)
        report.notes.append("codes tried: " + ", ".join(f"{tried} {'latches' if state else 'holds'}"
                                                       for tried, state in sorted(search.checked.items())))
        if search.failure:
            failed = True
            report.notes.append(f"trim search failed: {search.failure}; measured at code {search.measured}")
        report.figures |= search_figures(search)
        code = search.measured
    else:
        report.figures["code"] = code
    report.code = code
    if search_only:
        return report

    levels, response, loop, log = measure.run_code(models, netlist, code, models.temp, models.vdd, folder,
                                                   init=init, cell=cell, with_loop=True)
    report.levels, report.response = levels, response
    figures = measure.figures(levels, response, failed)
    try:
        figures |= measure.loop_figures(loop, figures["gain_mid_db"])
    except measure.BenchError as failure:
        report.notes.append(f"loop-gain probe failed: {failure}")
    figures |= offset_and_rejection(levels, log, failed, report.notes)
    if levels[measure.MID].latched:
        report.notes.append("the mid level latches, so the loop-gain probe compares the size of two gains of a "
                            "latched stage")
    if math.isnan(figures["ugf_mhz"]):
        report.notes.append("the open-loop gain does not cross 1 between 1 Hz and 10 GHz")
    report.figures |= figures
    return report
