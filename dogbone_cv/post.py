"""Figures of a whole-circuit bench from the raw files that its deck wrote in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, noise as noise_estimate, raw

LOGIC_HIGH = {"tt": 1.2, "slow": 1.14, "fast": 1.32}


def logic_high():
    value = os.environ.get("SIGNOFF_VDDL")
    if value:
        return float(value)
    return LOGIC_HIGH.get(os.environ.get("SIGNOFF_CORNER", "tt"), 1.2)


def conversions(record, high):
    """Read instants, outputs and displacements of every finished conversion."""
    time = record["time"].real
    instants = measure.read_instants(time, record["v(valid)"].real, high)
    output = measure.value_at(time, record["v(vd)"].real, instants)
    displacement = measure.value_at(time, record["v(vx)"].real, instants)
    return time, instants, output, displacement


def transfer(folder, high):
    record = raw.last(folder / "transfer.raw")
    time, instants, output, displacement = conversions(record, high)
    if len(instants) < 11:
        raise measure.MeasureError(f"transfer finished {len(instants)} conversions, not 11")
    instants, output, displacement = instants[-11:], output[-11:], displacement[-11:]
    drift = measure.value_at(time, record["v(vd)"].real, instants) - measure.value_at(time, record["v(vd)"].real, instants - 1e-6)
    start = measure.crossings(time, record["v(en)"].real, high / 2, rising=True)
    low, top = ota1_swing(record, high)
    return {
        "full_scale_v": measure.full_scale(displacement, output),
        "nonlinearity_pct": measure.nonlinearity_pct(displacement, output),
        "vd_hold_drift_mv": 1e3 * abs(measure.worst_magnitude(drift)),
        "first_read_us": 1e6 * (instants[0] - start[0]),
        "ota1_low_v": low,
        "ota1_high_v": top,
    }


def ota1_swing(record, high):
    """OTA 1's output between integrate phases, from each M3 closing to the next M3 opening, which spans
    the electrode changeover."""
    time = record["time"].real
    closes = measure.crossings(time, record["v(rst_l)"].real, high / 2, rising=True)
    m3_opens = measure.crossings(time, record["v(rst_l)"].real, high / 2, rising=False)

    # rst_l rises as reset is released, with ecom still clamped in power down
    if len(m3_opens):
        closes = closes[closes > m3_opens[0]]
    return measure.swing(time, record["v(ecom)"].real, closes, m3_opens)


def ranges(folder, high):
    record = raw.last(folder / "ranges.raw")
    time, instants, output, displacement = conversions(record, high)
    # A conversion is narrow when its second C_B unit switched at any time since the read before
    cbb = record["v(cbb_l)"].real
    starts = np.concatenate(([time[0]], instants[:-1]))
    narrow = np.array([cbb[(time > start) & (time <= end)].max(initial=0.0) > high / 2
                       for start, end in zip(starts, instants)])
    if narrow.sum() < 3 or (~narrow).sum() < 3:
        raise measure.MeasureError("ranges needs three conversions in each range")
    return {"sensitivity_ratio": measure.sensitivity_ratio(displacement[narrow], output[narrow],
                                                           displacement[~narrow], output[~narrow])}


def wakeup(folder, high):
    record = raw.last(folder / "wakeup.raw")
    time, instants, output, _ = conversions(record, high)
    start = measure.crossings(time, record["v(en)"].real, high / 2, rising=True)
    if len(start) == 0:
        raise measure.MeasureError("en never rises")
    return {"wakeup_us": 1e6 * measure.wakeup_time(start[0], instants, output)}


def offset(folder, high):
    record = raw.last(folder / "offset.raw")
    time, instants, output, _ = conversions(record, high)
    reference = measure.value_at(time, record["v(vor)"].real, instants[-1:])[0]
    return {"offset_mv": 1e3 * (output[-1] - reference)}


def parasitic(folder, high):
    record = raw.last(folder / "parasitic.raw")
    time, instants, output, _ = conversions(record, high)
    joined = measure.value_at(time, record["v(step)"].real, instants) > 1.5
    if len(instants) < 3 or joined.sum() < 1 or (~joined).sum() < 2:
        raise measure.MeasureError("parasitic needs two reads before the 16 pF joins and one after")
    before, after = output[~joined][-1], output[joined][0]
    return {"shift_mv": 1e3 * abs(after - before)}


def noise(folder, high):
    """Output noise of the narrow range at x = 0 and 0.45, with the frozen samples weighted by their
    spacing (noise_uv, noise_x45_uv) and taken as independent."""
    devices, grounds = noise_estimate.terminals((folder / "cells.spice").read_text() + (folder / "run.sp").read_text())
    references = noise_estimate.reference_resistors(devices)
    probes = {"reset1": "v(m3a)", "integrate1": "v(rstfq)", "reset2": "v(m3b)", "hold": "v(vd)"}
    figures = {}
    for case, label in (("x0", ""), ("x45", "_x45")):
        phases, frequency = {}, None
        for phase, probe in probes.items():
            frequency_here, spectra, gain = noise_estimate.read_phase(
                folder / f"noise_{case}_{phase}.raw", folder / f"ac_{case}_{phase}.raw", probe)
            if frequency is not None and not np.allclose(frequency, frequency_here):
                raise noise_estimate.NoiseError(f"{phase}: frequencies differ between phases")
            frequency = frequency_here
            phases[phase] = noise_estimate.signed_amplitudes(spectra, gain, devices, grounds, references)
        weighted, independent, unsigned = noise_estimate.estimate(frequency, phases, GAIN_DIFFERENCE)
        figures[f"noise{label}_uv"] = 1e6 * np.sqrt(weighted)
        figures[f"noise{label}_independent_uv"] = 1e6 * np.sqrt(independent)
        figures[f"noise{label}_unsigned_pct"] = 100 * unsigned
    return figures


GAIN_DIFFERENCE = 1.5  # G_D = C_V / C_F

BENCHES = {"transfer": transfer, "ranges": ranges, "wakeup": wakeup, "offset": offset, "parasitic": parasitic, "noise": noise}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m dogbone_cv.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder, logic_high())
    except (raw.RawError, measure.MeasureError, noise_estimate.NoiseError, OSError, KeyError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return print_figures(argv[0], figures)


def print_figures(bench, figures):
    """Print each figure as name = value, or fail on the first that is not a number."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: {bench}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
