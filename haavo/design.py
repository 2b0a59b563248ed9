# ==============================================================================
# design.py
# Reader of the design file
# ==============================================================================
import json
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from haavo import ROOT

DESIGN = ROOT / "design" / "amplifier.toml"
SIZED = ROOT / "build" / "design" / "amplifier.json"
KINDS = ("nmos", "pmos")
CAPACITOR_KINDS = ("cmim",)

# MIM capacitance of the kit's typical models: area in F/um2, edge in F/um
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18

# Narrowest MIM side (MIM.a), and least and largest MIM area (MIM.f, MIM.g, um2)
MIM_MIN = 1.14
MIM_MIN_AREA = 1.3
MIM_MAX_AREA = 5625.0

# Shortest drawn gate and narrowest finger of sg13_lv devices
MIN_L = 0.13
MIN_W = 0.15


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    role: str
    kind: str
    finger_w: float
    l: float
    fingers: int
    instances: int
    reason: str


@dataclass(frozen=True)
class Capacitor:
    role: str
    kind: str
    w: float
    l: float
    reason: str

    @property
    def farads(self):
        return MIM_AREA * self.w * self.l + MIM_EDGE * 2 * (self.w + self.l)


def load(path=DESIGN):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"design file {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path}: {error}") from None
    if not isinstance(data.get("device"), dict) or not isinstance(data.get("conditions"), dict):
        raise DesignError(f"design file {path}: needs [conditions] and [device.*] tables")
    if bad := sorted(role for role, entry in data["device"].items() if not isinstance(entry, dict)):
        raise DesignError(f"design file {path}: device {', '.join(bad)} must be a table")
    data["sizes"] = {role: _size(role, entry, path) for role, entry in data["device"].items()}
    data["capacitors"] = _capacitors(data.get("capacitor", {}), path)
    return data


def _capacitors(entries, path):
    if not isinstance(entries, dict) or not all(isinstance(entry, dict) for entry in entries.values()):
        raise DesignError(f"design file {path}: each capacitor must be a table")
    return {role: _capacitor(role, entry, path) for role, entry in entries.items()}


def _capacitor(role, entry, path):
    where = f"design file {path}: capacitor {role}"
    unknown = set(entry) - {"kind", "w", "l", "reason"}
    if unknown:
        raise DesignError(f"{where}: unknown keys {sorted(unknown)}")
    try:
        capacitor = Capacitor(role, entry["kind"], entry["w"], entry["l"], entry["reason"])
    except KeyError as error:
        raise DesignError(f"{where}: missing {error.args[0]}") from None
    if capacitor.kind not in CAPACITOR_KINDS:
        raise DesignError(f"{where}: kind {capacitor.kind!r} is not one of {', '.join(CAPACITOR_KINDS)}")
    for name in ("w", "l"):
        value = getattr(capacitor, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{where}: {name} must be a number in um, not {value!r}")
        if value < MIM_MIN:
            raise DesignError(f"{where}: {name} {value} is below the kit's least MIM side of {MIM_MIN} um")
    if not MIM_MIN_AREA - 1e-9 <= capacitor.w * capacitor.l <= MIM_MAX_AREA + 1e-9:
        raise DesignError(f"{where}: {capacitor.w} x {capacitor.l} um is outside the kit's MIM area of "
                          f"{MIM_MIN_AREA:g} to {MIM_MAX_AREA:g} um2")
    if not isinstance(capacitor.reason, str) or len(capacitor.reason.split()) < 3:
        raise DesignError(f"{where}: needs a reason of three words or more")
    return replace(capacitor, w=float(capacitor.w), l=float(capacitor.l))


def _size(role, entry, path):
    where = f"design file {path}: device {role}"
    unknown = set(entry) - {"kind", "finger_w", "l", "fingers", "instances", "reason"}
    if unknown:
        raise DesignError(f"{where}: unknown keys {sorted(unknown)}")
    try:
        size = Size(role, entry["kind"], entry["finger_w"], entry["l"], entry["fingers"],
                    entry.get("instances", 1), entry["reason"])
    except KeyError as error:
        raise DesignError(f"{where}: missing {error.args[0]}") from None
    for name in ("finger_w", "l"):
        value = getattr(size, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{where}: {name} must be a number in um, not {value!r}")
    size = replace(size, finger_w=float(size.finger_w), l=float(size.l))
    if not isinstance(size.reason, str):
        raise DesignError(f"{where}: reason must be a string, not {size.reason!r}")
    if size.kind not in KINDS:
        raise DesignError(f"{where}: kind {size.kind!r} is not one of {', '.join(KINDS)}")
    if size.finger_w < MIN_W or size.l < MIN_L:
        raise DesignError(f"{where}: finger_w {size.finger_w} or l {size.l} is below the kit's least size")
    for name in ("fingers", "instances"):
        value = getattr(size, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise DesignError(f"{where}: {name} must be a whole number of 1 or more")
    if len(size.reason.split()) < 3:
        raise DesignError(f"{where}: needs a reason of three words or more")
    return size


def sized(path=SIZED):
    """The sizes that the sizing step wrote, in the form of load()."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"sized design {path}: {error.strerror}; run 'haavo size' first") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"sized design {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("sizes"), dict) or "conditions" not in data:
        raise DesignError(f"sized design {path}: needs conditions and sizes")
    entries = {role: dict(entry) for role, entry in data["sizes"].items()}
    data["device"] = entries
    data["sizes"] = {role: _size(role, entry, path) for role, entry in entries.items()}
    capacitors = {role: dict(entry) for role, entry in data.get("capacitors", {}).items()}
    data["capacitor"] = capacitors
    data["capacitors"] = _capacitors(capacitors, path)
    return data
