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
    c_others = (p.q_unit_a + p.q_unit_b) / p.v_g + p.c_pe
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
    beta = c1 / (c1 + (p.q_unit_a + p.q_unit_b) / p.v_g + p.c_pe)
    left = math.exp(-2 * math.pi * 1e6 * beta * model.INTEGRATE_S)
    step = model.integrator_output(p, c1, False) - p.v_g
    assert step == pytest.approx(-model.gain_k(p) * (1 - left), rel=1e-9)


def test_both_ranges_settle_with_one_pole():
    # both C_B units sit on the summing island in either range, so only the step doubles
    p = model.ideal(ugf1_hz=1e6)
    c1, _ = model.sensor(p, 0.0)
    wide = model.integrator_output(p, c1, False) - model.integrator_output(model.ideal(), c1, False)
    narrow = model.integrator_output(p, c1, True) - model.integrator_output(model.ideal(), c1, True)
    assert narrow == pytest.approx(2 * wide, rel=1e-9) and wide > 0


# SEQUENCE AND RESET
def test_windows_follow_the_half_cycle_schedule():
    assert model.INTEGRATE_S == pytest.approx(2.5e-6)
    assert model.HELD_S2_S == pytest.approx(6.5e-6 - 20e-9)
    assert model.DIFFERENCE_S == pytest.approx(4.0e-6 - 20e-9)


def test_summing_residue_reaches_vs_through_the_island():
    p = model.ideal()
    c_active = 4e-12
    c_others = (p.q_unit_a + p.q_unit_b) / p.v_g + p.c_pe
    base = model.integrator_output(p, c_active, False)
    moved = model.integrator_output(p, c_active, False, residue=(1e-3, 0.0))
    assert moved - base == pytest.approx(-1e-3 * c_others / c_active, rel=1e-9)


def test_voltage_across_m3_moves_vs_one_to_one():
    p = model.ideal()
    base = model.integrator_output(p, 4e-12, False)
    assert model.integrator_output(p, 4e-12, False, residue=(0.0, 0.5e-3)) - base == pytest.approx(-0.5e-3, rel=1e-9)


def test_residue_is_read_at_the_displacement_and_parasitic():
    p = model.ideal(c_pe=8e-12, reset_cpe=[0.0, 16e-12], residue_sum_c2=[[0.0, 2e-3], [0.0, 4e-3]],
                    residue_m3_c2=[[1e-4, 1e-4], [3e-4, 3e-4]])
    assert model.reset_residue(p, 0.45, second=True) == pytest.approx((1.5e-3, 2e-4), rel=1e-9)
    assert model.reset_residue(p, 0.45, second=False) == (0.0, 0.0)


def test_m3_charge_at_the_parasitic():
    q = [2e-15, 6e-15]
    p = model.ideal(c_pe=4e-12, reset_cpe=[0.0, 16e-12], q_m3=q)
    ideal = model.ideal()
    assert model.full_scale(p) / model.full_scale(ideal) == pytest.approx(1 + 3e-15 / ideal.q_unit_a, rel=1e-9)


def test_fitted_list_needs_one_value_for_each_parasitic():
    with pytest.raises(ValueError):
        model.at_parasitic(model.ideal(reset_cpe=[0.0, 8e-12, 16e-12]), [1.0, 2.0])


def test_settling_keeps_the_fraction_left_to_the_pole():
    left = model.settled(2.0, 1.6, 1e-6, 1e6, 0.25, fraction=0.6)
    assert left - 1.6 == pytest.approx(0.4 * 0.6 * math.exp(-2 * math.pi * 0.25), rel=1e-12)


def test_reset_fit_recovers_charge_pole_and_residue():
    tau, fraction, step = 250e-9, 0.6, 0.4
    values = {"vs_reset_v": 2.0, "vs_open_a_v": 2.0, "vs_end_a_v": 2.0 - 0.7e-3, "vs2_0_v": 1.6, "vs_open2_0_v": 2.0,
              "vs2_0_200n_v": 1.6 + step * fraction * math.exp(-200e-9 / tau),
              "vs2_0_500n_v": 1.6 + step * fraction * math.exp(-500e-9 / tau)}
    for x in ("0", "9"):
        for reset in (1, 2):
            values[f"sum_open{reset}_{x}_v"] = 2.0 + 1e-5 * reset
            values[f"vs_open{reset}_{x}_v"] = 2.0
    found = fit.reset_fit(values)
    assert found["q_m3"] == pytest.approx(4e-12 * 0.7e-3, rel=1e-9)
    assert found["tau_s"] == pytest.approx(tau, rel=1e-9)
    assert found["fraction"] == pytest.approx(fraction, rel=1e-9)
    assert found["residue_sum_c2"] == pytest.approx([2e-5, 2e-5])
    assert found["residue_m3_c1"] == pytest.approx([1e-5, 1e-5])


def test_reset_fit_refuses_a_step_that_grows():
    values = {name: 2.0 for name in ("vs_reset_v", "vs_open_a_v", "vs_end_a_v", "vs_open2_0_v")}
    values |= {"vs2_0_v": 1.6, "vs2_0_200n_v": 1.7, "vs2_0_500n_v": 1.8}
    values |= {f"{node}_open{reset}_{x}_v": 2.0 for node in ("sum", "vs") for reset in (1, 2) for x in ("0", "9")}
    with pytest.raises(measure.MeasureError):
        fit.reset_fit(values)


def test_reset_parameters_give_the_pole_back_at_x_zero():
    p = fit.reset_parameters([{"q_m3": 1e-15, "tau_s": 200e-9, "fraction": 0.7, "residue_sum_c1": [0, 0],
                               "residue_m3_c1": [0, 0], "residue_sum_c2": [0, 0], "residue_m3_c2": [0, 0]}],
                             [8e-12], model.ideal())
    beta = p.c0 / (p.c0 + (p.q_unit_a + p.q_unit_b) / p.v_g + 8e-12)
    assert 1 / (2 * math.pi * p.ugf1_hz[0] * beta) == pytest.approx(200e-9, rel=1e-12)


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
    assert fit.diffamp_capacitors() == {"c_v": 6, "c_f": 4, "c_t": 2}


def test_sumd_wiring_splits_by_far_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota vdda vss\nCw0 sumd vss 1e-15\n.ends ota\n"
                       ".subckt diffamp vdda vss vd\nCw0 cvb sumd 2e-15\nCw1 sumd vd 3e-15\nCw2 sumd vss 4e-15\n"
                       "Cw3 vor sumd 1e-15\nCw4 cvb vss 9e-15\n.ends diffamp\n")
    wiring = fit.sumd_wiring(netlist)
    assert wiring == pytest.approx({"c_v": 2e-15, "c_f": 3e-15, "c_t": 0.0, "c_sumd": 5e-15})


def test_sumd_wiring_needs_the_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt diffamp vdda vss\nXcv1 sumd cvb cap_cmim w=18.2u l=18.2u\n.ends diffamp\n")
    with pytest.raises(decks.SimulationError):
        fit.sumd_wiring(netlist)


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


def test_parameters_are_set_in_the_deck():
    text = decks.inline(decks.ROOT / "benches" / "model" / "conversion.sp", ["integrator"])
    changed = decks.set_parameters(text, {"cpe": "16p"})
    assert ".param cpe=16p cpcom=8p voc=1.4" in changed


def test_unknown_parameter_is_refused():
    with pytest.raises(decks.SimulationError):
        decks.set_parameters(".param cpcom=8p\n", {"cpe": "16p"})


def test_inline_reaches_the_project_by_the_given_path():
    text = decks.inline(decks.ROOT / "benches" / "model" / "conversion.sp", ["integrator"], root="../..")
    assert '"../../build/rtl/sequencer.vvp"' in text and "$ROOT" not in text


# ELECTRODE SHIFT CHECK
def shift_record(wide=(1.40, 2.40), narrow=(1.399, 1.40, 2.39), displacement=(0.0, 0.0, 0.9, 0.0, 0.0, 0.45),
                 narrow_reads=(3, 4, 5), high=1.2):
    """Six conversions 12.5 us apart, read at valid's fall, with unit B's line pulsing in narrow ones."""
    time = np.arange(0, 85e-6, 10e-9)
    falls = 21.5e-6 + 12.5e-6 * np.arange(6)
    outputs = [1.40, *wide, *narrow]
    valid, vd, vx, cbb = (np.zeros_like(time) for _ in range(4))
    for index, fall in enumerate(falls):
        conversion = (time > fall - 12.5e-6) & (time <= fall + 0.25e-6)
        vd[conversion], vx[conversion] = outputs[index], displacement[index]
        valid[(time > fall - 1.5e-6) & (time < fall)] = high
        if index in narrow_reads:
            cbb[(time > fall - 9e-6) & (time < fall - 6.5e-6)] = high
    return {"time": time + 0j, "v(valid)": valid + 0j, "v(vd)": vd + 0j, "v(vx)": vx + 0j, "v(cbb_l)": cbb + 0j}


def test_range_full_scales_of_a_known_record():
    found = fit.range_full_scales(shift_record(), 1.2)
    assert found["wide"] == pytest.approx(1.00, abs=1e-9)
    assert found["narrow"] == pytest.approx(0.99, abs=1e-9)
    assert found["memory"] == pytest.approx(-1e-3, abs=1e-9)


def test_range_full_scales_refuse_swapped_ranges():
    with pytest.raises(measure.MeasureError):
        fit.range_full_scales(shift_record(narrow_reads=(1, 2, 3)), 1.2)


def test_range_full_scales_refuse_a_narrow_read_after_the_full_scale_step():
    with pytest.raises(measure.MeasureError):
        fit.range_full_scales(shift_record(displacement=(0.0, 0.0, 0.9, 0.0, 0.45, 0.0)), 1.2)


def test_range_full_scales_refuse_wrong_displacements():
    with pytest.raises(measure.MeasureError):
        fit.range_full_scales(shift_record(displacement=(0.0, 0.0, 0.45, 0.0, 0.0, 0.9)), 1.2)


def test_range_full_scales_refuse_a_truncated_run():
    record = {name: values[:6000] for name, values in shift_record().items()}
    with pytest.raises(measure.MeasureError):
        fit.range_full_scales(record, 1.2)


def test_shift_error_takes_the_worse_range_in_both_orders():
    measured = {"wide": -0.4e-3, "narrow": -0.3e-3}
    assert fit.shift_error({"wide": -0.5e-3, "narrow": 0.0}, measured) == pytest.approx(0.3e-3, rel=1e-9)
    assert fit.shift_error({"wide": -0.7e-3, "narrow": -0.2e-3}, measured) == pytest.approx(0.3e-3, rel=1e-9)


def test_shift_error_needs_both_ranges():
    with pytest.raises(measure.MeasureError):
        fit.shift_error({"wide": 0.0}, {"wide": 0.0, "narrow": 0.0})


def test_model_shifts_read_between_the_fit_points():
    q = [0.0, 8e-15, 32e-15]   # M3's charge at 0, 8 and 16 pF: 4e-15 at 4 pF, 20e-15 at 12 pF
    p = model.ideal(reset_cpe=[0.0, 8e-12, 16e-12], q_m3=q)
    ideal = model.ideal()
    shifts = fit.model_shifts(p)
    assert fit.SHIFT_CPE == (4e-12, 12e-12)
    assert shifts["wide"] == pytest.approx(model.full_scale(ideal) * 16e-15 / ideal.q_unit_a, rel=1e-9)
    q_narrow = ideal.q_unit_a + ideal.q_unit_b
    assert shifts["narrow"] == pytest.approx(model.full_scale(ideal, True) * 16e-15 / q_narrow, rel=1e-9)


def test_shift_deck_takes_the_electrode_parasitic():
    text = decks.inline(decks.ROOT / "benches" / "model" / "shift.sp", ["integrator"])
    assert ".param cpe=4e-12 cpcom=8p voc=1.4" in decks.set_parameters(text, {"cpe": 4e-12})
    assert "write shift.raw" in text and "v(cbb_l)" in text
