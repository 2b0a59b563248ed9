# ==============================================================================
# design.py
# Reader of the design file
# ==============================================================================
import tomllib
from dataclasses import dataclass
from pathlib import Path

from haavo import ROOT

DESIGN = ROOT / "design" / "amplifier.toml"
KINDS = ("nmos", "pmos")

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
    if "device" not in data or "conditions" not in data:
        raise DesignError(f"design file {path}: needs [conditions] and [device.*] tables")
    data["sizes"] = {role: _size(role, entry, path) for role, entry in data["device"].items()}
    return data


def _size(role, entry, path):
    where = f"design file {path}: device {role}"
    unknown = set(entry) - {"kind", "finger_w", "l", "fingers", "instances", "reason"}
    if unknown:
        raise DesignError(f"{where}: unknown keys {sorted(unknown)}")
    try:
        size = Size(role, entry["kind"], float(entry["finger_w"]), float(entry["l"]), entry["fingers"],
                    entry.get("instances", 1), entry["reason"])
    except KeyError as error:
        raise DesignError(f"{where}: missing {error.args[0]}") from None
    except (TypeError, ValueError):
        raise DesignError(f"{where}: finger_w and l must be numbers") from None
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
