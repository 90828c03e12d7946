"""Model of the integral C-V converter with the error and noise terms that its blocks bring.

Ideal converter (Integral C-V Converter for a Fully Differential Capacitive Pressure Sensor, Section II):
    V_S1 = V_G - k (1 - x),  V_S2 = V_G - k (1 + x),  k = C_B V_G / C0
    V_D = V_OR + G_D (V_S1 - V_S2) - (C_T / C_F)(V_OC - V_OR),  G_D = C_V / C_F

The model leaves out:
- ecom's parasitic, which it holds as a load of OTA 1 alone, so it gives no shift for it where the
  transistors show 0.3 to 0.7 mV;
- slewing, which the reset fits do not show at any corner;
- the mismatch of the two integrator paths, in the offset;
- the correlation of flicker noise between the frozen samples, in the noise.
The electrode parasitic enters through the fitted terms only at 0, 8 and 16 pF, read linearly between,
and the reset fits run in the wide range, so the narrow range takes M3's charge, the residue and the
settling time constant from the wide range. The model_shift bench checks the shift from 4 to 12 pF in
both ranges, each from a pair of conversions that follows one at x = 0. A conversion right after a
full-scale one reads low, because its C1 reset has not settled (0.9 and 2.3 mV at slow with 4 and
12 pF on each electrode, printed by the model_shift bench as the step memory), and the model leaves that out.
"""

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
CYCLE_S = 500e-9
READ_MARGIN_S = 20e-9
# SEQUENCE WINDOWS
# V_S1 from the C_B step to the C_F reset opening; V_S2 and V_D until V_D is read, since the
# integrator holds V_S2 and the C_V input stays closed through difference and hold
INTEGRATE_S = 5 * CYCLE_S
HELD_S2_S = 13 * CYCLE_S - READ_MARGIN_S
DIFFERENCE_S = 8 * CYCLE_S - READ_MARGIN_S
SPAN = {"wide": 0.9, "narrow": 0.45}
RESIDUE_X = [0.0, 0.9]       # displacements of the reset fits


@dataclass
class Parameters:
    # references and sensor, as the benches drive them
    v_g: float = 2.0
    v_or: float = 1.4
    v_oc: float = 1.4
    c0: float = 4e-12
    c_pe: float = 8e-12          # each electrode to ground
    c_pcom: float = 8e-12        # common electrode to ground
    temp_c: float = 27.0

    # C_B array: charge each unit pushes into the summing node as its bottom plate steps to V_G,
    # with what its own bottom-plate switches inject
    q_unit_a: float = 0.741e-12 * 2.0
    q_unit_b: float = 0.741e-12 * 2.0
    # charge M3 leaves on the summing island as it opens, with the active electrode's parasitic on the
    # island; the electrode switches change only while M3 is closed, and the C_V and trim switches
    # only on driven nodes, so their charge never reaches V_D
    q_m3: float = 0.0
    # summing-node capacitance besides C_B and the electrode parasitic (OTA gate, switches)
    c_sum_extra: float = 0.0

    # difference amplifier
    c_v: float = 3e-12
    c_f: float = 2e-12
    c_t: float = 1e-12
    c_sumd: float = 0.0          # its summing node to ground (wiring, OTA 2 gate)
    v_rstf: float = 0.0          # output step as the C_F reset opens

    # OTAs: input error v(inp) - v(inn) against output voltage, and unity-gain frequency
    ota1_out: list = field(default_factory=lambda: [0.0, 3.3])
    ota1_error: list = field(default_factory=lambda: [0.0, 0.0])
    ota2_out: list = field(default_factory=lambda: [0.0, 3.3])
    ota2_error: list = field(default_factory=lambda: [0.0, 0.0])
    ugf1_hz: float = math.inf    # effective, from the integrate step
    ugf2_hz: float = math.inf
    settle_fraction: float = 1.0 # share of the integrate step left to the single pole after the
                                 # capacitive divider's jump

    # Reset fits at the electrode parasitics reset_cpe. Any of q_m3, ugf1_hz and settle_fraction may be
    # a list, one value for each. Each residue is a list, for each of reset_cpe, of its values at the
    # displacements RESIDUE_X: residue_sum is the summing node less the settled reset level, and
    # residue_m3 the summing node less vs, both as M3 opens, in the C1 and the C2 reset.
    reset_cpe: list = field(default_factory=list)
    residue_sum_c1: list = field(default_factory=list)
    residue_m3_c1: list = field(default_factory=list)
    residue_sum_c2: list = field(default_factory=list)
    residue_m3_c2: list = field(default_factory=list)

    # offset of OTA 2 over mismatch draws, as it appears at the output
    ota2_offsets: list = field(default_factory=list)

    # noise, rms volts, from .noise of each frozen phase (zero means noiseless blocks)
    vn_m3: float = 0.0           # charge M3 traps on the summing island, over C0
    vn_rstf: float = 0.0         # charge the C_F reset traps on OTA 2's summing node, over C_F
    vn_hold: float = 0.0         # V_D in hold

    def as_dict(self):
        return asdict(self)


def ideal(**changes):
    """Blocks without error: infinite gain and bandwidth, no injection, no offset, no noise."""
    return Parameters(**changes)


# OTA
def ota_error(out, error, v):
    return float(np.interp(v, out, error))


def follower_level(v_ref, out, error):
    """Output of an OTA in unity feedback: v = v_ref - e(v)."""
    v = v_ref
    for _ in range(50):
        v = v_ref - ota_error(out, error, v)
    return v


def settled(start, end, seconds, ugf_hz, beta, fraction=1.0):
    """Single-pole settling of a step in a feedback loop of factor beta. fraction is the share of
    the step that is left to the pole once the capacitive divider has moved the output at once."""
    if math.isinf(ugf_hz):
        return end
    return end + (start - end) * fraction * math.exp(-2 * math.pi * ugf_hz * beta * seconds)


def at_parasitic(p, value):
    """A fitted value at the electrode parasitic p.c_pe. A list holds one value for each of
    p.reset_cpe and is read linearly between them and held beyond them."""
    if not isinstance(value, (list, tuple)):
        return value
    if len(value) != len(p.reset_cpe) or not value:
        raise ValueError("a list of fitted values needs one value for each of reset_cpe")
    return float(np.interp(p.c_pe, p.reset_cpe, value))


def reset_residue(p, x, second):
    """Summing node less the settled reset level, and summing node less vs, as M3 opens before the
    C1 (second false) or the C2 integrate phase, at displacement x. Zero without reset fits."""
    names = ("residue_sum_c2", "residue_m3_c2") if second else ("residue_sum_c1", "residue_m3_c1")
    values = []
    for name in names:
        table = getattr(p, name)
        if not table:
            values.append(0.0)
            continue
        at_x = [float(np.interp(x, RESIDUE_X, row)) for row in table]
        values.append(at_parasitic(p, at_x))
    return tuple(values)


# INTEGRATOR
def q_b(p, narrow):
    return p.q_unit_a + (p.q_unit_b if narrow else 0.0)


def c_b(p, narrow):
    return q_b(p, narrow) / p.v_g


def c_island(p):
    """Capacitance on the summing island besides the active electrode's parasitic: both C_B units,
    whose top plates sit on it in either range, and the extra capacitance."""
    return c_b(p, True) + p.c_sum_extra


def integrator_output(p, c_active, narrow, window_s=INTEGRATE_S, residue=(0.0, 0.0)):
    """V_S after integration onto c_active.

    In reset M3 closes OTA 1 around itself, so vs and the summing node approach its follower level.
    They are residue (summing node less that level, summing node less vs) away from it when M3 opens.
    The summing island (C_B, the active electrode and its parasitic, the extra capacitance) then keeps
    its charge. M3 leaves q_m3 on it, the rest of M3's channel goes to vs, which OTA 1 drives and so
    forgets. The C_B units push Q_B in half a cycle later. OTA 1 takes the summing node to V_G - e(V_S),
    so the charge that the island's other capacitors keep for that move never reaches c_active (the
    finite-gain term), and what they held at the residue does. V_S then settles for window_s.

    Left out: slewing (the fits show single-pole settling from 0.2 us after the step), a second, slower
    tail of under 0.4 mV that the fit at fast with no electrode parasitic shows 1 us after the step and
    that is gone by the V_S1 sample, any dependence of M3's charge on V_S or on c_active, and a residue
    that depends on the displacement of the conversion before, which the fits take at x = 0 before both
    their conversions.
    """
    residue_sum, residue_m3 = residue
    q_dump = q_b(p, narrow) + at_parasitic(p, p.q_m3)
    c_others = c_island(p) + p.c_pe
    v_reset = follower_level(p.v_g, p.ota1_out, p.ota1_error)
    v_open = v_reset + residue_sum
    v_s = v_reset - q_dump / c_active
    for _ in range(50):
        v_sum = p.v_g - ota_error(p.ota1_out, p.ota1_error, v_s)
        v_s = v_sum - (q_dump + c_others * (v_open - v_sum)) / c_active - residue_m3
    beta = c_active / (c_active + c_others)
    return settled(v_open - residue_m3, v_s, window_s, at_parasitic(p, p.ugf1_hz), beta,
                   at_parasitic(p, p.settle_fraction))


# DIFFERENCE AMPLIFIER
def difference_output(p, v_s1, v_s2):
    """V_D after C_V moves from V_S1 to V_S2.

    The C_F reset opens at the end of C1 integrate with OTA 2 at its follower level on V_OR and
    leaves the step v_rstf on the output. Charge on the summing node is then kept, and OTA 2 holds
    it at V_OR - e(V_D), so the charge of that move stays on all its capacitors (the finite-gain term).
    """
    c_total = p.c_v + p.c_f + p.c_t + p.c_sumd
    v_reset = follower_level(p.v_or, p.ota2_out, p.ota2_error)
    v_d = v_reset + (p.c_v * (v_s1 - v_s2) - p.c_t * (p.v_oc - p.v_or)) / p.c_f
    for _ in range(50):
        v_sumd = p.v_or - ota_error(p.ota2_out, p.ota2_error, v_d)
        v_d = v_reset + (p.c_v * (v_s1 - v_s2) - p.c_t * (p.v_oc - p.v_or) + c_total * (v_sumd - v_reset)) / p.c_f
    beta = p.c_f / c_total
    return p.v_rstf + settled(v_reset, v_d, DIFFERENCE_S, p.ugf2_hz, beta)


# CONVERSION
def sensor(p, x):
    """Parallel plates: C1 = C0 / (1 - x) and C2 = C0 / (1 + x)."""
    return p.c0 / (1 - x), p.c0 / (1 + x)


def conversion(p, x, narrow=False):
    """V_D at the read. V_S1 is sampled 5T after its C_B step; V_S2 settles on until V_D is read."""
    c1, c2 = sensor(p, x)
    v_s1 = integrator_output(p, c1, narrow, INTEGRATE_S, reset_residue(p, x, second=False))
    v_s2 = integrator_output(p, c2, narrow, HELD_S2_S, reset_residue(p, x, second=True))
    return difference_output(p, v_s1, v_s2)


def gain_k(p, narrow=False):
    return c_b(p, narrow) * p.v_g / p.c0


def full_scale(p, narrow=False):
    span = SPAN["narrow" if narrow else "wide"]
    return conversion(p, span, narrow) - conversion(p, 0.0, narrow)


def transfer(p, narrow=False, points=101):
    x = np.linspace(0.0, SPAN["narrow" if narrow else "wide"], points)
    return x, np.array([conversion(p, value, narrow) for value in x])


def parasitic_shift(p, narrow=False, steps=np.linspace(0, 16e-12, 17)):
    """Output shift at 50% of d0 (45% in the narrow range) as each parasitic steps from 0 to each of
    steps, the other staying at its bench value."""
    x = SPAN["narrow"] if narrow else 0.5
    shifts = {}
    for name in ("c_pcom", "c_pe"):
        outputs = [conversion(_with(p, **{name: value}), x, narrow) for value in steps]
        shifts[name] = [value - outputs[0] for value in outputs]
    return np.asarray(steps), shifts


def _with(p, **changes):
    values = p.as_dict() | changes
    return Parameters(**values)


# OFFSET
def offset_statistics(p, narrow=False):
    """Output at zero displacement less V_OR: the systematic part from the blocks, plus OTA 2's offset
    draws, which reach the output one to one because the C_F reset stores them on C_V and C_F.
    The mismatch of the two integrator paths is not in the model."""
    systematic = conversion(p, 0.0, narrow) - p.v_or
    draws = np.asarray(p.ota2_offsets, float)
    if len(draws) < 2:
        raise measure.MeasureError("the offset statistics need at least two OTA 2 draws")
    samples = systematic + draws - draws.mean()
    return samples.mean(), 3 * samples.std(ddof=1)


# NOISE
def noise_terms(p, x=0.0):
    """Output noise, rms volts, of each frozen or continuous source.

    M3 opens twice a conversion, and each time it traps the summing island's noise charge (OTA 1,
    M3 and the switches), which integration moves onto C1 and then C2. The C_F reset traps OTA 2's
    summing node, with OTA 1's noise at vs as C_V sampled it. The held output adds both OTAs' own noise.
    The three are taken as independent, which overstates their flicker share. Both C_B units' top
    plates sit on the summing island in either range, so the terms do not depend on the range.
    """
    c1, c2 = sensor(p, x)
    return {"ota1_m3": p.vn_m3 * p.c0 * math.hypot(1 / c1, 1 / c2) * p.c_v / p.c_f,
            "ota2_rstf": p.vn_rstf, "hold": p.vn_hold}


def noise(p, x=0.0):
    return math.sqrt(sum(value ** 2 for value in noise_terms(p, x).values()))
