"""Datasheet of the dogbone-cv macro from the recorded sign-off runs and the model."""

import argparse
import csv
import io
import json
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, post, raw

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m dogbone_cv.datasheet"
CONFIGS = ("dogbone", "integrator", "crossings", "ota", "bias", "lshift", "diffamp", "macro")
PLOT_CORNERS = ("tt", "slow", "fast")
RANGES = ("wide", "narrow")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_KEYS = ("run", "corner", "process", "temp", "vdd", "range", "parameters", "full_scale_v", "nonlinearity_pct",
              "sweep", "parasitic", "offset_mean_mv", "offset_3sigma_mv", "noise_uv", "noise_terms_uv")
SWEEP_POINTS = 101
PARASITIC_STEP_PF = 16.0
PLOT_LIMIT_BYTES = 60_000
TRANSFER_READS = 11
MATCH_TOLERANCE = 1e-4  # relative, against the six digits that values.csv keeps
LAYOUT_PICTURE = ROOT / "doc" / "integrator_layout.png"
MACRO_PICTURE = ROOT / "doc" / "dogbone_layout.png"
MACRO = "dogbone"
LEF = "build/layout/dogbone.lef"
KIT_CELL_PREFIX = "sg13g2_"

EXTRACTED = "extracted"
EXTRACTED_MACRO = "extracted macro"
EXTRACTED_CORE = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"
RTL = "RTL in Icarus"
FLOW = "sequencer layout, stock flow"
COMMAND_MARKS = {"sequencer": RTL, "flow": FLOW, "model": MODEL + " against {transistors}",
                 "model_shift": MODEL + " against {transistors}",
                 "gates": "{transistors}, beside a reference copy with the changeover halves apart"}


class DatasheetError(Exception):
    pass


# CONFIGURATIONS

def load_config(name, root=ROOT):
    """A sign-off configuration with its included files merged, as lists of rows and corners."""
    path = root / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    merged = {"spec": [], "corner": [], "bench": []}
    pending = [path]
    while pending:
        current = pending.pop()
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{current}: {error}") from None
        for key in merged:
            merged[key] += data.get(key, [])
        if "include" in data:
            pending.append(root / data["include"])
    return merged


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within ±{high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    raise DatasheetError(f"row {spec['name']} has no limit")


# RECORDED RUNS

@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    table: dict
    values: list

    @property
    def provenance(self):
        return (f"signoff run signoff/{self.name}.toml, report version {self.report['version']}, "
                f"verdict {self.report['verdict']}")

    def values_of(self, row):
        return [entry for entry in self.values if entry["row"] == row]

    def spec_items(self):
        return {item["name"]: item for item in self.report["checks"]["spec"]["items"]}


def read_table(path):
    """spec/table.md as {row text: {column: text}}."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_COLUMNS \
            or not lines[1].startswith("|---"):
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_COLUMNS)}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        if cells[0] in rows:
            raise DatasheetError(f"{path}: two rows read {cells[0]!r}")
        rows[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return rows


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
        return list(reader)


def load_run(signoff, name):
    folder = Path(signoff) / name
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: missing, so signoff run signoff/{name}.toml has not been run there")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: not JSON ({error})") from None
    for key in ("version", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{report_path}: no {key} section")
    if "items" not in report["checks"].get("spec", {}):
        raise DatasheetError(f"{report_path}: no spec check with items")
    for needed in ("table.md", "values.csv"):
        if not (folder / "spec" / needed).is_file():
            raise DatasheetError(f"{folder / 'spec' / needed}: missing")
    return Run(name, folder, report, read_table(folder / "spec" / "table.md"), read_values(folder / "spec" / "values.csv"))


# NETLIST MARKING

def extracted_cells(cells_file):
    """Drawn cells that a run's cells.spice takes from an extraction, from signoff's comment above each
    cell. signoff extracts the kit cells that a bench uses as well, and those are left out."""
    text = cells_file.read_text()
    cells = set(re.findall(r"^\* (\S+), extracted by", text, re.MULTILINE))
    return sorted(cell for cell in cells if not cell.startswith(KIT_CELL_PREFIX))


def bench_cells(run_folder, bench):
    cell_files = sorted((Path(run_folder) / "spec" / bench).glob("*/cells.spice"))
    if not cell_files:
        raise DatasheetError(f"{Path(run_folder) / 'spec' / bench}: no run with a cells.spice, so its netlist is unknown")
    kinds = {tuple(extracted_cells(path)) for path in cell_files}
    if len(kinds) > 1:
        raise DatasheetError(f"{bench}: runs of one bench were given different netlists")
    return kinds.pop()


def cells_label(cells):
    if MACRO in cells:
        return EXTRACTED_MACRO
    if cells == ("integrator",):
        return EXTRACTED_CORE
    if cells:
        return f"{EXTRACTED} {', '.join(cells)}"
    return SCHEMATIC


def netlist_label(run_folder, bench, recorded):
    """What a figure simulated, from the cells that its bench's runs were given. signoff's values.csv
    says schematic for every figure of a models-kind configuration, even where its cells have layouts."""
    if recorded not in ("layout", "schematic", "configured"):
        raise DatasheetError(f"{bench}: unknown netlist {recorded!r} in values.csv")
    # signoff also says configured for some plain decks (noise, ota_gain), whose cells tell their netlist
    if recorded == "configured" and COMMAND_MARKS.get(bench) in (RTL, FLOW):
        return COMMAND_MARKS[bench]
    cells = bench_cells(run_folder, bench)
    if recorded == "layout" and not cells:
        raise DatasheetError(f"{bench}: values.csv says layout, but its runs were given no extracted cell")
    label = cells_label(cells)
    return COMMAND_MARKS[bench].format(transistors=label) if bench in COMMAND_MARKS else label


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    where: str
    status: str
    netlist: str


def status_text(table_status, item):
    match = re.match(r"(met|missed|not measured)\b", table_status)
    if not match:
        raise DatasheetError(f"unknown status {table_status!r}")
    words = [match.group(1)]
    if "(stretch)" in table_status:
        words.append("(stretch)")
    if item and item.get("pending"):
        words.append("(pending)")
    return " ".join(words)


def electrical_rows(run, config):
    items = run.spec_items()
    rows = []
    for spec in config["spec"]:
        about = spec.get("about", spec["name"])
        entry = run.table.get(about)
        if entry is None:
            raise DatasheetError(f"{run.folder}/spec/table.md: no row for {spec['name']} ({about})")
        recorded = {value["netlist"] for value in run.values_of(spec["name"])}
        bench = spec["figure"].split(".")[0]
        labels = {netlist_label(run.folder, bench, netlist) for netlist in recorded}
        if len(labels) > 1:
            raise DatasheetError(f"{spec['name']}: figures from different netlists {sorted(labels)}")
        worst = f"{entry['Worst']} {entry['Unit']}".strip() if entry["Worst"] else "–"
        rows.append(Row(spec["name"], about, limit_text(spec), worst, entry["Where"] or "–",
                        status_text(entry["Status"], items.get(spec["name"])), labels.pop() if labels else "–"))
    return rows


def recorded_value(run, row, where):
    found = [float(value["value"]) for value in run.values_of(row) if value["where"] == where]
    if len(found) != 1:
        raise DatasheetError(f"{run.folder}/spec/values.csv: {len(found)} values of {row} at {where}, not one")
    return found[0]


def check_match(what, computed, recorded):
    if abs(computed - recorded) > MATCH_TOLERANCE * max(abs(recorded), 1e-3):
        raise DatasheetError(f"{what}: the raw file gives {computed:.6g}, the run recorded {recorded:.6g}, "
                             "so the folder holds files of different runs")


# WAVEFORMS

def logic_high(config, corner):
    for entry in config["corner"]:
        if entry["name"] == corner:
            if "vddl" not in entry.get("params", {}):
                raise DatasheetError(f"corner {corner} gives no vddl")
            return entry["params"]["vddl"]
    raise DatasheetError(f"no corner {corner} in the configuration")


def raw_record(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return raw.last(path)
    except raw.RawError as error:
        raise DatasheetError(str(error)) from None


def transfer_curves(run, config):
    curves = {}
    for corner in PLOT_CORNERS:
        record = raw_record(run.folder / "spec" / "transfer" / corner / "transfer.raw")
        try:
            _, instants, output, displacement = post.conversions(record, logic_high(config, corner))
        except (measure.MeasureError, KeyError) as error:
            raise DatasheetError(f"transfer at {corner}: {error}") from None
        if len(instants) < TRANSFER_READS:
            raise DatasheetError(f"transfer at {corner} finished {len(instants)} conversions, not {TRANSFER_READS}")
        output, displacement = output[-TRANSFER_READS:], displacement[-TRANSFER_READS:]
        span = measure.full_scale(displacement, output)
        check_match(f"transfer full scale at {corner}", span, recorded_value(run, "full_scale", corner))
        slope, intercept = measure.line_fit(displacement, output)
        residual = 100 * (output - (slope * displacement + intercept)) / abs(span)
        curves[corner] = {"x": displacement, "vd": output, "residual_pct": residual}
    return curves


def wakeup_waveform(run, config, corner="tt"):
    high = logic_high(config, corner)
    record = raw_record(run.folder / "spec" / "wakeup" / corner / "wakeup.raw")
    try:
        time, instants, output, _ = post.conversions(record, high)
        return {"time": time, "vd": record["v(vd)"].real, "en": record["v(en)"].real,
                "valid": record["v(valid)"].real, "reads": instants, "read_vd": output}
    except (measure.MeasureError, KeyError) as error:
        raise DatasheetError(f"wakeup at {corner}: {error}") from None


def parasitic_points(run, config):
    """Output shift of the parasitic bench at 16 pF on ecom, from the reads before and after the step,
    or the printed shift where a corner has no raw file."""
    points = {}
    for corner in PLOT_CORNERS:
        path = run.folder / "spec" / "parasitic" / corner / "parasitic.raw"
        printed = recorded_value(run, "parasitic_shift", corner)
        if not path.exists():
            points[corner] = {"shift_mv": printed, "from_raw": False}
            continue
        record = raw_record(path)
        try:
            time, instants, output, _ = post.conversions(record, logic_high(config, corner))
            joined = measure.value_at(time, record["v(step)"].real, instants) > 1.5
        except (measure.MeasureError, KeyError) as error:
            raise DatasheetError(f"parasitic at {corner}: {error}") from None
        if joined.sum() < 1 or (~joined).sum() < 1:
            raise DatasheetError(f"parasitic at {corner}: no read on each side of the step")
        shift = 1e3 * abs(output[joined][0] - output[~joined][-1])
        check_match(f"parasitic shift at {corner}", shift, printed)
        points[corner] = {"shift_mv": shift, "from_raw": True}
    return points


# MODEL

def load_models(folder):
    folder = Path(folder)
    models = {}
    for range_name in RANGES:
        for corner in PLOT_CORNERS:
            path = folder / f"{range_name}_{corner}.json"
            if path.exists():
                model = read_model(path)
                if (model["range"], model["corner"]) != (range_name, corner):
                    raise DatasheetError(f"{path}: holds range {model['range']} at {model['corner']}")
                models[range_name, corner] = model
    if ("wide", "tt") not in models:
        raise DatasheetError(f"{folder / 'wide_tt.json'}: missing, so run make model RANGE=wide CORNER=tt")
    return models


def read_model(path):
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    sweep, parasitic = data["sweep"], data["parasitic"]
    if not all(isinstance(part, dict) for part in (sweep, parasitic, data["noise_terms_uv"], data["parameters"])):
        raise DatasheetError(f"{path}: sweep, parasitic, parameters and noise_terms_uv must be objects")
    if len(sweep.get("x", [])) != SWEEP_POINTS or len(sweep.get("vd", [])) != SWEEP_POINTS:
        raise DatasheetError(f"{path}: the sweep does not hold {SWEEP_POINTS} displacements and outputs")
    lengths = {len(parasitic.get(key, [])) for key in ("cp_pf", "ecom_shift_mv", "electrode_shift_mv")}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise DatasheetError(f"{path}: the parasitic sweep is missing or its lists differ in length")
    if min(parasitic["cp_pf"]) > 0 or max(parasitic["cp_pf"]) < PARASITIC_STEP_PF:
        raise DatasheetError(f"{path}: the parasitic sweep does not cover 0 to {PARASITIC_STEP_PF:g} pF")
    if not data["noise_terms_uv"]:
        raise DatasheetError(f"{path}: no noise terms")
    numbers = [data[key] for key in ("full_scale_v", "nonlinearity_pct", "offset_mean_mv", "offset_3sigma_mv",
                                     "noise_uv", "temp", "vdd")]
    numbers += list(data["noise_terms_uv"].values()) + sweep["vd"] + parasitic["ecom_shift_mv"]
    numbers += parasitic["electrode_shift_mv"]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in numbers):
        raise DatasheetError(f"{path}: a figure is not a number")
    return data


def shift_from_zero(model, key):
    """The model's shift against the parasitic, taken from 0 pF as in the parasitic bench, whatever
    parasitic the model's own sweep is referred to."""
    parasitic = model["parasitic"]
    order = np.argsort(parasitic["cp_pf"])
    capacitance = np.asarray(parasitic["cp_pf"], float)[order]
    shift = np.asarray(parasitic[key], float)[order]
    return capacitance, shift - np.interp(0.0, capacitance, shift)


def shift_at_step(model, key):
    capacitance, shift = shift_from_zero(model, key)
    return float(np.interp(PARASITIC_STEP_PF, capacitance, shift))


# PINS AND PHASES

PINS = {
    "vdda": ("supply", "analog supply, 3.0 to 3.6 V"),
    "vddl": ("supply", "logic supply, 1.14 to 1.32 V"),
    "vss": ("supply", "ground of both supplies"),
    "clk": ("input, vddl", "2 MHz clock, 40 to 60% duty"),
    "rst_n": ("input, vddl", "asynchronous reset, active low, aborts a conversion and forces power down at once"),
    "en": ("input, vddl", "enable, conversions repeat while it is high"),
    "range_sel": ("input, vddl", "0 for the wide range, 1 for the narrow range, sampled at each conversion's start"),
    "valid": ("output, vddl", "high over the first three cycles of hold, and V_D is read at its fall"),
    "busy": ("output, vddl", "high from wake to power down, and the clock may stop only while it is low"),
    "e1": ("analog", "sensor electrode of C1"),
    "e2": ("analog", "sensor electrode of C2"),
    "ecom": ("analog output", "sensor common electrode, driven by OTA 1"),
    "vg": ("analog input", "V_G, charge and OTA 1 reference, 2.0 V"),
    "vor": ("analog input", "V_OR, output reference, 1.4 V"),
    "voc": ("analog input", "V_OC, offset trim, 1.4 V for no trim"),
    "vd": ("analog output", "V_D, the converter output"),
    "on_l": ("input, vddl", "power-up, from the sequencer's busy, and low holds the analog side in power down"),
    "rst_l": ("input, vddl", "M3, the integrator reset"),
    "sel1_l": ("input, vddl", "C1's electrode switch, e1 to the summing node"),
    "sel2_l": ("input, vddl", "C2's electrode switch, e2 to the summing node"),
    "cba_l": ("input, vddl", "bottom plate of C_B unit A, vss or vg"),
    "cbb_l": ("input, vddl", "bottom plate of C_B unit B, which moves in the narrow range only"),
    "rstf_l": ("input, vddl", "C_F reset of the difference amplifier"),
    "smp_l": ("input, vddl", "C_V input switch of the difference amplifier"),
    "trim_l": ("input, vddl", "C_T to V_OC in the difference phase, to V_OR otherwise"),
}
SEQUENCER_PHASES = {"pd", "rst", "sel1", "sel2", "cba", "cbb", "rstf", "smp", "trim"}
SYNCHRONISER_CYCLES = 2
PHASE_ORDER = ("WAKE", "SETTLE", "C1_RESET", "C1_INTEGRATE", "C2_RESET", "C2_INTEGRATE", "DIFFERENCE", "HOLD")
SIDES = ("left", "right", "bottom", "top")
EDGE_TOLERANCE = 1e-6  # um, far under Magic's 5 nm grid


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise DatasheetError(f"{path}: no .subckt {name}")


def module_ports(path):
    ports = re.findall(r"^\s*(?:input|output)\s+logic\s+(\w+)", path.read_text(), re.MULTILINE)
    if not ports:
        raise DatasheetError(f"{path}: no ports found")
    return ports


def pin_rows(root=ROOT):
    """The macro's ports and the sequencer's own pins, each as (pin, kind, function) in the order of PINS."""
    macro = subckt_ports(root / "spice" / "dogbone.spice", MACRO)
    sequencer = [port for port in module_ports(root / "rtl" / "sequencer.sv") if port not in SEQUENCER_PHASES]
    unknown = sorted(set(macro + sequencer) - set(PINS))
    if unknown:
        raise DatasheetError(f"ports without a pin description: {', '.join(unknown)}")
    gone = sorted(set(PINS) - set(macro + sequencer))
    if gone:
        raise DatasheetError(f"pin descriptions of ports that no longer exist: {', '.join(gone)}")
    order = list(PINS)

    def rows(ports):
        return [(pin, *PINS[pin]) for pin in sorted(dict.fromkeys(ports), key=order.index)]

    return {"macro": rows(macro), "sequencer": rows(sequencer)}


def phase_cycles(root=ROOT):
    """Cycles of each phase, from the sequencer's last_cycle function (a phase lasts its last cycle plus one)."""
    text = (root / "rtl" / "sequencer.sv").read_text()
    body = re.search(r"function automatic logic \[2:0\] last_cycle.*?endfunction", text, re.DOTALL)
    if not body:
        raise DatasheetError("rtl/sequencer.sv: no last_cycle function")
    cycles = {}
    for names, count in re.findall(r"^\s*([A-Z0-9_, ]+):\s*last_cycle\s*=\s*3'd(\d)", body.group(0), re.MULTILINE):
        for name in names.split(","):
            cycles[name.strip()] = int(count) + 1
    missing = [phase for phase in PHASE_ORDER if phase not in cycles]
    if missing:
        raise DatasheetError(f"rtl/sequencer.sv: no cycle count for {', '.join(missing)}")
    return cycles


# LEF

@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict  # pin: [(layer, x1, y1, x2, y2)]
    obstructions: list  # layers, in the order of the OBS section

    @property
    def area_um2(self):
        return self.width * self.height


def lef_statement(words, start, path, what):
    """The words from words[start] up to the statement's semicolon, and the semicolon's index."""
    end = start
    while end < len(words) and words[end] != ";":
        end += 1
    if end == len(words):
        raise DatasheetError(f"{path}: {what} has no closing semicolon")
    return words[start:end], end


def lef_numbers(words, path, what):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise DatasheetError(f"{path}: unparsed {what} {' '.join(words)!r}") from None


def read_lef(path, name=MACRO):
    """One macro of a LEF file: its SIZE, each pin's RECTs with their layers, and the OBS layers."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so run make abstract, which writes it with Magic from the macro's GDS")
    words = re.sub(r"#[^\n]*", "", path.read_text()).split()

    def word_after(index):
        if index + 1 >= len(words):
            raise DatasheetError(f"{path}: cut short after {words[index]}")
        return words[index + 1]

    macros = {}
    state, macro, pin, layer = "library", None, None, None
    index = 0
    while index < len(words):
        word = words[index]
        if state == "library" and word == "MACRO":
            macro = {"name": word_after(index), "size": None, "pins": {}, "obs": []}
            state = "macro"
            index += 2
            continue
        if state == "macro":
            if word == "SIZE":
                statement, index = lef_statement(words, index + 1, path, f"SIZE of {macro['name']}")
                if len(statement) != 3 or statement[1] != "BY":
                    raise DatasheetError(f"{path}: unparsed SIZE of {macro['name']} {' '.join(statement)!r}")
                macro["size"] = tuple(lef_numbers(statement[::2], path, f"SIZE of {macro['name']}"))
            elif word == "PIN":
                pin = word_after(index)
                macro["pins"][pin] = []
                state = "pin"
                index += 2
                continue
            elif word == "OBS":
                state = "obs"
            elif word == "END" and word_after(index) == macro["name"]:
                macros[macro["name"]] = macro
                state = "library"
                index += 2
                continue
        elif state == "pin":
            if word == "PORT":
                state, layer = "port", None
            elif word == "END":
                if word_after(index) != pin:
                    raise DatasheetError(f"{path}: pin {pin} ends as {word_after(index)}")
                state = "macro"
                index += 2
                continue
        elif state in ("port", "obs"):
            if word == "LAYER":
                layer = word_after(index)
                if state == "obs" and layer not in macro["obs"]:
                    macro["obs"].append(layer)
            elif word == "RECT" and state == "port":
                statement, index = lef_statement(words, index + 1, path, f"RECT of pin {pin}")
                numbers = lef_numbers(statement, path, f"RECT of pin {pin}")
                if len(numbers) != 4 or layer is None:
                    raise DatasheetError(f"{path}: unparsed RECT of pin {pin} {' '.join(statement)!r}")
                x1, y1, x2, y2 = numbers
                macro["pins"][pin].append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            elif word in ("POLYGON", "VIA") and state == "port":
                raise DatasheetError(f"{path}: pin {pin} has a {word}, and only RECTs are read")
            elif word == "END":
                state = "pin" if state == "port" else "macro"
        index += 1
    if state != "library":
        raise DatasheetError(f"{path}: cut short inside MACRO {macro['name']}")
    if name not in macros:
        raise DatasheetError(f"{path}: no MACRO {name}")
    found = macros[name]
    if found["size"] is None:
        raise DatasheetError(f"{path}: MACRO {name} has no SIZE")
    width, height = found["size"]
    for pin, rectangles in found["pins"].items():
        if not rectangles:
            raise DatasheetError(f"{path}: pin {pin} has no RECT")
        for layer, x1, y1, x2, y2 in rectangles:
            if x1 < -EDGE_TOLERANCE or y1 < -EDGE_TOLERANCE or x2 > width + EDGE_TOLERANCE \
                    or y2 > height + EDGE_TOLERANCE:
                raise DatasheetError(f"{path}: a RECT of pin {pin} lies outside the macro's {width:g} by {height:g} um")
    return Macro(name, width, height, found["pins"], found["obs"])


def edge_side(macro, x1, y1, x2, y2):
    distances = {"left": x1, "right": macro.width - x2, "bottom": y1, "top": macro.height - y2}
    nearest = min(distances.values())
    sides = [side for side in SIDES if distances[side] <= nearest + EDGE_TOLERANCE]

    # A strap along a whole edge touches the two edges at its ends as well, so a tie goes to the edge
    # that the rectangle runs along.
    along = ("bottom", "top") if x2 - x1 >= y2 - y1 else ("left", "right")
    return next((side for side in sides if side in along), sides[0])


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def macro_pin_rows(macro, descriptions):
    """(pin, kind, side, layer, position, size, function) for each rectangle of each pin, in the order of
    the descriptions, which must name exactly the LEF's pins."""
    named = [pin for pin, _, _ in descriptions]
    missing = [pin for pin in named if pin not in macro.pins]
    if missing:
        raise DatasheetError(f"pins missing from the LEF of {macro.name}: {', '.join(missing)}")
    unknown = sorted(set(macro.pins) - set(named))
    if unknown:
        raise DatasheetError(f"LEF pins of {macro.name} that are no port of its schematic: {', '.join(unknown)}")
    rows = []
    for pin, kind, function in descriptions:
        placed = []
        for layer, x1, y1, x2, y2 in macro.pins[pin]:
            side = edge_side(macro, x1, y1, x2, y2)
            low, high, length = (y1, y2, macro.height) if side in ("left", "right") else (x1, x2, macro.width)
            position = um((low + high) / 2)
            if low <= EDGE_TOLERANCE and high >= length - EDGE_TOLERANCE:
                position += " (whole edge)"
            size = f"{um(x2 - x1)} x {um(y2 - y1)}"
            placed.append((SIDES.index(side), (low + high) / 2, side, layer, position, size))
        for number, (_, _, side, layer, position, size) in enumerate(sorted(placed)):
            first = number == 0
            rows.append((f"`{pin}`", kind if first else "", side, layer, position, size, function if first else ""))
    return rows


# PLOTS

COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (see requirements.txt)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8})
    return matplotlib.pyplot


def png(figure, source):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, source, fontsize=6, color="dimgray")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90, metadata={"Software": None})
    pyplot().close(figure)
    return buffer.getvalue()


def transfer_plot(curves, source):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True, height_ratios=[3, 2])
    for corner, curve in curves.items():
        x = 100 * curve["x"]
        top.plot(x, curve["vd"], "o-", color=COLOURS[corner], markersize=3, label=corner)
        bottom.plot(x, curve["residual_pct"], "o-", color=COLOURS[corner], markersize=3)
    top.set_title("Transfer, wide range, 8 pF on each sensor node")
    top.set_ylabel("V_D (V)")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)
    bottom.set_ylabel("residual (%FS)")
    bottom.set_xlabel("displacement (% of d0)")
    bottom.grid(alpha=0.3)
    return png(figure, source)


def wakeup_plot(wave, source):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[3, 1])
    time = 1e6 * wave["time"]
    top.plot(time, wave["vd"], color="tab:blue", linewidth=0.8)
    top.plot(1e6 * wave["reads"], wave["read_vd"], "o", color="tab:red", markersize=4, label="read at valid's fall")
    top.set_title("Wake-up at tt, 90% of d0, wide range")
    top.set_ylabel("V_D (V)")
    top.legend(loc="lower right")
    top.grid(alpha=0.3)
    bottom.plot(time, wave["en"], color="tab:gray", linewidth=0.8, label="en")
    bottom.plot(time, wave["valid"], color="tab:green", linewidth=0.8, label="valid")
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", ncol=2, fontsize=7)
    bottom.grid(alpha=0.3)
    return png(figure, source)


def parasitic_plot(models, points, source):
    plt = pyplot()
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in PLOT_CORNERS:
        model = models.get(("wide", corner))
        if model:
            for key, style in (("ecom_shift_mv", "-"), ("electrode_shift_mv", ":")):
                capacitance, shift = shift_from_zero(model, key)
                axes.plot(capacitance, np.abs(shift), style, color=COLOURS[corner])
        point = points[corner]
        axes.plot([0, PARASITIC_STEP_PF], [0, point["shift_mv"]], "o" if point["from_raw"] else "s",
                  color=COLOURS[corner], markersize=5)

    # one legend entry for each corner and for each kind of trace
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in PLOT_CORNERS]
    handles += [Line2D([], [], color="black", linestyle="-", label="model, ecom"),
                Line2D([], [], color="black", linestyle=":", label="model, each electrode"),
                Line2D([], [], color="black", marker="o", linestyle="", label="transistors, ecom")]
    if not all(point["from_raw"] for point in points.values()):
        handles.append(Line2D([], [], color="black", marker="s", linestyle="", label="printed shift, ecom"))
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="upper left")
    axes.set_title("Output shift at 50% of d0 against sensor parasitics, wide range")
    axes.set_xlabel("parasitic to ground (pF)")
    axes.set_ylabel("|output shift| (mV)")
    axes.grid(alpha=0.3)
    return png(figure, f"points: {source}; lines: model")


# DOCUMENT

BLOCK_SECTIONS = (
    ("macro", "Drawn macro", "The macro bench wakes the front end and converts at 0, 45 and 90% of d0 on the "
                             "macro's extraction, and the same run checks its DRC, LVS and LEF."),
    ("integrator", "Integrator core alone", "The core bench drives the phases from sources through 1 kOhm and "
                                            "reads V_S1 - V_S2."),
    ("ota", "OTA alone", "The loops' switches and capacitors and the bias are schematics around the drawn OTA."),
    ("bias", "Bias reference alone", "Both OTA mirrors load the drawn bias reference."),
    ("lshift", "Level shifters alone", "The shifter bench runs both drawn shifter cells, and also at sf and -40 C, "
                                       "where the latch's pull-down is weakest against its PMOS."),
    ("diffamp", "Difference amplifier alone", "OTA 2 is drawn inside the difference amplifier, and the bench "
                                              "includes the bias schematic."),
)
BENCH_MARKS = ("transfer", "wakeup", "parasitic")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_rows(config):
    rows = []
    for corner in config["corner"]:
        passives = "typical" if "res" not in corner else f"res {corner['res']}, cap {corner['cap']}"
        vddl = corner.get("params", {}).get("vddl")
        rows.append((corner["name"], corner["process"], passives, f"{corner['vdd']:g} V",
                     f"{vddl:g} V" if vddl is not None else "–", f"{corner['temp']:g} C"))
    return rows


def electrical_table(rows):
    return table(["Row", "Description", "Limit", "Worst", "Where", "Status", "Netlist"],
                 [(f"`{row.name}`", row.about, row.limit, row.worst, row.where, row.status, row.netlist)
                  for row in rows])


def model_tables(models):
    summary, terms = [], {}
    for (range_name, corner), model in models.items():
        conditions = f"{corner} ({model['process']}, {model['vdd']:g} V, {model['temp']:g} C)"
        summary.append((range_name, conditions, f"{model['full_scale_v']:.4f}", f"{model['nonlinearity_pct']:.3f}",
                        f"{shift_at_step(model, 'ecom_shift_mv'):.2f}",
                        f"{shift_at_step(model, 'electrode_shift_mv'):.2f}",
                        f"{model['offset_mean_mv']:.2f}", f"{model['offset_3sigma_mv']:.2f}",
                        f"{model['noise_uv']:.0f}", MODEL))
        for term, value in model["noise_terms_uv"].items():
            terms.setdefault(term, {})[range_name, corner] = value
    columns = list(models)
    first = table(["Range", "Corner", "Full scale, model (V)", "Nonlinearity, model (%FS)",
                   "Shift, 16 pF on ecom, model (mV)", "Shift, 16 pF on each electrode, model (mV)",
                   "Offset mean, model (mV)", "Offset 3 sigma, model (mV)", "Noise, model (uV rms)", "Source"], summary)
    second = table(["Noise term, model (uV rms)"] + [f"{range_name} {corner}" for range_name, corner in columns],
                   [[term] + [f"{values[key]:.0f}" if key in values else "–" for key in columns]
                    for term, values in terms.items()])
    return first, second


def optional_value(run, row, where):
    """A recorded value, or None where the row was not measured there."""
    found = [float(value["value"]) for value in run.values_of(row) if value["where"] == where]
    if len(found) > 1:
        raise DatasheetError(f"{run.folder}/spec/values.csv: {len(found)} values of {row} at {where}, not one")
    return found[0] if found else None


def number_or_dash(value, digits):
    return "–" if value is None else f"{value:.{digits}f}"


def difference_table(models, run, points):
    """Each corner's figures where the model and the transistors meet: ecom's shift from the parasitic
    bench and the model's sweep, and the model bench's two comparison rows."""
    rows = []
    for corner in PLOT_CORNERS:
        model = models.get(("wide", corner))
        model_shift = abs(shift_at_step(model, "ecom_shift_mv")) if model else None
        rows.append((corner, f"{points[corner]['shift_mv']:.2f}", number_or_dash(model_shift, 2),
                     number_or_dash(optional_value(run, "model_electrode_shift", corner), 2),
                     number_or_dash(optional_value(run, "model_agreement", corner), 3)))
    return table(["Corner", "Shift, 16 pF on ecom, transistors (mV)", "Shift, 16 pF on ecom, model (mV)",
                  "Electrode shift, model against transistors (mV)", "Full scale, model against transistors (%)"],
                 rows)


def relative(path, out):
    return Path(os.path.relpath(path, out)).as_posix()


def figure_value(run, key):
    value = run.report.get("figures", {}).get(key)
    if isinstance(value, dict):
        value = value.get("value")
    if not isinstance(value, (int, float)) or not np.isfinite(value):
        raise DatasheetError(f"{run.folder / 'report.json'}: no figure {key}, so the LVS check of "
                             f"signoff/{run.name}.toml did not finish there")
    return value


def area_text(area_um2):
    return f"{area_um2:,.0f} um2 ({area_um2 / 1e6:.4f} mm2)"


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def block_sections(runs, rows):
    parts = []
    for name, heading, text in BLOCK_SECTIONS:
        parts += [f"### {heading}", "", f"From `{runs[name].provenance}`. {text}", "", electrical_table(rows[name]), ""]
    return parts


def document(data, out):
    runs, rows, models, marks = data["runs"], data["rows"], data["models"], data["marks"]
    dogbone, integrator, crossings, macro_run = runs["dogbone"], runs["integrator"], runs["crossings"], runs["macro"]
    macro = data["macro"]
    cycles = data["cycles"]
    conversion = sum(cycles[phase] for phase in PHASE_ORDER[2:])
    first_read = SYNCHRONISER_CYCLES + cycles["WAKE"] + cycles["SETTLE"] + conversion - 1  # valid falls a cycle before hold ends
    summary, terms = model_tables(models)
    parts = [
        f"Generated by `{COMMAND}` (make datasheet) from the recorded sign-off runs and the model. Edit the "
        "generator, not this file.",
        "",
        "# dogbone-cv datasheet",
        "",
        "dogbone-cv is a switched-capacitor capacitance-to-voltage front end on IHP SG13G2 for a tyre-pressure "
        "chip, delivered as a hard macro. It reads a fully differential capacitive pressure sensor with a common "
        "electrode by integral C-V conversion. Each sensor capacitor in turn is the feedback capacitor of an "
        "integrator, and a fixed charge from C_B, charged to V_G, is dumped onto it, so the integrator output "
        "moves in proportion to the electrode gap. A switched-capacitor difference amplifier subtracts the two "
        "results, which cancels d0, V_G and the integrator offset, and gives V_D = V_OR + 2 G_D k x with "
        "x = Δd/d0, k = C_B V_G / C0 and G_D = C_V/C_F = 1.5. The output "
        "spans about 1.0 V over 0 to 90% of d0 in the wide range and the same span over 0 to 45% in the narrow "
        "range, where C_B is doubled. A sequencer on the 1.2 V logic supply runs each conversion from a 2 MHz "
        "clock and powers the analog side down between readings.",
        "",
        "Every figure below names the run that made it and what that run simulated:",
        "",
        table(["Mark", "What was simulated"], [
            (EXTRACTED_MACRO, "the flat extraction of the drawn macro, every block and the wiring between them"),
            (EXTRACTED_CORE, "the drawn integrator core (OTA 1, the switch network and the C_B array), extracted "
                             "from its layout, with schematics of whatever else its bench includes"),
            (f"{EXTRACTED} bias, ota", "each drawn block that the mark names, extracted from its own layout, with "
                                       "schematics of whatever else the bench includes"),
            (SCHEMATIC, "the schematics, with no cell extracted"),
            (MODEL, "the Python model, fitted to block simulations at the same corner"),
            (RTL, "the sequencer's RTL in its self-checking testbench"),
            (FLOW, "the sequencer placed and routed by the kit's stock OpenROAD flow, with its timing"),
        ]),
        "",
        "A model figure checked against transistors reads \"model against\" and the mark of those transistors. "
        f"The kit's standard cells that a bench uses ({KIT_CELL_PREFIX}buf_1 between the sequencer and the macro) "
        "are extracted as well, and a mark does not name them.",
        "",
        "signoff's values.csv labels every figure of the dogbone and crossings configurations as schematic, "
        "although both configurations give the macro and every block a layout. Their whole-circuit benches "
        f"simulate {(dogbone.folder / 'netlists' / f'{MACRO}.spice').as_posix()}, the project's netlist of the "
        "macro, and their block benches simulate the netlists of the blocks they use. Each mark is therefore "
        "read from the cells that signoff gave the bench's runs, as named in each run's cells.spice. The blocks' "
        "own configurations and the macro's label their figures layout, and their marks are read the same way.",
        "",
        "The dogbone and crossings configurations simulate the project's own netlist of each drawn cell, which "
        "signoff matches against the schematic: Magic's extraction with its wiring capacitance as extracted and "
        "the parallel fingers of each device merged into one instance of ng fingers, of the fingers' total width "
        "and junction areas (make build/merged/CELL.spice). The blocks' own configurations and the macro's "
        "simulate Magic's extraction as it is, a device for each finger.",
        "",
        "## Pins",
        "",
        f"The macro measures {um(macro.width)} um by {um(macro.height)} um, {area_text(macro.area_um2)}, by the "
        f"SIZE of its LEF ({data['lef']}). Its pins are:",
        "",
        table(["Pin", "Kind", "Side", "Layer", "Position (um)", "Size (um)", "Function"], data["pin_table"]),
        "",
        "The position is the centre of the pin's rectangle along its edge, from the macro's lower left corner, "
        "and the size is width by height. Each 1.2 V phase pin passes through its own level shifter to 3.3 V "
        "inside the macro. on_l's shifter also puts the analog side in power down while vddl is absent.",
        "",
        "The sequencer (rtl/sequencer.sv) is not part of the drawn macro, and the flow rows below place and "
        "route it alone. Its outputs rst to trim drive the phase pins of the same name with _l added, and busy "
        "drives on_l. The sequencer's own pins are:",
        "",
        table(["Pin", "Kind", "Function"], [(f"`{pin}`", kind, text) for pin, kind, text in data["pins"]["sequencer"]]),
        "",
        "## Operating conditions",
        "",
        table(["Quantity", "Value"], [
            ("Analog supply vdda", "3.0 to 3.6 V"),
            ("Logic supply vddl", "1.14 to 1.32 V"),
            ("Temperature", "-40 to 125 C"),
            ("Clock", "2 MHz (T = 500 ns)"),
            ("V_G, V_OR, V_OC", "2.0 V, 1.4 V, 1.4 V, each through 1 kOhm with 20 pF to ground"),
            ("Load on vd", "5 pF"),
            ("Sensor", "C0 = 4 pF, d0 = 1 um, parallel plate"),
            ("Sensor parasitics", "8 pF on e1, e2 and ecom, and ecom up to 16 pF in parasitic_shift. "
             "With 16 pF on each electrode the wakeup row fails at slow in the narrow range"),
        ]),
        "",
        "The upper end of the analog supply range is above the kit's gate rating. The IHP SG13G2 open source "
        "Process Specification (Rev. 1.2) rates V_GS at most 3.3 V at 27 C, for L_G of at least 0.6 um on the "
        "HV-NMOS (section 2.4) and at least 0.5 um on the HV-PMOS (section 2.5). It gives no V_DS rating, only "
        "a drain-source breakdown BVDSS of at least 5.3 V for the HV-NMOS (W/L 10/0.45 um) and -5.3 V for the "
        "HV-PMOS (10/0.4 um), and it rates the thin-oxide devices' V_GS at most 1.65 V at 125 C (sections 2.1 "
        "and 2.2). Every hv device that can see the full supply from gate to source is drawn at those lengths "
        "or longer. Those include every switch, every level-shifter latch and the power-down devices, whose "
        "gates swing from rail to rail. With vdda at 3.6 V such a device sees up to 3.6 V from gate to source, "
        "0.3 V (9%) above the rating, while its drain-source voltage stays under the 5.3 V breakdown. Sign-off "
        "does not check voltages across devices, and no bench measures them, so this stands as a caveat on "
        "the 3.0 to 3.6 V range.",
        "",
        "The sign-off corners are:",
        "",
        table(["Corner", "MOS", "Passives", "vdda", "vddl", "Temperature"],
              corner_rows(data["configs"]["dogbone"]) + corner_rows(data["configs"]["crossings"])),
        "",
        "## Electrical characteristics",
        "",
        f"From `{dogbone.provenance}`. These are the specification's limits, and a stretch row gates nothing.",
        "",
        electrical_table(rows["dogbone"]),
        "",
        "![transfer](datasheet/transfer.png)",
        "",
        f"The transfer above reads V_D at each valid fall from the transfer bench's raw files at tt, slow "
        f"and fast ({marks['transfer']}, {dogbone.provenance}). The lower panel is the residual from each "
        "corner's best-fit line in percent of that corner's full scale.",
        "",
        "### Crossings",
        "",
        f"From `{crossings.provenance}`, on the same netlists as the dogbone configuration.",
        "",
        electrical_table(rows["crossings"]),
        "",
        *block_sections(runs, rows),
        "## Model",
        "",
        "Each row is one model sweep of 101 displacements, read from the file that `make models` (or "
        "`make model`) left in build/model, with its parameters fitted to block simulations at that corner. "
        "The shifts are the change of the model's output as a parasitic steps from 0 to 16 pF, at 50% of d0 "
        "(45% in the narrow range). The noise is an estimate from .noise of each frozen phase, with the "
        "charge that each switch traps, and is reported as one.",
        "",
        summary,
        "",
        terms,
        "",
        "![parasitic](datasheet/parasitic.png)",
        "",
        "The lines are the model's parasitic sweep at 50% of d0, wide range, taken from 0 pF. The points at 0 and 16 pF on ecom "
        f"are the reads before and after the step in the parasitic bench ({marks['parasitic']}, "
        f"{dogbone.provenance})" + (
            "." if all(point["from_raw"] for point in data["parasitic"].values()) else
            ", or its printed shift where a corner left no raw file (square markers)."),
        "",
        "### Where the model and the transistors differ",
        "",
        "Every column of the two tables above is the model's alone. Only two of its figures are checked against "
        "the transistors, with the marks of their rows in the electrical table: the full scale "
        "at 8 pF on each sensor node (row model_agreement) and the full-scale shift as both electrodes go from "
        "4 to 12 pF with ecom at 8 pF, in each range (row model_electrode_shift, the worse of the two). The "
        "parasitic bench measures ecom's shift on the transistors as well.",
        "",
        difference_table(models, dogbone, data["parasitic"]),
        "",
        "- The model holds ecom's parasitic as a load of OTA 1 alone, so it gives no shift for it, "
        "where the parasitic bench gives the shift in the second column. Use the transistors' figure.",
        "- The electrode shift comes from M3's charge, the reset residue and OTA 1's settling, each fitted "
        "on the integrator at 0, 8 and 16 pF per electrode and read linearly between them, in the wide range "
        "only. The check at 4 and 12 pF lies between the fit points and covers the narrow range as well, but "
        "only as a full-scale shift, while the model sweeps the shift at 50% of d0.",
        "- The nonlinearity, offset and noise columns have no transistor check in the model bench. The "
        "electrical rows above give the transistors' nonlinearity, offset and noise. The model's offset "
        "leaves out the mismatch of the two integrator paths, and its noise takes the frozen samples as "
        "independent, which overstates their flicker share.",
        "- OTA 1 settles in the model as a single pole fitted to the integrate step. Slewing is not modelled, "
        "because the fits show none from 0.2 us after the step.",
        "- The model leaves out the memory of a full-scale step. A conversion right after one at 90% of d0 "
        "reads low, because the summing island has not settled from the larger reset step when M3 opens. "
        "The model_shift bench prints it with 4 and 12 pF on each electrode (step_memory_4pf_mv and "
        "step_memory_12pf_mv in its log), and it is largest at slow.",
        "",
        "## Timing",
        "",
        table(["Phase", "Cycles", "What happens"], [
            ("wake", cycles["WAKE"], "bias starts, clamps released"),
            ("settle", cycles["SETTLE"], "OTA 1 settles at V_G, OTA 2 at V_OR"),
            ("C1 reset, integrate", f"{cycles['C1_RESET']} + {cycles['C1_INTEGRATE']}", "C_B charge dumped onto C1, V_S1 sampled"),
            ("C2 reset, integrate", f"{cycles['C2_RESET']} + {cycles['C2_INTEGRATE']}", "C_B charge dumped onto C2"),
            ("difference", cycles["DIFFERENCE"], "V_D settles"),
            ("hold", cycles["HOLD"], "V_D held, valid high"),
        ]),
        "",
        f"A conversion takes {conversion} cycles ({conversion * 0.5:g} us at 2 MHz). en is synchronised by two "
        "flip-flops and must stay high for at least 2T to start a reading. Conversions repeat while en is high, "
        "and range_sel is sampled at the start of each one. valid falls a cycle before hold ends, and no switch "
        "moves until hold has ended. After the last hold, pd rises T/2 after the first switches move.",
        "",
        f"V_D is valid while valid is high, for the first {cycles['HOLD'] - 1} cycles of hold, and for T/2 after "
        f"valid falls. We read it at valid's fall (20 ns before it in the benches). The first read comes {first_read} cycles after en "
        f"rises ({first_read * 0.5:g} us), counting two for the synchroniser, and the wakeup row above gives "
        "the simulated time.",
        "",
        "![wake-up](datasheet/wakeup.png)",
        "",
        f"The wake-up waveform is from the wakeup bench at tt ({marks['wakeup']}, {dogbone.provenance}).",
        "",
        "## Left to the user",
        "",
        "- V_G, V_OR and V_OC come from the user's buffers. The benches drive each through 1 kOhm with 20 pF "
        "to ground (V_G = 2.0 V, V_OR = V_OC = 1.4 V), and a buffer must present no more source impedance "
        "than that. V_G sets the gain, and the gain is trimmed through V_G. V_OC trims the offset by half of "
        "V_OC - V_OR.",
        "- OTA 1 goes lowest at V_S2 during C2's integration, and V_S2 scales with V_G. In the narrow range at "
        "45% of d0 it comes close to the 0.8 V edge of OTA 1's swing at slow, so a lower V_G takes OTA 1 out of "
        "that swing there. The ota1_low row reads only the reset windows of the wide range.",
        "- The figures hold for 5 pF on vd, the load of the benches.",
        "- V_D must be read while valid is high or within T/2 of its fall. The clock may stop only while busy is low.",
        "- The switches move on both clock edges, so every T/2 of the sequence is one clock half. The clock's duty "
        "must stay within 40 to 60%.",
        "- rst_n is an abort. Every line goes to power down at once and vd is clamped, so V_D is not held.",
        "",
        "## Layout",
        "",
        table(["Macro", "Integrator core"],
              [(f"![macro layout]({relative(MACRO_PICTURE, out)})",
                f"![integrator core layout]({relative(LAYOUT_PICTURE, out)})")]),
        "",
        f"The macro's layout covers {area_text(data['areas']['macro'])} in `{macro_run.provenance}`, and the "
        "integrator core (OTA 1, the switch network and the C_B array) inside it covers "
        f"{area_text(data['areas']['integrator'])} in `{integrator.provenance}`.",
        "",
        "The integrator core sits over a routing channel in which every net has a Metal3 track of its own, "
        "with Metal4 risers to the blocks and the pins. The difference amplifier is placed to the right of the "
        "core, so vs crosses only the gap between them. The nine level shifters and the bias stand along the "
        "bottom edge on the vss strap. The sensor pins e1, e2 and ecom leave on the left edge, vg, vor, voc and "
        "vd on the right, and the 1.2 V phases and vddl on the bottom, on Metal4. vdda and vss are Metal3 straps "
        "4 um wide along the top and bottom edges, with Metal4 straps at the side edges. The macro's active "
        "current (row active_current) is far under what such straps carry.",
        "",
        "The bias's Cf uses Metal5 and TopMetal1 over its whole cell, and the capacitor arrays use both as well, "
        "so nothing may be routed on Metal5 or TopMetal1 over the macro. Metal3 and Metal4 carry the macro's own "
        f"routing. The LEF's obstructions cover {listed(macro.obstructions)}.",
        "",
    ]
    for run in runs.values():
        if run.report.get("not_run"):
            parts += [f"Not run in `{run.provenance}`: {', '.join(map(str, run.report['not_run']))}.", ""]
    return "\n".join(parts)


def collect(signoff, model, lef):
    configs = {name: load_config(name) for name in CONFIGS}
    runs = {name: load_run(signoff, name) for name in CONFIGS}
    rows = {name: electrical_rows(runs[name], configs[name]) for name in CONFIGS}
    models = load_models(model)
    for picture, rule in ((LAYOUT_PICTURE, "make doc/integrator_layout.png"),
                          (MACRO_PICTURE, "layout/render.py on build/layout/dogbone.gds")):
        if not picture.is_file():
            raise DatasheetError(f"{picture}: missing, so run {rule}")
    macro = read_lef(lef)
    if not macro.obstructions:
        raise DatasheetError(f"{lef}: MACRO {MACRO} has no OBS, so the layers over it are not blocked")
    pins = pin_rows()
    dogbone = runs["dogbone"]
    return {
        "configs": configs, "runs": runs, "rows": rows, "models": models,
        "macro": macro, "lef": Path(lef).as_posix(), "pins": pins, "pin_table": macro_pin_rows(macro, pins["macro"]),
        "areas": {"macro": figure_value(runs["macro"], f"{MACRO}.area_um2"),
                  "integrator": figure_value(runs["integrator"], "integrator.area_um2")},
        "marks": {bench: cells_label(bench_cells(dogbone.folder, bench)) for bench in BENCH_MARKS},
        "cycles": phase_cycles(),
        "transfer": transfer_curves(dogbone, configs["dogbone"]),
        "wakeup": wakeup_waveform(dogbone, configs["dogbone"]),
        "parasitic": parasitic_points(dogbone, configs["dogbone"]),
    }


def render(data, out):
    provenance, marks = data["runs"]["dogbone"].provenance, data["marks"]
    plots = {
        "transfer.png": transfer_plot(data["transfer"], f"{marks['transfer']}, {provenance}"),
        "wakeup.png": wakeup_plot(data["wakeup"], f"{marks['wakeup']}, {provenance}"),
        "parasitic.png": parasitic_plot(data["models"], data["parasitic"], f"{marks['parasitic']}, {provenance}"),
    }
    for name, content in plots.items():
        if len(content) > PLOT_LIMIT_BYTES:
            raise DatasheetError(f"{name} is {len(content)} bytes, over {PLOT_LIMIT_BYTES}")
    return document(data, out), plots


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--model", default="build/model", help="folder of the model runs")
    parser.add_argument("--lef", default=LEF, help="the drawn macro's LEF, which make abstract writes")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and datasheet/")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        text, plots = render(collect(arguments.signoff, arguments.model, arguments.lef), out.resolve())
    except (DatasheetError, OSError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1

    # nothing is written until every input has been read
    (out / "datasheet").mkdir(parents=True, exist_ok=True)
    for name, content in plots.items():
        (out / "datasheet" / name).write_bytes(content)
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'} and {len(plots)} plots in {out / 'datasheet'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
