"""Block fits of the model at one corner, and the model's full scale (bench model) or its
electrode-parasitic shift (bench model_shift, argument shift) against transistor conversions.

Run by sign-off as a command bench: SIGNOFF_HEADER and SIGNOFF_NETLIST name the corner's models and
the cells, and SIGNOFF_DIR is the run folder. Every deck runs afresh; nothing is cached.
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
RESET_CPE = (0.0, 8e-12, 16e-12)   # electrode parasitics of the reset fits
SHIFT_CPE = (4e-12, 12e-12)        # electrode parasitics of the shift check, between the fit points
RANGES = ("wide", "narrow")
SIMULATIONS = 3                    # ngspice runs at once, one thread each


def diffamp_capacitors(path=decks.ROOT / "spice" / "diffamp.spice"):
    """Unit counts of C_V, C_F and C_T, from the schematic."""
    text = Path(path).read_text()
    counts = {}
    for name, nets in GROUPS.items():
        units = re.findall(rf"(?im)^x\S+\s+{nets[0]}\s+{nets[1]}\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text)
        if not units or any(unit != UNIT for unit in units):
            raise decks.SimulationError(f"{path}: {name} is not a set of {UNIT[0]} x {UNIT[1]} units")
        counts[name] = len(units)
    return counts


def sumd_wiring(netlist):
    """Wiring capacitance of the summing node in the extracted difference amplifier: its coupling to the
    far plate of each capacitor group, which adds to that group, and the rest, which loads sumd."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(r"(?ims)^\.subckt\s+diffamp\s.*?^\.ends", text)
    if not body:
        raise decks.SimulationError(f"{netlist}: no extracted diffamp")
    far = {nets[1]: name for name, nets in GROUPS.items()}
    wiring = {name: 0.0 for name in GROUPS} | {"c_sumd": 0.0}
    for first, second, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", body[0]):
        if "sumd" not in (first, second) or first == second:
            continue
        other = second if first == "sumd" else first
        wiring[far.get(other, "c_sumd")] += float(value)
    if wiring["c_sumd"] == 0:
        raise decks.SimulationError(f"{netlist}: the extracted diffamp has no wiring on sumd")
    return wiring


def error_curve(record, out, inn, cm):
    """Input error v(inp) - v(inn) against output voltage, from the servo sweep."""
    v_out = record[out].real
    error = record[cm].real - record[inn].real
    order = np.argsort(v_out)
    return v_out[order].tolist(), error[order].tolist()


def reset_fit(values, c_active=4e-12):
    """M3's charge on the island, the residues as M3 opens and the integrate step's settling, from
    one run of reset.sp.

    M3 opens alone after a settled reset, so V_S moves by its charge over C1 at x = 0 (the finite-gain
    share of a 1 mV move is under 0.1 uV). The step is read as a single pole from the remainders 0.2 and
    0.5 us after C_B steps in the C2 integrate at x = 0, against V_S2 at the read; a slewing output
    would show a tau that grows between the two."""
    names = ["vs_reset_v", "vs_open_a_v", "vs_end_a_v", "vs2_0_v", "vs2_0_200n_v", "vs2_0_500n_v", "vs_open2_0_v"]
    names += [f"{node}_open{reset}_{x}_v" for x in ("0", "9") for reset in (1, 2) for node in ("sum", "vs")]
    found = dict(zip(names, decks.require(values, names, "reset")))
    early = found["vs2_0_200n_v"] - found["vs2_0_v"]
    late = found["vs2_0_500n_v"] - found["vs2_0_v"]
    step = found["vs_open2_0_v"] - found["vs2_0_v"]
    if not 0 < late < early < step:
        raise measure.MeasureError("reset: the C2 integrate step at x = 0 does not decay towards its read")
    tau = 300e-9 / np.log(early / late)
    residue = {}
    for reset in (1, 2):
        residue[f"residue_sum_c{reset}"] = [found[f"sum_open{reset}_{x}_v"] - found["vs_reset_v"] for x in ("0", "9")]
        residue[f"residue_m3_c{reset}"] = [found[f"sum_open{reset}_{x}_v"] - found[f"vs_open{reset}_{x}_v"]
                                           for x in ("0", "9")]
    return {"q_m3": c_active * (found["vs_open_a_v"] - found["vs_end_a_v"]), "tau_s": tau,
            "fraction": early * np.exp(200e-9 / tau) / step} | residue


def reset_parameters(fits, parasitics, p):
    """Reset fits at each electrode parasitic into model parameters. The settling time constant
    becomes an effective unity-gain frequency with the model's own feedback factor at x = 0."""
    ugf = []
    for fit, c_pe in zip(fits, parasitics):
        c_others = model.c_island(p) + c_pe
        beta = p.c0 / (p.c0 + c_others)
        ugf.append(1 / (2 * np.pi * fit["tau_s"] * beta))
    changes = {"reset_cpe": list(parasitics), "q_m3": [fit["q_m3"] for fit in fits], "ugf1_hz": ugf,
               "settle_fraction": [fit["fraction"] for fit in fits]}
    for name in ("residue_sum_c1", "residue_m3_c1", "residue_sum_c2", "residue_m3_c2"):
        changes[name] = [fit[name] for fit in fits]
    return model._with(p, **changes)


def block_parameters(folder, header, netlist, temp_c, pool, statistics=True):
    """Every block fit at this corner, each deck on its own ngspice in pool. Without statistics, OTA 2's
    offset draws and the noise terms are left at zero, as the full scale needs neither."""
    folder = Path(folder)
    resets = {c_pe: pool.submit(decks.run, DECKS / "reset.sp", subfolder(folder, "reset", c_pe), header, netlist,
                                parameters={"cpe": c_pe}) for c_pe in RESET_CPE}
    jobs = {
        "blocks": pool.submit(decks.run, DECKS / "blocks.sp", folder, header, netlist),
        "charges": pool.submit(decks.run, DECKS / "charges.sp", folder, header, netlist),
    }
    if statistics:
        mismatch_header = folder / "header_mismatch.spice"
        mismatch_header.write_text(decks.mismatch_header(Path(header).read_text()))
        jobs["mismatch"] = pool.submit(decks.run, DECKS / "mismatch.sp", folder, mismatch_header, netlist,
                                       seed=os.environ.get("SIGNOFF_SEED") or 1)
        # the noise bench's own deck, run afresh here, gives the frozen charges at this corner
        jobs["noise"] = pool.submit(decks.run, decks.ROOT / "benches" / "noise.sp", folder, header, netlist)
    done = {name: job.result() for name, job in jobs.items()}

    ugf2, = decks.require(done["blocks"], ["ugf2_hz"], "blocks")
    record = raw.last(folder / "blocks_dc.raw")
    ota1_out, ota1_error = error_curve(record, "v(out1)", "v(inn1)", "v(cm1)")
    ota2_out, ota2_error = error_curve(record, "v(out2)", "v(inn2)", "v(cm2)")

    meter, after_m3, after_a, after_b, unit_before, unit_after, vd_before, vd_after = decks.require(
        done["charges"], ["meter_f", "vs_m3_v", "vs_unit_a_v", "vs_unit_b_v", "unit_before_v", "unit_after_v",
                          "vd_before_v", "vd_after_v"], "charges")
    # each meter's output falls as positive charge reaches its summing node
    q_a, q_b = meter * (after_m3 - after_a), meter * (after_a - after_b)
    q_u = meter * (unit_before - unit_after)

    offsets, vn_m3, vn_rstf, vn_hold = [], 0.0, 0.0, 0.0
    if statistics:
        operating = raw.last(folder / "mismatch.raw")
        offsets = [operating[f"v(o{n})"].real[0] - operating["v(vor)"].real[0] for n in range(1, 31)]
        vn_m3, vn_rstf, vn_hold = decks.require(done["noise"], ["vn_m3", "vn_rstf", "vn_hold"], "noise")

    counts, wiring = diffamp_capacitors(), sumd_wiring(netlist)
    p = model.Parameters(
        temp_c=temp_c, q_unit_a=q_a, q_unit_b=q_b,
        c_v=counts["c_v"] * q_u + wiring["c_v"], c_f=counts["c_f"] * q_u + wiring["c_f"],
        c_t=counts["c_t"] * q_u + wiring["c_t"], c_sumd=wiring["c_sumd"],
        v_rstf=vd_after - vd_before,
        ota1_out=ota1_out, ota1_error=ota1_error, ota2_out=ota2_out, ota2_error=ota2_error,
        ugf2_hz=ugf2, ota2_offsets=offsets,
        vn_m3=vn_m3, vn_rstf=vn_rstf, vn_hold=vn_hold)
    return reset_parameters([reset_fit(resets[c_pe].result()) for c_pe in RESET_CPE], RESET_CPE, p)


def subfolder(folder, deck, c_pe):
    """A run folder of its own for each parasitic, since a deck writes its raw file under a fixed name."""
    path = Path(folder) / f"{deck}_cpe_{1e12 * c_pe:g}p"
    path.mkdir(parents=True, exist_ok=True)
    return path


def transistor_full_scale(folder, header, netlist, high):
    """Second conversion at x = 0 and third at 0.9, wide range, on the whole circuit with the bench's
    8 pF on each electrode."""
    decks.run(DECKS / "conversion.sp", folder, header, netlist)
    _, _, output, displacement = post.conversions(raw.last(Path(folder) / "conversion.raw"), high)
    if len(output) < 3:
        raise measure.MeasureError(f"the conversion deck finished {len(output)} conversions, not 3")
    if abs(displacement[1]) > 1e-6 or abs(displacement[2] - 0.9) > 1e-6:
        raise measure.MeasureError("the second and third reads are not at 0 and 0.9 of d0")
    return output[2] - output[1], output[1]


def range_full_scales(record, high):
    """Full scale of each range from shift.sp's record, each range told by whether unit B's line
    switched: wide from the reads at 0 and 0.9 of d0, narrow from the reads at 0 and 0.45 that follow a
    narrow read at 0. memory is the narrow read at 0 right after the wide one at 0.9, less the next."""
    time, instants, output, displacement = post.conversions(record, high)
    if len(output) < 6:
        raise measure.MeasureError(f"the shift deck finished {len(output)} conversions, not 6")
    instants, output, displacement = instants[-5:], output[-5:], displacement[-5:]
    if np.max(np.abs(displacement - [0.0, 0.9, 0.0, 0.0, 0.45])) > 1e-6:
        raise measure.MeasureError("the shift deck's reads are not at 0, 0.9, 0, 0 and 0.45 of d0")
    cbb = record["v(cbb_l)"].real
    starts = np.concatenate(([instants[0] - 12.5e-6], instants[:-1]))
    narrow = [cbb[(time > start) & (time <= end)].max(initial=0.0) > high / 2 for start, end in zip(starts, instants)]
    if narrow != [False, False, True, True, True]:
        raise measure.MeasureError("the shift deck's first two reads are not wide and its last three not narrow")
    return {"wide": output[1] - output[0], "narrow": output[4] - output[3], "memory": output[2] - output[3]}


def transistor_range_full_scales(folder, header, netlist, high, c_pe):
    """Full scale of each range on the whole circuit with c_pe on each electrode."""
    folder = subfolder(folder, "shift", c_pe)
    decks.run(DECKS / "shift.sp", folder, header, netlist, parameters={"cpe": c_pe})
    return range_full_scales(raw.last(folder / "shift.raw"), high)


def model_shifts(p):
    """The model's full-scale shift in each range as both electrodes go from SHIFT_CPE[0] to SHIFT_CPE[1]."""
    return {name: model.full_scale(model._with(p, c_pe=SHIFT_CPE[1]), name == "narrow")
            - model.full_scale(model._with(p, c_pe=SHIFT_CPE[0]), name == "narrow") for name in RANGES}


def shift_error(modelled, measured):
    """Largest magnitude over the ranges of the model's shift less the transistors'."""
    if set(modelled) != set(RANGES) or set(measured) != set(RANGES):
        raise measure.MeasureError("the electrode shift needs both ranges from the model and the transistors")
    return abs(measure.worst_magnitude([modelled[name] - measured[name] for name in RANGES]))


def full_scale_figures(folder, header, netlist, temp_c, high):
    """Every fit, written to model_parameters.json, and the model's full scale against the transistors'."""
    with ThreadPoolExecutor(SIMULATIONS) as pool:
        # the transistor conversion is the longest deck, so it starts first
        conversion = pool.submit(transistor_full_scale, folder, header, netlist, high)
        p = block_parameters(folder, header, netlist, temp_c, pool)
        transistor, zero = conversion.result()
    context = {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in ("corner", "process", "temp", "vdd")}
    (folder / "model_parameters.json").write_text(json.dumps({"context": context, "parameters": p.as_dict()}, indent=1))
    predicted = model.full_scale(p)
    return {
        "full_scale_error_pct": 100 * abs(predicted - transistor) / abs(transistor),
        "full_scale_model_v": predicted,
        "full_scale_transistor_v": transistor,
        "zero_model_v": model.conversion(p, 0.0),
        "zero_transistor_v": zero,
    }


def shift_figures(folder, header, netlist, temp_c, high):
    """The model's electrode shift in each range against the transistors', and the step memory."""
    with ThreadPoolExecutor(SIMULATIONS) as pool:
        shifts = [pool.submit(transistor_range_full_scales, folder, header, netlist, high, c_pe) for c_pe in SHIFT_CPE]
        p = block_parameters(folder, header, netlist, temp_c, pool, statistics=False)
        bare, loaded = [job.result() for job in shifts]
    shift_model = model_shifts(p)
    shift_transistor = {name: loaded[name] - bare[name] for name in RANGES}
    figures = {"electrode_shift_error_mv": 1e3 * shift_error(shift_model, shift_transistor)}
    for name in RANGES:
        figures[f"electrode_shift_{name}_model_mv"] = 1e3 * shift_model[name]
        figures[f"electrode_shift_{name}_transistor_mv"] = 1e3 * shift_transistor[name]
    for c_pe, found in zip(SHIFT_CPE, (bare, loaded)):
        figures[f"step_memory_{1e12 * c_pe:g}pf_mv"] = 1e3 * found["memory"]
    return figures


# argument: (bench name, figures)
CHECKS = {"full_scale": ("model", full_scale_figures), "shift": ("model_shift", shift_figures)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    check = argv[0] if argv else "full_scale"
    if len(argv) > 1 or check not in CHECKS:
        print(f"usage: python3 -m dogbone_cv.fit [{' | '.join(CHECKS)}]", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: model: sign-off's environment lacks {error}", file=sys.stderr)
        return 2
    bench, figures_of = CHECKS[check]
    try:
        figures = figures_of(folder, header, netlist, temp_c, post.logic_high())
    except (decks.SimulationError, raw.RawError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return post.print_figures(bench, figures)


if __name__ == "__main__":
    sys.exit(main())
