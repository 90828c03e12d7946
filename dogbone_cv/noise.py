"""Output noise of the frozen samples of one conversion, weighted by their spacing."""

import math

import numpy as np

from . import raw


class NoiseError(ValueError):
    pass


# SEQUENCE
# Each event freezes a probe of one phase into V_D with a signed gain. The M3 charge sits on the
# active sensor capacitor and enters V_D through G_D (V_S1 - V_S2), the C_F charge through -1, and
# the read is V_D itself. Times count from the start of C1 reset, in clock periods of 500 ns.
PERIOD = 500e-9


def events(gd):
    """(phase, time, gain) of each frozen sample and of the read."""
    return [
        ("reset1", 2.0 * PERIOD, -gd),     # M3 opens after C1 reset
        ("integrate1", 7.5 * PERIOD, -1.0),  # C_F reset opens, V_S1 held on C_V
        ("reset2", 10.5 * PERIOD, gd),     # M3 opens after C2 reset
        ("hold", 24.0 * PERIOD, 1.0),      # V_D read as valid falls
    ]


# WEIGHTED VARIANCE
def covariance(frequency, first, second, delay):
    """Integral of first(f) second(f) cos(2 pi f delay) df.

    The product is taken as linear in f between points and the cosine is integrated exactly, so a
    coarse logarithmic grid still holds a delay of many periods."""
    low, high = frequency[:-1], frequency[1:]
    product = first * second
    start, end = product[:-1], product[1:]
    if delay == 0:
        return float(np.sum((start + end) / 2 * (high - low)))
    omega = 2 * math.pi * delay
    slope = (end - start) / (high - low)

    def primitive(f, value):
        return value * np.sin(omega * f) / omega + slope * np.cos(omega * f) / omega ** 2

    return float(np.sum(primitive(high, end) - primitive(low, start)))


def sample_variance(frequency, amplitudes, times):
    """Variance of sum_i x_i(t_i) for the samples of one stationary source.

    amplitudes[i] is the signed gain of sample i times the square root of its spectrum, a_i(f), so
    the variance is the integral of |sum_i a_i(f) exp(j 2 pi f t_i)|^2 df, that is
    sum_i sum_j of the integral of a_i(f) a_j(f) cos(2 pi f (t_i - t_j)) df."""
    return sum(covariance(frequency, amplitudes[i], amplitudes[j], times[i] - times[j])
               for i in range(len(times)) for j in range(len(times)))


def independent_variance(frequency, amplitudes):
    """The same samples taken as independent: the integral of sum_i a_i(f)^2 df."""
    return sum(covariance(frequency, amplitude, amplitude, 0.0) for amplitude in amplitudes)


# SIGNS FROM THE REFERENCE RESISTORS
def projection(to_ground, to_reference, reference):
    """Re(Y_n conj(Y_ref)) from the noise of a resistor from net n to ground (|Y_n|^2), one from n
    to the reference net (|Y_n - Y_ref|^2) and one from the reference to ground (|Y_ref|^2), all
    of one resistance, where Y is the transimpedance from a current into a net to the probe."""
    return (to_ground + reference - to_reference) / 2


# NETLIST
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def _cards(text):
    """Netlist lines with continuations joined, comments dropped, in lower case."""
    cards = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.strip())
    return cards


def terminals(text):
    """Flattened instance path to the two nets of its noise current, for every MOS (drain and
    source) and resistor, and the nets that a voltage source holds against ground. The first
    definition of a subcircuit counts, as in ngspice, so included files go first."""
    subcircuits, top, current, control = {}, [], None, False
    for card in _cards(text):
        words = card.split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".subckt":
            current = subcircuits.setdefault(words[1], ([word for word in words[2:] if "=" not in word], []))
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (current[1] if current else top).append(words)
    devices, grounds = {}, {"0"}

    def walk(cards, path, nets):
        def net(name):
            if name == "0" or name == "gnd":
                return "0"
            return nets.get(name, f"{path}{name}")
        for words in cards:
            name, kind = words[0], words[0][0]
            nodes = [word for word in words[1:] if "=" not in word]
            if kind == "x":
                model = nodes[-1]
                pins = [net(node) for node in nodes[:-1]]
                if model in subcircuits:
                    ports = subcircuits[model][0]
                    walk(subcircuits[model][1], f"{path}{name}.", dict(zip(ports, pins)))
                elif model in MOS_MODELS:
                    devices[f"{path}{name}"] = (pins[0], pins[2])
                elif len(pins) >= 2:
                    # kit resistors and the MIM's series resistance act between the first two pins
                    devices[f"{path}{name}"] = (pins[0], pins[1])
            elif kind == "r":
                devices[f"{path}{name}"] = (net(nodes[0]), net(nodes[1]))
            elif kind == "v" and not path and "0" in (net(nodes[0]), net(nodes[1])):
                grounds.update({net(nodes[0]), net(nodes[1])})

    walk(top, "", {})
    return devices, grounds


def reference_resistors(devices):
    """{net: (resistor to ground, resistor to vg)} of the bench's reference resistors, with vg's own
    resistor to ground under the net vg."""
    if devices.get("rgndvg") != ("vg", "0"):
        raise NoiseError("no reference resistor from vg to ground (rgndvg)")
    references = {"vg": ("rgndvg", None)}
    for name, (net, other) in devices.items():
        if name.startswith("rgnd") and name != "rgndvg" and other == "0":
            partner = "rvg" + name[len("rgnd"):]
            if devices.get(partner) != (net, "vg"):
                raise NoiseError(f"{name} has no partner {partner} from {net} to vg")
            references[net] = (name, partner)
    return references


def device_path(vector, devices):
    """Instance path of a per-device noise vector (onoise_n.xdut.xbias.xmn1.nsg13_hv_nmos), or None."""
    name = vector[len("onoise_"):]
    if len(name) > 2 and name[1] == ".":
        name = name[2:]
    if name in devices:
        return name
    parent = name.rsplit(".", 1)[0]
    return parent if parent in devices and "." in name else None


# ESTIMATE
def signed_amplitudes(noise_plot, gain, devices, grounds, references):
    """Each device's signed output amplitude, sign(H) sqrt(N), in one phase.

    noise_plot holds the per-device spectra (V/sqrt(Hz)), gain the complex transfer from the V_G
    source to the probe, references {net: (to-ground resistor, to-V_G resistor)} and the name of
    V_G's own resistor under the key "vg". A device between nets d and s has the transfer
    Y_d - Y_s, taken along Y_vg, whose sign is that of the V_G transfer."""
    spectra = {name: vector.real for name, vector in noise_plot.items()
               if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")}
    # a generator's vector is its device's name and a suffix after "_"
    totals = {name: spectrum for name, spectrum in spectra.items()
              if not any(name[:index] in spectra for index, letter in enumerate(name) if letter == "_"
                         and index > len("onoise"))}
    if "onoise_spectrum" in noise_plot:
        whole = noise_plot["onoise_spectrum"].real ** 2
        parts = sum(spectrum ** 2 for spectrum in totals.values())
        if abs(np.sum(parts) / np.sum(whole) - 1) > 0.01:
            raise NoiseError("the per-device spectra do not add up to the output spectrum")
    reference_names = {resistor for pair in references.values() for resistor in pair if resistor}

    def power(resistor):
        vector = f"onoise_{resistor}"
        if vector not in spectra:
            raise NoiseError(f"no noise spectrum of reference resistor {resistor}")
        return spectra[vector] ** 2

    reference = power(references["vg"][0])
    along = {net: projection(power(ground), power(to_vg), reference)
             for net, (ground, to_vg) in references.items() if net != "vg"}
    along["vg"] = reference
    direction = np.sign(gain.real)
    signed, unsigned = {}, {}
    for vector, spectrum in totals.items():
        path = device_path(vector, devices)
        if path is None:
            raise NoiseError(f"noise vector {vector} matches no device of the netlist")
        if path in reference_names:
            continue
        drain, source = devices[path]
        if all(net in grounds or net in along for net in (drain, source)):
            projected = along.get(drain, 0.0) - along.get(source, 0.0)
            signed[path] = np.sign(projected) * direction * spectrum
        else:
            unsigned[path] = spectrum
    return signed, unsigned


def estimate(frequency, phases, gd, limit_unsigned=0.01):
    """Weighted and independent output variance, V^2, over the events of one conversion.

    phases maps each phase to (signed, unsigned) amplitudes from signed_amplitudes. A device
    without a sign in some phase is taken as independent in every sample, and together such devices
    may carry at most limit_unsigned of the independent variance."""
    order = events(gd)
    names = set()
    for phase, _, _ in order:
        if phase not in phases:
            raise NoiseError(f"no phase {phase}")
        names |= set(phases[phase][0]) | set(phases[phase][1])
    times = [time for _, time, _ in order]
    zero = np.zeros_like(frequency)
    weighted = independent = loose = 0.0
    for name in sorted(names):
        amplitudes, signed = [], True
        for phase, _, gain in order:
            signed_part, unsigned_part = phases[phase]
            if name in unsigned_part:
                signed = False
            amplitudes.append(gain * signed_part.get(name, unsigned_part.get(name, zero)))
        alone = independent_variance(frequency, amplitudes)
        independent += alone
        if signed:
            weighted += sample_variance(frequency, amplitudes, times)
        else:
            weighted += alone
            loose += alone
    if independent <= 0:
        raise NoiseError("no noise in any phase")
    if loose > limit_unsigned * independent:
        raise NoiseError(f"devices without a reference net carry {100 * loose / independent:.1f}% of the noise")
    return weighted, independent, loose / independent


def read_phase(noise_path, ac_path, probe):
    """Frequency, per-device noise vectors and the complex V_G transfer of one phase."""
    noise_plot = next((plot for plot in raw.read(noise_path) if "onoise_spectrum" in plot), None)
    if noise_plot is None:
        raise NoiseError(f"{noise_path}: no noise spectrum")
    ac_plot = raw.last(ac_path)
    if probe not in ac_plot:
        raise NoiseError(f"{ac_path}: no {probe}")
    frequency = noise_plot["frequency"].real
    if len(ac_plot["frequency"]) != len(frequency) or not np.allclose(ac_plot["frequency"].real, frequency):
        raise NoiseError(f"{ac_path}: frequencies differ from {noise_path}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{noise_path}: frequencies are not rising and positive")
    for name, vector in noise_plot.items():
        if name.startswith("onoise_") and not np.all(np.isfinite(vector.real)):
            raise NoiseError(f"{noise_path}: {name} is not a number")
    if "inoise_spectrum" not in noise_plot:
        raise NoiseError(f"{noise_path}: no input-referred spectrum")

    # Each analysis solves its own operating point, and the open phases have a second, railed one.
    # The noise run's V_G gain must be the AC run's, or the sign would come from another circuit.
    gain = ac_plot[probe]
    noise_gain = noise_plot["onoise_spectrum"].real / noise_plot["inoise_spectrum"].real
    for check in (1e3, 100e3):
        index = int(np.argmin(abs(frequency - check)))
        if not math.isclose(noise_gain[index], abs(gain[index]), rel_tol=0.02):
            raise NoiseError(f"{noise_path}: V_G gain {noise_gain[index]:.4g} against {abs(gain[index]):.4g} "
                             f"in the AC run at {frequency[index]:.3g} Hz; the operating points differ")
    return frequency, noise_plot, gain
