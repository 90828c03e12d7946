import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dogbone_cv import measure, post, raw

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    make_cases.main(folder)
    return folder


def test_ideal_sensor_gives_known_span_and_no_bend(cases):
    figures = post.transfer(cases / "ideal_sensor", 1.2)
    # 2 G_D C_B V_G / C0 x 0.9 = 2 x 1.5 x 0.741 pF x 2 V / 4 pF x 0.9
    assert figures["full_scale_v"] == pytest.approx(1.00035, abs=1e-6)
    assert figures["nonlinearity_pct"] < 1e-6


def test_parabola_residual_is_fifteen_percent(cases):
    figures = post.transfer(cases / "parabola", 1.2)
    assert figures["full_scale_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(15.0, abs=1e-6)


def test_curve_bent_the_other_way_gives_the_same_figure():
    x = np.linspace(0, 1, 11)
    assert measure.nonlinearity_pct(x, 2 * x - x ** 2) == pytest.approx(15.0, abs=1e-6)
    assert measure.nonlinearity_pct(x, x ** 2) == pytest.approx(15.0, abs=1e-6)


def test_bent_sensor_fails_the_linearity_row(cases):
    figures = post.transfer(cases / "bent_sensor", 1.2)
    assert figures["nonlinearity_pct"] > 10 * 0.3


def test_falling_transfer_has_negative_span():
    x = np.linspace(0, 0.9, 11)
    assert measure.full_scale(x, 2.4 - x) == pytest.approx(-0.9)
    assert measure.full_scale(x[::-1], (2.4 - x)[::-1]) == pytest.approx(-0.9)


def test_fit_does_not_depend_on_order():
    x = np.linspace(0, 0.9, 11)
    y = 1.4 + 1.11 * x + 0.01 * np.sin(7 * x)
    assert measure.nonlinearity_pct(x, y) == pytest.approx(measure.nonlinearity_pct(x[::-1], y[::-1]))


def test_worst_pick_in_both_orders():
    values = [0.4, -1.5, 1.2]
    assert measure.worst_magnitude(values) == -1.5
    assert measure.worst_magnitude(values[::-1]) == -1.5


def test_sensitivity_ratio_of_doubled_slope():
    x = np.array([0, 0.225, 0.45])
    assert measure.sensitivity_ratio(x, 1.4 + 2.2 * x, x, 1.4 + 1.1 * x) == pytest.approx(2.0)
    assert measure.sensitivity_ratio(x, 1.4 + 1.1 * x, x, 1.4 + 2.2 * x) == pytest.approx(0.5)


def test_wakeup_picks_first_settled_read_in_both_orders():
    times = np.array([20e-6, 32.5e-6, 45e-6, 57.5e-6])
    reads = np.array([2.3, 2.399, 2.4005, 2.4])
    assert measure.wakeup_time(1e-6, times, reads) == pytest.approx(31.5e-6)
    assert measure.wakeup_time(1e-6, times[::-1], reads[::-1]) == pytest.approx(31.5e-6)


def test_wakeup_refuses_an_unsettled_output():
    with pytest.raises(measure.MeasureError):
        measure.wakeup_time(0, [1, 2, 3], [1.0, 1.5, 2.0])


def test_offset_statistic_in_both_orders():
    values = [3.0, -1.0, 1.0]
    expected = 1.0 + 3 * 2.0
    assert measure.mean_plus_3sigma(values) == pytest.approx(expected)
    assert measure.mean_plus_3sigma(values[::-1]) == pytest.approx(expected)


def test_truncated_raw_file_fails(cases):
    with pytest.raises(raw.RawError):
        raw.read(cases / "truncated" / "transfer.raw")


def test_truncated_raw_file_fails_the_bench_script(cases):
    result = subprocess.run([sys.executable, "-m", "dogbone_cv.post", "transfer"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(cases / "truncated"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "cut short" in result.stderr
    assert "full_scale_v" not in result.stdout


def test_missing_raw_file_fails_the_bench_script(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dogbone_cv.post", "transfer"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_ascii_raw_file(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: x\nPlotname: Transient\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(vd)\tvoltage\nValues:\n0\t0.0\n\t1.5\n1\t1e-6\n\t2.5\n")
    plot = raw.last(path)
    assert list(plot["v(vd)"]) == [1.5, 2.5]


def test_ota1_swing_reads_only_between_integrate_phases(cases):
    # The lowest level is V_S2 as C2's electrode switch opens, then OTA 1 resets to V_G. The record
    # ends before M3 opens after the last conversion at x = 0.9, so x = 0.81 gives the lowest.
    figures = post.transfer(cases / "ideal_sensor", 1.2)
    assert figures["ota1_low_v"] == pytest.approx(make_cases.integrator_output(4e-12 / 1.81), abs=1e-6)
    assert figures["ota1_high_v"] == pytest.approx(2.0)


def test_swing_finds_a_rail_excursion_in_a_window():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.full_like(time, 2.0)
    signal[(time > 2e-6) & (time < 2.5e-6)] = 2.9    # inside the first window
    signal[(time > 6e-6) & (time < 6.2e-6)] = 0.1    # outside every window
    signal[(time > 8.1e-6) & (time < 8.3e-6)] = 1.2  # inside the second window
    low, high = measure.swing(time, signal, [1.5e-6, 8e-6], [3e-6, 9e-6])
    assert (low, high) == (pytest.approx(1.2), pytest.approx(2.9))
    assert measure.swing(time, signal, [8e-6, 1.5e-6], [9e-6, 3e-6]) == (low, high)


def test_swing_without_a_closed_window_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.swing(time, np.ones(11), [0.5e-6], [0.2e-6])


def test_ota1_swing_skips_the_reset_release_in_power_down():
    # rst_l rises at 1 us as reset is released, while ecom is still clamped at 0 V
    time = np.linspace(0, 8e-6, 801)
    rst = np.where((time > 1e-6) & (time < 3e-6) | (time > 5e-6) & (time < 6e-6), 1.2, 0.0)
    ecom = np.where(time < 2e-6, 0.0, 2.0)
    ecom[(time > 5.4e-6) & (time < 5.6e-6)] = 1.5
    record = {"time": time.astype(complex), "v(rst_l)": rst.astype(complex), "v(ecom)": ecom.astype(complex)}
    assert post.ota1_swing(record, 1.2) == (pytest.approx(1.5), pytest.approx(2.0))
