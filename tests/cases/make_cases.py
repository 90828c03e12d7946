"""Writes the raw-file cases of the measurement tests into a folder (the tests call it at start-up)."""

import sys
from pathlib import Path

import numpy as np

PERIOD = 500e-9
CONVERSION = 25 * PERIOD
C0, C_B, V_G, V_OR, G_D = 4e-12, 0.741e-12, 2.0, 1.4, 1.5


def integrator_output(capacitance):
    return V_G - C_B * V_G / capacitance


def ideal_output(x):
    """Integral C-V conversion with an ideal parallel-plate sensor: C1 = C0/(1-x), C2 = C0/(1+x)."""
    return V_OR + G_D * (integrator_output(C0 / (1 - x)) - integrator_output(C0 / (1 + x)))


def record(outputs, displacements, logic_high=1.2, en_at=1e-6, first_read=20e-6):
    """A record with one output level a conversion, valid high over the last 4 cycles of each, and OTA 1
    at V_G between integrate phases. Each line is a list of (time, level) steps."""
    steps = {"v(vd)": [(0.0, outputs[0])], "v(vx)": [(0.0, displacements[0])], "v(valid)": [(0.0, 0.0)],
             "v(en)": [(0.0, 0.0), (en_at, logic_high)], "v(ecom)": [(0.0, V_G)], "v(rst_l)": [(0.0, logic_high)],
             "v(sel1_l)": [(0.0, 0.0)], "v(sel2_l)": [(0.0, 0.0)]}
    for index, (output, x) in enumerate(zip(outputs, displacements)):
        start = first_read - 4 * PERIOD + index * CONVERSION - 21 * PERIOD
        steps["v(vd)"].append((start, output))
        steps["v(vx)"].append((start, x))
        steps["v(valid)"] += [(start + 21 * PERIOD, logic_high), (start + 24.5 * PERIOD, 0.0)]
        steps["v(sel1_l)"] += [(start + PERIOD, logic_high), (start + 9 * PERIOD, 0.0)]
        steps["v(sel2_l)"] += [(start + 9.5 * PERIOD, logic_high), (start + 25.5 * PERIOD, 0.0)]
        steps["v(rst_l)"] += [(start + 2 * PERIOD, 0.0), (start + 8.5 * PERIOD, logic_high),
                              (start + 10.5 * PERIOD, 0.0), (start + 25 * PERIOD, logic_high)]
        steps["v(ecom)"] += [(start + 2.5 * PERIOD, integrator_output(C0 / (1 - x))), (start + 8.5 * PERIOD + 10e-9, V_G),
                             (start + 11 * PERIOD, integrator_output(C0 / (1 + x))), (start + 25 * PERIOD + 10e-9, V_G)]
    return piecewise(steps)


def piecewise(steps, edge=1e-9):
    """Sample step waveforms at every step time and 1 ns before it, so each step becomes a 1 ns ramp."""
    instants = sorted({time for line in steps.values() for time, _ in line})
    times = sorted({0.0} | set(instants) | {time - edge for time in instants if time >= edge})
    vectors = {"time": times}
    for name, line in steps.items():
        line = sorted(line)
        vectors[name] = [[level for time, level in line if time <= instant][-1] for instant in times]
    return vectors


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: measurement test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], float) for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def main(folder):
    folder = Path(folder)
    for case in ("ideal_sensor", "bent_sensor", "parabola", "truncated"):
        (folder / case).mkdir(parents=True, exist_ok=True)
    displacement = np.linspace(0, 0.9, 11)
    write_raw(folder / "ideal_sensor" / "transfer.raw", record(ideal_output(displacement), displacement))

    # conventional C-V read-out: output follows C1 - C2, which bends upwards
    bent = 1 / (1 - displacement) - 1 / (1 + displacement)
    write_raw(folder / "bent_sensor" / "transfer.raw", record(V_OR + bent / bent[-1], displacement))

    # parabola with a known best-fit residual of 15% of full scale over x = 0..1
    parabola = np.linspace(0, 1, 11)
    write_raw(folder / "parabola" / "transfer.raw", record(V_OR + parabola ** 2, parabola))

    whole = (folder / "ideal_sensor" / "transfer.raw").read_bytes()
    (folder / "truncated" / "transfer.raw").write_bytes(whole[: len(whole) * 2 // 3])


if __name__ == "__main__":
    for folder in ("ideal_sensor", "bent_sensor", "parabola", "truncated"):
        (folder / folder).mkdir(exist_ok=True)
    main()
