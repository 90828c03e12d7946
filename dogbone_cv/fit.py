"""Block fits of the model at one corner, and the model's full scale against a transistor conversion.

Run by sign-off as the command bench model: SIGNOFF_HEADER and SIGNOFF_NETLIST name the corner's
models and the cells, and SIGNOFF_DIR is the run folder. Every deck runs afresh; nothing is cached.
"""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, measure, model, post, raw

DECKS = decks.ROOT / "benches" / "model"
UNIT = ("18.2u", "18.2u")   # the unit that charges.sp measures
GROUPS = {"c_v": ("sumd", "cvb"), "c_f": ("sumd", "vd"), "c_t": ("sumd", "ctb")}


def diffamp_capacitors(path=decks.ROOT / "spice" / "diffamp.spice"):
    """Unit counts of C_V, C_F and C_T, and the wiring on the summing node, from the schematic."""
    text = Path(path).read_text()
    counts = {}
    for name, nets in GROUPS.items():
        units = re.findall(rf"(?im)^x\S+\s+{nets[0]}\s+{nets[1]}\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text)
        if not units or any(unit != UNIT for unit in units):
            raise decks.SimulationError(f"{path}: {name} is not a set of {UNIT[0]} x {UNIT[1]} units")
        counts[name] = len(units)
    wiring = re.findall(r"(?im)^x\S+\s+sumd\s+vss\s+cparasitic\s+c=([0-9.]+)f", text)
    return counts, 1e-15 * sum(float(value) for value in wiring)


def error_curve(record, out, inn, cm):
    """Input error v(inp) - v(inn) against output voltage, from the servo sweep."""
    v_out = record[out].real
    error = record[cm].real - record[inn].real
    order = np.argsort(v_out)
    return v_out[order].tolist(), error[order].tolist()


def block_parameters(folder, header, netlist, temp_c):
    folder = Path(folder)
    blocks = decks.run(DECKS / "blocks.sp", folder, header, netlist)
    ugf1, ugf2 = decks.require(blocks, ["ugf1_hz", "ugf2_hz"], "blocks")
    record = raw.last(folder / "blocks_dc.raw")
    ota1_out, ota1_error = error_curve(record, "v(out1)", "v(inn1)", "v(cm1)")
    ota2_out, ota2_error = error_curve(record, "v(out2)", "v(inn2)", "v(cm2)")

    charges = decks.run(DECKS / "charges.sp", folder, header, netlist)
    meter, reset, after_m3, after_a, after_b, unit_before, unit_after, vd_before, vd_after = decks.require(
        charges, ["meter_f", "vs_reset_v", "vs_m3_v", "vs_unit_a_v", "vs_unit_b_v", "unit_before_v", "unit_after_v",
                  "vd_before_v", "vd_after_v"], "charges")
    # each meter's output falls as positive charge reaches its summing node
    q_m3, q_a, q_b = meter * (reset - after_m3), meter * (after_m3 - after_a), meter * (after_a - after_b)
    q_u = meter * (unit_before - unit_after)

    mismatch_header = folder / "header_mismatch.spice"
    mismatch_header.write_text(decks.mismatch_header(Path(header).read_text()))
    decks.run(DECKS / "mismatch.sp", folder, mismatch_header, netlist, seed=os.environ.get("SIGNOFF_SEED") or 1)
    operating = raw.last(folder / "mismatch.raw")
    offsets = [operating[f"v(o{n})"].real[0] - operating["v(vor)"].real[0] for n in range(1, 31)]

    # the noise bench's own deck, run afresh here, gives the frozen charges at this corner
    noise = decks.run(decks.ROOT / "benches" / "noise.sp", folder, header, netlist)
    vn_m3, vn_rstf, vn_hold = decks.require(noise, ["vn_m3", "vn_rstf", "vn_hold"], "noise")

    counts, c_sumd = diffamp_capacitors()
    return model.Parameters(
        temp_c=temp_c, q_unit_a=q_a, q_unit_b=q_b, q_m3=q_m3,
        c_v=counts["c_v"] * q_u, c_f=counts["c_f"] * q_u, c_t=counts["c_t"] * q_u, c_sumd=c_sumd,
        v_rstf=vd_after - vd_before,
        ota1_out=ota1_out, ota1_error=ota1_error, ota2_out=ota2_out, ota2_error=ota2_error,
        ugf1_hz=ugf1, ugf2_hz=ugf2, ota2_offsets=offsets,
        vn_m3=vn_m3, vn_rstf=vn_rstf, vn_hold=vn_hold)


def transistor_full_scale(folder, header, netlist, high):
    """Second conversion at x = 0 and third at 0.9, wide range, on the whole circuit."""
    decks.run(DECKS / "conversion.sp", folder, header, netlist)
    _, _, output, displacement = post.conversions(raw.last(Path(folder) / "conversion.raw"), high)
    if len(output) < 3:
        raise measure.MeasureError(f"the conversion deck finished {len(output)} conversions, not 3")
    if abs(displacement[1]) > 1e-6 or abs(displacement[2] - 0.9) > 1e-6:
        raise measure.MeasureError("the second and third reads are not at 0 and 0.9 of d0")
    return output[2] - output[1], output[1]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: model: sign-off's environment lacks {error}", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(2) as pool:
            conversion = pool.submit(transistor_full_scale, folder, header, netlist, post.logic_high())
            p = block_parameters(folder, header, netlist, temp_c)
            transistor, zero = conversion.result()
        predicted = model.full_scale(p)
    except (decks.SimulationError, raw.RawError, measure.MeasureError, OSError, KeyError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    context = {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in ("corner", "process", "temp", "vdd")}
    (folder / "model_parameters.json").write_text(json.dumps({"context": context, "parameters": p.as_dict()}, indent=1))
    figures = {
        "full_scale_error_pct": 100 * abs(predicted - transistor) / abs(transistor),
        "full_scale_model_v": predicted,
        "full_scale_transistor_v": transistor,
        "zero_model_v": model.conversion(p, 0.0),
        "zero_transistor_v": zero,
    }
    return post.print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
