import json
import math

import numpy as np
import pytest

from dogbone_cv import decks, fit, measure, model, sweep


def line(p, x, narrow=False):
    """The ideal converter: V_D = V_OR + 2 G_D k x."""
    return p.v_or + 2 * (p.c_v / p.c_f) * model.gain_k(p, narrow) * x


# IDEAL BLOCKS
@pytest.mark.parametrize("narrow", [False, True])
def test_ideal_blocks_give_the_line(narrow):
    p = model.ideal()
    for x in np.linspace(0, model.SPAN["narrow" if narrow else "wide"], 11):
        assert model.conversion(p, x, narrow) == pytest.approx(line(p, x, narrow), abs=1e-12)
    x, vd = model.transfer(p, narrow)
    assert measure.nonlinearity_pct(x, vd) < 1e-9


def test_ideal_integrator_outputs():
    p = model.ideal()
    k = model.gain_k(p)
    c1, c2 = model.sensor(p, 0.6)
    assert model.integrator_output(p, c1, False) == pytest.approx(p.v_g - k * (1 - 0.6), abs=1e-12)
    assert model.integrator_output(p, c2, False) == pytest.approx(p.v_g - k * (1 + 0.6), abs=1e-12)


def test_narrow_range_doubles_the_slope():
    p = model.ideal()
    assert model.full_scale(p, True) / 0.45 == pytest.approx(2 * model.full_scale(p) / 0.9, rel=1e-12)


# ERROR TERMS
def test_m3_charge_scales_the_gain():
    q = 5e-15
    p, ideal = model.ideal(q_m3=q), model.ideal()
    assert model.full_scale(p) / model.full_scale(ideal) == pytest.approx(1 + q / ideal.q_unit_a, rel=1e-9)


def test_finite_gain_of_ota1():
    gain, c_active = 1e3, 4e-12
    out = np.linspace(0, 3.3, 34)
    p = model.ideal(ota1_out=out.tolist(), ota1_error=((out - 2.0) / gain).tolist())
    c_others = p.q_unit_a / p.v_g + p.c_pe
    step = model.integrator_output(p, c_active, False) - model.follower_level(p.v_g, p.ota1_out, p.ota1_error)
    expected = -p.q_unit_a / (c_active + (c_active + c_others) / gain)
    assert step == pytest.approx(expected, rel=1e-6)


def test_finite_gain_of_ota2():
    gain = 1e3
    out = np.linspace(0, 3.3, 34)
    p = model.ideal(ota2_out=out.tolist(), ota2_error=((out - 1.4) / gain).tolist())
    v_reset = model.follower_level(p.v_or, p.ota2_out, p.ota2_error)
    step = model.difference_output(p, 1.9, 1.5) - v_reset
    c_total = p.c_v + p.c_f + p.c_t + p.c_sumd
    assert step == pytest.approx(p.c_v * 0.4 / (p.c_f + c_total / gain), rel=1e-6)


def test_trim_moves_the_output_down_by_half_its_step():
    p = model.ideal(v_oc=1.6)
    assert model.conversion(p, 0.0) - p.v_or == pytest.approx(-0.1, abs=1e-12)


def test_reset_offset_adds_once():
    p = model.ideal(v_rstf=1e-3)
    assert model.conversion(p, 0.3) - line(p, 0.3) == pytest.approx(1e-3, abs=1e-12)


def test_settling_of_a_slow_ota1():
    p = model.ideal(ugf1_hz=1e6)
    c1, _ = model.sensor(p, 0.0)
    beta = c1 / (c1 + p.q_unit_a / p.v_g + p.c_pe)
    left = math.exp(-2 * math.pi * 1e6 * beta * model.INTEGRATE_S)
    step = model.integrator_output(p, c1, False) - p.v_g
    assert step == pytest.approx(-model.gain_k(p) * (1 - left), rel=1e-9)


# OFFSET AND NOISE
def test_offset_statistics_take_the_draws():
    p = model.ideal(ota2_offsets=[-2e-3, 0.0, 2e-3, 4e-3], v_rstf=1e-3)
    mean, three_sigma = model.offset_statistics(p)
    assert mean == pytest.approx(1e-3, abs=1e-12)
    assert three_sigma == pytest.approx(3 * np.std([-2e-3, 0, 2e-3, 4e-3], ddof=1), rel=1e-12)


def test_offset_statistics_need_draws():
    with pytest.raises(measure.MeasureError):
        model.offset_statistics(model.ideal(ota2_offsets=[1e-3]))


def test_noise_terms():
    p = model.ideal(vn_m3=100e-6, vn_rstf=50e-6, vn_hold=20e-6)
    terms = model.noise_terms(p)
    assert terms["ota1_m3"] == pytest.approx(100e-6 * math.sqrt(2) * 1.5, rel=1e-9)
    assert model.noise(p) == pytest.approx(math.sqrt((100e-6 * math.sqrt(2) * 1.5) ** 2 + 50e-6 ** 2 + 20e-6 ** 2), rel=1e-9)
    c1, c2 = model.sensor(p, 0.45)
    at_span = model.noise_terms(p, x=0.45)["ota1_m3"]
    assert at_span == pytest.approx(100e-6 * 4e-12 * math.hypot(1 / c1, 1 / c2) * 1.5, rel=1e-9)


def test_parasitic_shift_starts_at_zero():
    steps, shifts = model.parasitic_shift(model.ideal(ota1_out=[0.0, 3.3], ota1_error=[-1e-3, 2e-3]))
    assert steps[0] == 0.0 and steps[-1] == pytest.approx(16e-12)
    assert shifts["c_pe"][0] == 0.0 and abs(shifts["c_pe"][-1]) > 0


# FITS AND DECKS
def test_diffamp_units():
    counts, wiring = fit.diffamp_capacitors()
    assert counts == {"c_v": 6, "c_f": 4, "c_t": 2}
    assert wiring > 0


def test_diffamp_with_a_changed_unit_fails(tmp_path):
    text = (decks.ROOT / "spice" / "diffamp.spice").read_text().replace("Xcf4 sumd vd cap_cmim w=18.2u", "Xcf4 sumd vd cap_cmim w=20u")
    (tmp_path / "diffamp.spice").write_text(text)
    with pytest.raises(decks.SimulationError):
        fit.diffamp_capacitors(tmp_path / "diffamp.spice")


def test_mismatch_header():
    header = ".lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerCAP.lib cap_wcs\n.lib /kit/cornerDIO.lib dio_ss\n"
    text = decks.mismatch_header(header)
    assert "mos_ss_mismatch" in text and "cap_wcs_mismatch" in text and "dio_ss\n" in text


def test_mismatch_header_without_sections_fails():
    with pytest.raises(decks.SimulationError):
        decks.mismatch_header(".include /kit/nokit.lib\n")


def test_inline_leaves_out_the_listed_cells():
    text = decks.inline(decks.ROOT / "benches" / "model" / "conversion.sp", ["integrator"])
    assert ".subckt diffamp" in text and ".subckt integrator" not in text


def test_sweep_refuses_a_garbled_fit(tmp_path):
    context = {"corner": "tt", "process": "tt", "temp": "27", "vdd": "3.3"}
    (tmp_path / "model_parameters.json").write_text(json.dumps({"context": context, "parameters": {"no_such_parameter": 1}}))
    assert sweep.main([str(tmp_path), "--range", "narrow", "--json", str(tmp_path / "out.json")]) == 1
    assert not (tmp_path / "out.json").exists()


def test_sweep_of_ideal_blocks(tmp_path):
    context = {"corner": "tt", "process": "tt", "temp": "27", "vdd": "3.3"}
    parameters = model.ideal(ota2_offsets=[0.0, 1e-3]).as_dict()
    (tmp_path / "model_parameters.json").write_text(json.dumps({"context": context, "parameters": parameters}))
    assert sweep.main([str(tmp_path), "--range", "narrow", "--json", str(tmp_path / "out.json")]) == 0
    result = json.loads((tmp_path / "out.json").read_text())
    assert len(result["sweep"]["x"]) == 101 and result["nonlinearity_pct"] < 1e-9
    assert result["full_scale_v"] == pytest.approx(2 * 1.5 * model.gain_k(model.ideal(), True) * 0.45, rel=1e-12)


def test_inline_reaches_the_project_by_the_given_path():
    text = decks.inline(decks.ROOT / "benches" / "model" / "conversion.sp", ["integrator"], root="../..")
    assert '"../../build/rtl/sequencer.vvp"' in text and "$ROOT" not in text
