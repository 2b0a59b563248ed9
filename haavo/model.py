# ==============================================================================
# model.py
# Small-signal model of the folded self-cascode stage
# ==============================================================================
import math
from dataclasses import dataclass


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Equations of the paper
# ------------------------------------------------------------------------------
def parallel_negative(rout, rn):
    """Equation 3: Rout in parallel with -RN, which is Rout + Rout^2 / dR for
    RN = Rout + dR. A negative dR gives a negative resistance."""
    difference = rn - rout
    if difference == 0:
        return math.inf
    return rout + rout ** 2 / difference


def drain_ratio(rds1, gm2, rds2):
    """Equation 4: VD1 / VD2 of a self-cascode, rds1 of the lower device and
    gm2, rds2 of the upper one."""
    return rds1 / (rds1 * (1 + gm2 * rds2) + rds2)


# ------------------------------------------------------------------------------
# Conductances at node X and at the output
# ------------------------------------------------------------------------------
def cross_conductance(gm, gm_other=None):
    """Differential conductance from each X node to ground of a cross-coupled
    pair driven in antiphase: minus gm of one device. Where the two devices
    carry unequal currents, their common source moves with the signal, and the
    pair is minus the series gm of the two between the X nodes. Each side then
    sees twice that only while the X nodes swing in antiphase, as at mid-output."""
    if gm_other is None:
        return -gm
    return -2 * gm * gm_other / (gm + gm_other)


def net_conductance(gds_lower, gds_input, gds_cross, gm_cross):
    """D, the net conductance at X."""
    return gds_lower + gds_input + gds_cross + cross_conductance(gm_cross)


def load_conductance(d, gm2, gds2):
    """Gload seen from the output into the upper device, with D at its source.
    gm2 counts the body term, because the source moves with X."""
    return d * gds2 / (d + gm2 + gds2)


def top_conductance(gds_lower, gm_upper, gds_upper):
    """Gtop of the PMOS self-cascode top source."""
    return load_conductance(gds_lower, gm_upper, gds_upper)


def output_share(d, gm2, gds2):
    """Share of the current into X that reaches the output, output held."""
    return (gm2 + gds2) / (d + gm2 + gds2)


def node_ratio(d, gm2, gds2):
    """Swing of X over the swing of the output, Equation 4 with D at X."""
    return gds2 / (d + gm2 + gds2)


# ------------------------------------------------------------------------------
# One side of the stage
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Side:
    """Small-signal values of the devices on one side, in S and F."""
    gm_input: float
    gds_input: float
    gds_lower: float
    gm_upper: float
    gds_upper: float
    gm_cross: float
    gds_cross: float
    gds_top_lower: float
    gm_top_upper: float
    gds_top_upper: float
    c_x: float
    c_out: float

    @property
    def d(self):
        return net_conductance(self.gds_lower, self.gds_input, self.gds_cross, self.gm_cross)

    @property
    def g_load(self):
        return load_conductance(self.d, self.gm_upper, self.gds_upper)

    @property
    def g_top(self):
        return top_conductance(self.gds_top_lower, self.gm_top_upper, self.gds_top_upper)

    @property
    def g_out(self):
        return self.g_top + self.g_load

    @property
    def share(self):
        return output_share(self.d, self.gm_upper, self.gds_upper)

    @property
    def ratio(self):
        return node_ratio(self.d, self.gm_upper, self.gds_upper)

    @property
    def transconductance(self):
        return self.gm_input * self.share

    @property
    def gain(self):
        """Output voltage over the input device's gate voltage, signed by Gout."""
        if self.g_out == 0:
            return math.inf
        return self.transconductance / self.g_out

    @property
    def pole_x(self):
        """Pole at X in Hz, with the output held."""
        return (self.d + self.gm_upper + self.gds_upper) / (2 * math.pi * self.c_x)

    @property
    def pole_out(self):
        return self.g_out / (2 * math.pi * self.c_out)


# ------------------------------------------------------------------------------
# Both sides
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    p: Side
    n: Side

    @property
    def rout(self):
        """Differential output resistance, as the bench injects between the outputs."""
        return 1 / self.p.g_out + 1 / self.n.g_out

    @property
    def latched(self):
        """A side latches where Gout is not positive, or where X alone is unstable
        (D + gm2 + gds2 not positive), which a positive Gload would hide."""
        return any(side.g_out <= 0 or side.d + side.gm_upper + side.gds_upper <= 0 for side in (self.p, self.n))

    @property
    def gain(self):
        """Differential gain at DC, each output driven by the input device on the other side."""
        return (self.p.gain + self.n.gain) / 2

    @property
    def gain_db(self):
        if self.latched:
            raise ModelError("the stage latches, so it has no gain")
        return 20 * math.log10(abs(self.gain))

    @property
    def unity_gain(self):
        """Crossing of a one-pole response with the output capacitance, Hz."""
        return (self.p.transconductance / self.p.c_out + self.n.transconductance / self.n.c_out) / (4 * math.pi)

    @property
    def phase_margin(self):
        pole = min(self.p.pole_x, self.n.pole_x)
        return 90 - math.degrees(math.atan(self.unity_gain / pole))
