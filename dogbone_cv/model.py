"""Model of the integral C-V converter with the error and noise terms that its blocks bring.

Ideal converter (Integral C-V Converter for a Fully Differential Capacitive Pressure Sensor, Section II):
    V_S1 = V_G - k (1 - x),  V_S2 = V_G - k (1 + x),  k = C_B V_G / C0
    V_D = V_OR + G_D (V_S1 - V_S2) - (C_T / C_F)(V_OC - V_OR),  G_D = C_V / C_F
"""

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
CYCLE_S = 500e-9
INTEGRATE_S = 6 * CYCLE_S - CYCLE_S / 2    # six cycles less the break before M3 opens
DIFFERENCE_S = 5 * CYCLE_S - CYCLE_S / 2
SPAN = {"wide": 0.9, "narrow": 0.45}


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
    # charge M3 leaves on the summing node as it opens; the electrode switches change only while M3
    # is closed, and the C_V and trim switches only on driven nodes, so their charge never reaches V_D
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
    ugf1_hz: float = math.inf
    ugf2_hz: float = math.inf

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


def settled(start, end, seconds, ugf_hz, beta):
    """Single-pole settling of a step in a feedback loop of factor beta."""
    if math.isinf(ugf_hz):
        return end
    return start + (end - start) * (1 - math.exp(-2 * math.pi * ugf_hz * beta * seconds))


# INTEGRATOR
def q_b(p, narrow):
    return p.q_unit_a + (p.q_unit_b if narrow else 0.0)


def c_b(p, narrow):
    return q_b(p, narrow) / p.v_g


def integrator_output(p, c_active, narrow):
    """V_S after integration onto c_active.

    In reset M3 closes OTA 1 around itself, so vs and the summing node sit at its follower level.
    When M3 opens, the C_B units push Q_B, and M3 its own charge, into the summing node. OTA 1 takes
    the summing node only to V_G - e(V_S), so the part of the charge that C_B and the parasitics keep
    for that move never reaches c_active (the finite-gain term). Integration lasts six cycles less a break.
    """
    q_dump = q_b(p, narrow) + p.q_m3
    c_others = c_b(p, narrow) + p.c_pe + p.c_sum_extra
    v_reset = follower_level(p.v_g, p.ota1_out, p.ota1_error)
    v_s = v_reset - q_dump / c_active
    for _ in range(50):
        v_sum = p.v_g - ota_error(p.ota1_out, p.ota1_error, v_s)
        v_s = v_sum - (q_dump - c_others * (v_sum - v_reset)) / c_active
    beta = c_active / (c_active + c_others)
    return settled(v_reset, v_s, INTEGRATE_S, p.ugf1_hz, beta)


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
    c1, c2 = sensor(p, x)
    v_s1 = integrator_output(p, c1, narrow)
    v_s2 = integrator_output(p, c2, narrow)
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
