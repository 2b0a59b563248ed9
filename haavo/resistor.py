# ==============================================================================
# resistor.py
# rppd resistance from the kit's model cards
# ==============================================================================
import ast
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

from haavo import measure

CORNERS = ("typ", "bcs", "wcs")
CELL    = "rppd"
MODEL   = "res_rppd"

# ------------------------------------------------------------------------------
# r3_cmc parameters
# ------------------------------------------------------------------------------
# The kit must set these on the rppd card, so that a card that lost one fails
# instead of falling back to the r3_cmc default of zero.
REQUIRED = ("rsh", "rc", "tc1", "tc2", "tc1rc")

# Parameters taken from the card, or else from the r3_cmc defaults
MODELLED = (*REQUIRED, "tnom", "xw", "xl", "xlw", "rcw", "tc2rc")

# Parameters with no effect on the low-field resistance at zero body bias:
# velocity saturation, depletion (normalized out of r0 in r3_cmc), parasitic
# capacitance, self-heating, noise and mismatch spreads.
IGNORED = ("level", "ecrit", "ecorn", "dfinf", "dp", "ca", "cp", "gth0", "gtha", "gthp", "gthc", "cth0", "cthp",
           "ctha", "cthc", "kfn", "afn", "bfn", "smm_rsh", "smm_w", "smm_l")


class ResistorError(ValueError):
    pass


def models_folder(kit=measure.KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ResistorError(f"PDK_ROOT is not set, so kit {kit} cannot be found")
    folder = Path(root) / kit / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise ResistorError(f"kit {kit} has no ngspice models under PDK_ROOT ({root})")
    return folder


def r3_source(kit=measure.KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ResistorError(f"PDK_ROOT is not set, so kit {kit} cannot be found")
    return Path(root) / kit / "libs.tech" / "verilog-a" / "r3_cmc" / "r3_cmc.va"


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------
def _read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ResistorError(f"{what} {path}: {error.strerror}") from None


def cards(text):
    """Logical lines of a SPICE file, with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def assignments(card):
    card = re.sub(r"\s*=\s*", "=", card)
    return {name.lower(): value.strip("'\"{}") for name, value in re.findall(r"(\w+)=(\S+)", card)}


def corner_section(library_text, corner, library):
    match = re.search(rf"(?ims)^\.lib\s+res_{corner}\s*$(.*?)^\.endl\s+res_{corner}\b", library_text)
    if not match:
        raise ResistorError(f"{library} has no section res_{corner}")
    parameters, includes = {}, []
    for card in cards(match[1]):
        if re.match(r"(?i)\.param\s", card):
            parameters |= assignments(card[6:])
        elif found := re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", card):
            includes.append(found[1])
    return parameters, includes


def subcircuit(text, cell, where):
    """Parameters of a subcircuit, the parameters of its r3_cmc element and the
    element's model card."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\s+{cell}\b", text)
    if not match:
        raise ResistorError(f"{where} defines no subcircuit {cell}")
    parameters, element, model = {}, None, None
    for card in cards(match[0]):
        words = card.split()
        if re.match(r"(?i)\.param\s", card):
            parameters |= assignments(card[6:])
        elif words[0].lower().startswith("n") and len(words) > 5 and words[5].lower() == MODEL:
            element = assignments(" ".join(words[6:]))
        elif re.match(rf"(?i)\.model\s+{MODEL}\s+r3_cmc\b", card):
            model = assignments(" ".join(words[3:]))
    if element is None or model is None:
        raise ResistorError(f"subcircuit {cell} in {where} has no r3_cmc element of model {MODEL}")
    return parameters, element, model


def r3_defaults(path):
    """Numeric defaults of the r3_cmc model and instance parameters."""
    text = _read(path, "r3_cmc source")
    found = {name.lower(): float(value) for name, value in
             re.findall(rf"(?m)^`[MI]P\w+\(\s*(\w+)\s*,\s*({measure.NUMBER})\s*,", text)}
    if not found:
        raise ResistorError(f"r3_cmc source {path} declares no parameters")
    return found


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Gt: operator.gt,
             ast.Lt: operator.lt, ast.GtE: operator.ge, ast.LtE: operator.le, ast.Eq: operator.eq,
             ast.NotEq: operator.ne}


class Scope:
    """Parameter expressions resolved by name on demand."""

    def __init__(self, expressions, where):
        self.expressions = dict(expressions)
        self.where = where
        self.values = {}

    def __getitem__(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            raise ResistorError(f"{self.where}: no parameter {name}")
        self.values[name] = None
        value = self.evaluate(self.expressions[name], name)
        self.values[name] = value
        return value

    def evaluate(self, text, name="expression"):
        try:
            tree = ast.parse(text.replace("^", "**"), mode="eval")
        except SyntaxError:
            raise ResistorError(f"{self.where}: {name} = {text} cannot be read") from None
        return float(self._node(tree.body, name, text))

    def _node(self, node, name, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            if self.values.get(node.id.lower(), 0.0) is None:
                raise ResistorError(f"{self.where}: {name} depends on itself")
            return self[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.left, name, text), self._node(node.right, name, text))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.operand, name, text))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](self._node(node.left, name, text),
                                                      self._node(node.comparators[0], name, text)))
        raise ResistorError(f"{self.where}: {name} = {text} is not a plain arithmetic expression")


# ------------------------------------------------------------------------------
# Resistance
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Rppd:
    corner: str
    subcircuit: dict
    element: dict
    model: dict
    defaults: dict
    where: str

    def scope(self, width, length, bends=0):
        """Parameters of one instance, width and length in um."""
        if not width > 0 or not length > 0:
            raise ResistorError(f"rppd needs a positive width and length, not {width!r} by {length!r} um")
        if isinstance(bends, bool) or not isinstance(bends, int) or bends < 0:
            raise ResistorError(f"bends must be a whole number of 0 or more, not {bends!r}")
        return Scope(self.subcircuit | {"w": f"{width * 1e-6!r}", "l": f"{length * 1e-6!r}", "b": str(bends)},
                     self.where)

    def parameter(self, name, scope=None):
        """A model parameter of the card, or else its r3_cmc default."""
        scope = scope or self.scope(1.0, 1.0)
        if name in self.model:
            return scope.evaluate(self.model[name], name)
        if name in REQUIRED:
            raise ResistorError(f"{self.where}: the {MODEL} card has no {name}")
        if name not in self.defaults:
            raise ResistorError(f"{self.where}: {name} is neither on the {MODEL} card nor an r3_cmc parameter")
        return self.defaults[name]

    def element_value(self, name, scope):
        if name in self.element:
            return scope.evaluate(self.element[name], name)
        if name not in self.defaults:
            raise ResistorError(f"{self.where}: the r3_cmc element sets no {name} and r3_cmc has no default for it")
        return self.defaults[name]

    @property
    def sheet(self):
        return self.parameter("rsh")

    def end_resistance(self, width):
        """Resistance of one contact at tnom, ohm."""
        scope = self.scope(width, 1.0)
        return self.parameter("rc", scope) + self.parameter("rcw", scope) / (self.element_value("w", scope) * 1e6)

    def resistance(self, width, length, temp, bends=0):
        """Low-field resistance at zero body bias, ohm, width and length in um."""
        scope = self.scope(width, length, bends)
        value = {name: self.parameter(name, scope) for name in MODELLED}
        drawn_w = self.element_value("w", scope) * 1e6
        drawn_l = self.element_value("l", scope) * 1e6
        contacts = [self.element_value(name, scope) for name in ("c1", "c2")]
        multiplier = self.element_value("m", scope)

        ends = sum(contact > 0 for contact in contacts)
        effective_w = drawn_w + value["xw"]
        effective_l = drawn_l + 0.5 * ends * (value["xl"] + value["xlw"] / drawn_w)
        delta = temp - value["tnom"]
        body = value["rsh"] * effective_l / effective_w * (1 + delta * (value["tc1"] + delta * value["tc2"]))
        end = value["rc"] + value["rcw"] / drawn_w
        terminals = sum(end / contact for contact in contacts if contact > 0 and end > 0)
        terminals *= 1 + delta * (value["tc1rc"] + delta * value["tc2rc"])
        return (body + terminals) / multiplier


def load(corner, kit=measure.KIT, folder=None, source=None):
    """rppd data of one RES corner, read from cornerRES.lib and the file it includes."""
    if corner not in CORNERS:
        raise ResistorError(f"no RES corner {corner!r}; the kit has {', '.join(CORNERS)}")
    folder = Path(folder) if folder else models_folder(kit)
    library = folder / "cornerRES.lib"
    corner_parameters, includes = corner_section(_read(library, "kit library"), corner, library)
    for include in includes:
        path = folder / include
        text = _read(path, "kit model file")
        if re.search(rf"(?im)^\.subckt\s+{CELL}\b", text):
            break
    else:
        raise ResistorError(f"section res_{corner} of {library} includes no subcircuit {CELL}")
    where = f"{CELL} of res_{corner} ({path.name})"
    parameters, element, model = subcircuit(text, CELL, path)
    if unknown := sorted(set(model) - set(MODELLED) - set(IGNORED)):
        raise ResistorError(f"{where}: the {MODEL} card sets {', '.join(unknown)}, which the resistance does not model")
    return Rppd(corner, corner_parameters | parameters, element, model, r3_defaults(source or r3_source(kit)), where)


# ------------------------------------------------------------------------------
# Direct operating point, for comparison
# ------------------------------------------------------------------------------
def simulate(width, length, temp, corner, folder, volts=0.1, kit=measure.KIT):
    """Resistance of one kit rppd instance from an ngspice operating point,
    body at ground and one end driven volts above it."""
    library = models_folder(kit) / "cornerRES.lib"
    lines = [f"* direct {CELL} operating point at res_{corner}", "", f".lib {library} res_{corner}",
             f".temp {temp:g}", "", f"Vr top 0 {volts:g}", "Vm bottom 0 0",
             f"xr top bottom 0 {CELL} w={width:g}u l={length:g}u m=1 b=0",
             "", ".control", "op", "print i(vm)", 'echo "bench done"', ".endc", ".end", ""]
    try:
        log = measure.simulate("\n".join(lines), folder, "rppd", temp)
    except measure.BenchError as error:
        raise ResistorError(str(error)) from None
    match = re.search(rf"(?m)^\s*i\(vm\)\s*=\s*({measure.NUMBER})\s*$", log)
    if not match:
        raise ResistorError(f"ngspice printed no i(vm); see {folder}")
    return volts / float(match[1])


# ------------------------------------------------------------------------------
# Figures for the model report
# ------------------------------------------------------------------------------
def summary():
    lines = []
    for corner in CORNERS:
        device = load(corner)
        lines.append(f"res_{corner}: rsh = {device.sheet:g} ohm/sq, end = {device.end_resistance(1.0) * 1.0:g} ohm um, "
                     f"tc1 = {device.parameter('tc1'):g} /K, tc2 = {device.parameter('tc2'):g} /K2, "
                     f"tc1rc = {device.parameter('tc1rc'):g} /K, tc2rc = {device.parameter('tc2rc'):g} /K2, "
                     f"tnom = {device.parameter('tnom'):g} C, xw = {device.parameter('xw'):g} um")
    return lines


if __name__ == "__main__":
    for line in summary():
        print(line)
