import math

import numpy as np
import pytest

from dogbone_cv import noise, raw

FREQUENCY = np.logspace(0, 10, 201)  # the bench's grid, dec 20 from 1 Hz to 10 GHz


def one_pole(density, corner):
    return np.sqrt(density / (1 + (FREQUENCY / corner) ** 2))


def flicker(constant, corner=10e3):
    """1/f noise behind the one pole of a circuit's bandwidth."""
    return np.sqrt(constant / FREQUENCY / (1 + (FREQUENCY / corner) ** 2))


# WEIGHTED VARIANCE
def test_white_source_gives_the_independent_sum():
    amplitude = one_pole(1e-16, 10e6)
    gains = [-1.5, -1.0, 1.5, 1.0]
    times = [time for _, time, _ in noise.events(1.5)]
    amplitudes = [gain * amplitude for gain in gains]
    single = noise.independent_variance(FREQUENCY, [amplitude])
    assert single == pytest.approx(1e-16 * math.pi / 2 * 10e6, rel=0.01)
    assert noise.independent_variance(FREQUENCY, amplitudes) == pytest.approx(sum(g * g for g in gains) * single)
    assert noise.sample_variance(FREQUENCY, amplitudes, times) == pytest.approx(
        noise.independent_variance(FREQUENCY, amplitudes), rel=0.01)


def test_flicker_at_two_close_samples_of_opposite_sign_nearly_cancels():
    amplitude = flicker(1e-12)
    delay = 1e-6
    difference = noise.sample_variance(FREQUENCY, [amplitude, -amplitude], [0.0, delay])
    independent = noise.independent_variance(FREQUENCY, [amplitude, -amplitude])
    assert difference < 0.01 * independent

    # the plan's form, 4 S(f) sin^2(pi f dt), on a grid fine enough for the sine
    fine = np.logspace(0, 10, 400001)
    spectrum = 1e-12 / fine / (1 + (fine / 10e3) ** 2)
    expected = np.trapezoid(4 * spectrum * np.sin(math.pi * fine * delay) ** 2, fine)
    assert difference == pytest.approx(expected, rel=0.02)


def test_sign_and_factor_of_two_are_seen():
    amplitude = flicker(1e-12)
    apart = noise.sample_variance(FREQUENCY, [amplitude, -amplitude], [0.0, 1e-6])
    alike = noise.sample_variance(FREQUENCY, [amplitude, amplitude], [0.0, 1e-6])
    single = noise.independent_variance(FREQUENCY, [amplitude])
    assert alike > 20 * apart
    assert alike == pytest.approx(4 * single, rel=0.05)

    white = one_pole(1e-16, 10e6)
    doubled = noise.sample_variance(FREQUENCY, [2 * white, 0 * white], [0.0, 5e-6])
    assert doubled == pytest.approx(4 * noise.independent_variance(FREQUENCY, [white]), rel=1e-9)


def test_covariance_is_the_cosine_transform():
    # one-pole spectrum: R(t) = S0 pi fc / 2 exp(-2 pi fc t) for the one-sided integral
    amplitude = one_pole(1e-16, 100e3)
    delay = 2e-6
    expected = 1e-16 * math.pi * 100e3 / 2 * math.exp(-2 * math.pi * 100e3 * delay)
    assert noise.covariance(FREQUENCY, amplitude, amplitude, delay) == pytest.approx(expected, rel=0.02)


# SIGNS
def test_projection_recovers_the_real_part_along_the_reference():
    reference = 3.0 - 0.5j
    for net in (2.0 + 0.1j, -4.0 + 0.3j):
        value = noise.projection(abs(net) ** 2, abs(net - reference) ** 2, abs(reference) ** 2)
        assert value == pytest.approx((net * reference.conjugate()).real)


NETLIST = """* test
.subckt amp vdda vss in out
XMa out in mid vss sg13_hv_nmos w=1u l=1u
XRa mid vss vss rppd w=1u l=10u
.ends amp
Vdd vdda 0 3.3
Vin vg_src 0 dc 2 ac 1
Rg vg_src vg 1k noisy=0
X1 vdda 0 vg out amp
Rgndvg vg 0 1e15
Rgnd1 out 0 1e15
Rvg1 out vg 1e15
Rgnd2 x1.mid 0 1e15
Rvg2 x1.mid vg 1e15
.control
noise v(out) Vin dec 20 1 10G
.endc
.end
"""


def test_netlist_gives_drain_source_and_grounds():
    devices, grounds = noise.terminals(NETLIST)
    assert devices["x1.xma"] == ("out", "x1.mid")
    assert devices["x1.xra"] == ("x1.mid", "0")
    assert {"0", "vdda", "vg_src"} <= grounds and "vg" not in grounds
    references = noise.reference_resistors(devices)
    assert references["out"] == ("rgnd1", "rvg1") and references["x1.mid"] == ("rgnd2", "rvg2")


def plot_for(transfers, reference, densities):
    """Per-device noise of a phase whose nets have the given transimpedances to the probe."""
    unit = np.ones_like(FREQUENCY)
    plot = {"frequency": FREQUENCY + 0j}
    nets = {"out": transfers[0], "x1.mid": transfers[1]}
    for number, net in ((1, "out"), (2, "x1.mid")):
        plot[f"onoise_rgnd{number}"] = abs(nets[net]) * unit
        plot[f"onoise_rvg{number}"] = abs(nets[net] - reference) * unit
    plot["onoise_rgndvg"] = abs(reference) * unit
    plot["onoise_n.x1.xma.nsg13_hv_nmos"] = abs(nets["out"] - nets["x1.mid"]) * densities[0] * unit
    plot["onoise_n.x1.xma.nsg13_hv_nmos_flicker"] = 0.5 * plot["onoise_n.x1.xma.nsg13_hv_nmos"]
    plot["onoise_n.x1.xra.nr1"] = abs(nets["x1.mid"]) * densities[1] * unit
    plot["onoise_spectrum"] = np.sqrt(sum(value ** 2 for key, value in plot.items()
                                          if key.startswith("onoise_") and "_flicker" not in key))
    return plot


def test_signed_amplitudes_follow_the_transfer():
    devices, grounds = noise.terminals(NETLIST)
    references = noise.reference_resistors(devices)
    # Y_vg is Rg times the V_G transfer, both negative in this phase
    plot = plot_for((-5.0, 1.0), -2.0, (1e-8, 2e-8))
    gain = np.full(len(FREQUENCY), -0.5 + 0j)
    signed, unsigned = noise.signed_amplitudes(plot, gain, devices, grounds, references)
    assert not unsigned and set(signed) == {"x1.xma", "x1.xra"}
    assert signed["x1.xma"][0] == pytest.approx(-6.0 * 1e-8)  # Y_out - Y_mid
    assert signed["x1.xra"][0] == pytest.approx(1.0 * 2e-8)  # Y_mid - 0


def test_garbled_or_missing_inputs_fail(tmp_path):
    devices, grounds = noise.terminals(NETLIST)
    references = noise.reference_resistors(devices)
    gain = np.full(len(FREQUENCY), 1.0 + 0j)

    plot = plot_for((-5.0, 1.0), 2.0, (1e-8, 2e-8))
    plot["onoise_spectrum"] = 2 * plot["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.signed_amplitudes(plot, gain, devices, grounds, references)

    plot = plot_for((-5.0, 1.0), 2.0, (1e-8, 2e-8))
    del plot["onoise_rvg2"]
    with pytest.raises(noise.NoiseError):
        noise.signed_amplitudes(plot, gain, devices, grounds, references)

    with pytest.raises(noise.NoiseError):
        noise.reference_resistors({key: value for key, value in devices.items() if key != "rgndvg"})

    with pytest.raises(noise.NoiseError):
        noise.estimate(FREQUENCY, {"reset1": ({}, {})}, 1.5)

    # a truncated spectrum file
    plot = plot_for((-5.0, 1.0), 2.0, (1e-8, 2e-8))
    plot["inoise_spectrum"] = plot["onoise_spectrum"] / abs(gain)
    write_raw(tmp_path / "noise.raw", plot, "Noise Spectral Density Curves", complex_values=False)
    write_raw(tmp_path / "ac.raw", {"frequency": FREQUENCY + 0j, "v(out)": gain}, "AC Analysis")
    frequency, _, transfer = noise.read_phase(tmp_path / "noise.raw", tmp_path / "ac.raw", "v(out)")
    assert np.allclose(frequency, FREQUENCY) and np.allclose(transfer, gain)
    whole = (tmp_path / "noise.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(raw.RawError):
        noise.read_phase(tmp_path / "noise.raw", tmp_path / "ac.raw", "v(out)")
    write_raw(tmp_path / "noise.raw", plot, "Noise Spectral Density Curves", complex_values=False)
    with pytest.raises(noise.NoiseError):
        noise.read_phase(tmp_path / "noise.raw", tmp_path / "ac.raw", "v(vd)")

    # a noise run whose operating point is not the AC run's
    plot["inoise_spectrum"] = 3 * plot["inoise_spectrum"]
    write_raw(tmp_path / "noise.raw", plot, "Noise Spectral Density Curves", complex_values=False)
    with pytest.raises(noise.NoiseError):
        noise.read_phase(tmp_path / "noise.raw", tmp_path / "ac.raw", "v(out)")


def test_unsigned_devices_are_capped():
    amplitude = one_pole(1e-16, 10e6)
    phases = {phase: ({}, {"x1.xma": amplitude}) for phase, _, _ in noise.events(1.5)}
    with pytest.raises(noise.NoiseError):
        noise.estimate(FREQUENCY, phases, 1.5)
    weighted, independent, share = noise.estimate(FREQUENCY, phases, 1.5, limit_unsigned=1.0)
    assert weighted == independent and share == 1.0


def write_raw(path, vectors, plotname, complex_values=True):
    names = list(vectors)
    header = ["Title: noise test case", "Date: none", f"Plotname: {plotname}",
              f"Flags: {'complex' if complex_values else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    columns = [np.asarray(vectors[name]) for name in names]
    if complex_values:
        data = np.column_stack([np.column_stack([c.real, c.imag]) for c in columns]).astype("<f8")
    else:
        data = np.column_stack([c.real for c in columns]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
