# ==============================================================================
# circuit.py
# Device list of the folded negative-resistance amplifier
# ==============================================================================
from dataclasses import dataclass

from haavo import design as design_file

BITS = 6
PORTS = ["inp", "inn", "outp", "outn", "vocm", "ibias", *(f"trim[{bit}]" for bit in range(BITS)), "vdd", "vss"]
REFERENCES = ("top_copy", "replica_multiplier", "ibias_copy")
GROUPS = ("input", "tail", "load", "top", "cross", "dac", "dac_switch", "cm", "bias", "logic")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    finger_w: float
    l: float
    fingers: int
    d: str
    g: str
    s: str
    b: str
    group: str

    @property
    def w(self):
        return round(self.finger_w * self.fingers, 6)

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"


@dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float
    plus: str
    minus: str
    farads: float
    model: str = "cap_cmim"


def capacitors(design=None):
    """MIM capacitors, top plate (plus) first. The common-mode loop's Miller
    capacitors run from each output to cmfb, with the bottom plate on cmfb."""
    design = design or design_file.sized()
    found = []
    comp = design.get("capacitors", {}).get("cm_comp")
    if comp is not None:
        for side in ("p", "n"):
            found.append(Capacitor(f"cm_comp_{side}", comp.w, comp.l, f"out{side}", "cmfb", comp.farads))
    return found


def devices(design=None):
    design = design or design_file.sized()
    sizes = design["sizes"]
    found = []

    def add(role, name, group, d, g, s, fingers=None):
        size = sizes.get(role)
        if size is None:
            raise design_file.DesignError(f"design file has no device.{role}")
        body = "vss" if size.kind == "nmos" else "vdd"
        found.append(Device(name, size.kind, size.finger_w, size.l, fingers or size.fingers, d, g, s, body, group))

    def repeated(role, name, group, d, g, s):
        count = sizes[role].instances if role in sizes else 1
        for index in range(count):
            add(role, f"{name}{index}" if count > 1 else name, group, d, g, s)

    # bias
    add("bias_diode", "bias_diode", "bias", "ibias", "ibias", "vss")
    add("bias_mirror", "bias_mirror", "bias", "vbp", "ibias", "vss")
    add("pbias_lower", "pbias_lower", "bias", "pbx", "vbp", "vdd")
    add("pbias_upper", "pbias_upper", "bias", "vbp", "vbp", "pbx")

    # reference of the DAC
    dac = design.get("dac", {})
    reference = dac.get("reference", "replica_multiplier")
    if reference not in REFERENCES:
        raise design_file.DesignError(f"dac reference {reference!r} is not one of {', '.join(REFERENCES)}")
    if reference == "top_copy":
        # a copy of the top source from vbp, reference_fingers wide, so the DAC follows the top current
        fingers = dac.get("reference_fingers", 1)
        add("top_lower", "ref_top_lower", "bias", "rtx", "vbp", "vdd", fingers=fingers)
        add("top_upper", "ref_top_upper", "bias", "rtc", "vbp", "rtx", fingers=fingers)

        # cascoded NMOS mirror into the DAC diode, so the mirror's drain
        # follows the diode's and not the supply
        add("ref_cascode", "ref_cascode_diode", "bias", "rtc", "rtc", "rtd")
        add("ref_diode", "ref_diode", "bias", "rtd", "rtd", "vss")
        add("ref_mirror", "ref_mirror", "bias", "rtm", "rtd", "vss")
        add("ref_cascode", "ref_cascode", "bias", "vbt", "rtc", "rtm")
    elif reference == "ibias_copy":
        add("ref_mirror", "ref_mirror", "bias", "vbt", "ibias", "vss")
    else:
        # beta multiplier whose resistor is a replica of the lower load device,
        # gate at cmfb like the load
        add("track_diode", "track_diode", "bias", "tna", "tna", "vss")
        add("track_ratio", "track_ratio", "bias", "vbt", "tna", "tns")
        add("track_replica", "track_replica", "bias", "tns", "cmfb", "vss")
        add("track_mirror", "track_mirror", "bias", "tna", "vbt", "vdd")

        # start-up of the multiplier: su rises while tna is low and pulls vbt down
        add("start_load", "start_load", "bias", "su", "vbp", "vdd")
        add("start_sense", "start_sense", "bias", "su", "tna", "vss")
        add("start_kick", "start_kick", "bias", "vbt", "su", "vss")

    # input pair and tail
    add("tail_lower", "tail_lower", "tail", "tx", "vbp", "vdd")
    add("tail_upper", "tail_upper", "tail", "tail", "vbp", "tx")
    repeated("input", "input_p", "input", "xn", "inp", "tail")
    repeated("input", "input_n", "input", "xp", "inn", "tail")

    # load, top source and cross-coupled pair
    sides = (("p", "n"), ("n", "p"))
    for side, _ in sides:
        add("load_lower", f"load_lower_{side}", "load", f"x{side}", "cmfb", "vss")
        add("load_upper", f"load_upper_{side}", "load", f"out{side}", "cmfb", f"x{side}")
    for side, _ in sides:
        add("top_lower", f"top_lower_{side}", "top", f"t{side}", "vbp", "vdd")
        add("top_upper", f"top_upper_{side}", "top", f"out{side}", "vbp", f"t{side}")
    for side, other in sides:
        add("cross", f"cross_{side}", "cross", f"x{side}", f"x{other}", "ccs")

    # trim DAC
    repeated("dac_diode", "dac_diode", "dac", "vbt", "vbt", "vdd")
    for index in range(dac.get("base_count", 0)):
        add("dac_unit", f"dac_base{index}", "dac", "ccs", "vbt", "vdd", fingers=dac.get("base_fingers", 1))
    for bit in range(BITS):
        for unit in range(2 ** bit):
            add("dac_unit", f"dac_bit{bit}_{unit}", "dac", f"dbit{bit}", "vbt", "vdd")
    for bit in range(BITS):
        add("dac_switch", f"dac_switch{bit}", "dac_switch", "ccs", f"trimb{bit}", f"dbit{bit}")
    for bit in range(BITS):
        add("logic_p", f"logic_p{bit}", "logic", f"trimb{bit}", f"trim[{bit}]", "vdd")
        add("logic_n", f"logic_n{bit}", "logic", f"trimb{bit}", f"trim[{bit}]", "vss")

    # common-mode loop
    for side in ("p", "n"):
        add("cm_sense_n", f"cm_sense_n_{side}", "cm", "cmq", f"out{side}", "vss")
        add("cm_sense_p", f"cm_sense_p_{side}", "cm", "cmr", f"out{side}", "vdd")
    add("cm_ref_n", "cm_ref_n", "cm", "cmfb", "vocm", "vss")
    add("cm_ref_p", "cm_ref_p", "cm", "cmfb", "vocm", "vdd")
    add("cm_mirror_p_diode", "cm_mirror_p_diode", "cm", "cmq", "cmq", "vdd")
    add("cm_mirror_p", "cm_mirror_p", "cm", "cmfb", "cmq", "vdd")
    add("cm_mirror_n_diode", "cm_mirror_n_diode", "cm", "cmr", "cmr", "vss")
    add("cm_mirror_n", "cm_mirror_n", "cm", "cmfb", "cmr", "vss")
    add("cm_bias_lower", "cm_bias_lower", "cm", "cmx", "vbp", "vdd")
    add("cm_bias_upper", "cm_bias_upper", "cm", "cmfb", "vbp", "cmx")
    add("cm_diode_lower", "cm_diode_lower", "cm", "cmy", "cmfb", "vss")
    add("cm_diode_upper", "cm_diode_upper", "cm", "cmfb", "cmfb", "cmy")

    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise design_file.DesignError("two devices share a name")
    return found
