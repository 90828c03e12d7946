import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from dogbone_cv import datasheet

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

WHOLE_CIRCUIT = {"transfer", "ranges", "wakeup", "current", "offset", "parasitic", "noise"}
BLOCKS = ["integrator", "ota", "bias", "lshift", "lshift_pd", "diffamp", "sg13g2_buf_1"]
BENCH_CELLS = {"loop": ["ota"], "ota_gain": ["bias", "ota"], "startup": ["lshift_pd", "bias", "ota"],
               "lshift": ["sg13g2_buf_1", "lshift", "lshift_pd"], "model": BLOCKS, "model_shift": BLOCKS,
               "gates": BLOCKS}
CONFIG_CELLS = {"integrator": ["integrator"], "ota": ["ota"], "bias": ["bias"],
                "lshift": ["sg13g2_buf_1", "lshift", "lshift_pd"], "diffamp": ["diffamp"],
                "macro": ["dogbone", "sg13g2_buf_1"]}
AREAS = {"integrator": 44828.0, "macro": 152300.3}
LOGIC_HIGH = {"tt": 1.2, "slow": 1.14, "fast": 1.32}
PARASITIC_READS = [1.9593, 1.9593, 1.9588]  # 0.5 mV shift when the 16 pF joins


# RECORDED RUNS

def cells_file(config, bench):
    """A cells.spice as signoff writes it, with the cells that the project's configurations give the bench."""
    if config in CONFIG_CELLS:
        extracted = CONFIG_CELLS[config]
    elif bench in WHOLE_CIRCUIT:
        extracted = ["dogbone"]
    else:
        extracted = BENCH_CELLS.get(bench, [])
    lines = [f"* The cells of bench {bench}"]
    for cell in extracted:
        lines += [f"* {cell}, extracted by Magic", f".subckt {cell} vdda vss", f".ends {cell}"]
    lines += ["* cparasitic", ".subckt cparasitic a b", ".ends cparasitic"]
    return "\n".join(lines) + "\n"


def write_run(folder, name, figures, unmeasured=()):
    """A run folder of one configuration, with every row of the project's own configuration."""
    config = datasheet.load_config(name)
    benches = {bench["name"]: bench for bench in config["bench"]}
    corners = [corner["name"] for corner in config["corner"]]
    table = ["| " + " | ".join(datasheet.TABLE_COLUMNS) + " |", "|" + "---|" * len(datasheet.TABLE_COLUMNS)]
    values, items = [], []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in benches or spec["name"] in unmeasured:
            table.append(f"| {spec['about']} | limit |  | {spec.get('unit', '')} |  |  |  | not measured |")
            items.append({"name": spec["name"], "status": "fail", "text": "no bench", "pending": "not yet"})
            continue
        netlist = "layout" if name in CONFIG_CELLS else "configured" if "command" in benches[bench] else "schematic"
        for corner in spec.get("corners", corners):
            value = figures.get((spec["name"], corner), 1.0)
            values.append(f"{spec['name']},{corner},{value},{spec.get('unit', '')},{netlist}")
            run = folder / name / "spec" / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            (run / "cells.spice").write_text(cells_file(name, bench))
        table.append(f"| {spec['about']} | limit | 1.0 | {spec.get('unit', '')} | tt | 1.0 | 1.0 | met on the schematic |")
        items.append({"name": spec["name"], "status": "pass", "text": "1.0"})
    (folder / name / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (folder / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    figures = {f"{datasheet.MACRO if name == 'macro' else name}.area_um2": AREAS[name]} if name in AREAS else {}
    report = {"version": "test", "name": name, "verdict": "PASS", "not_run": [], "figures": figures,
              "checks": {"spec": {"status": "pass", "items": items}}}
    (folder / name / "report.json").write_text(json.dumps(report))


def write_signoff(folder):
    displacement = np.linspace(0, 0.9, 11)
    ideal = make_cases.ideal_output(displacement)
    parasitic = make_cases.record(PARASITIC_READS, [0.5] * 3)
    parasitic["v(step)"] = [2.0 if time > 35e-6 else 0.0 for time in parasitic["time"]]
    figures = {}
    for corner in datasheet.PLOT_CORNERS:
        figures["full_scale", corner] = ideal[-1] - ideal[0]
        figures["parasitic_shift", corner] = 1e3 * abs(PARASITIC_READS[2] - PARASITIC_READS[1])
    for name in datasheet.CONFIGS:
        write_run(folder, name, figures if name == "dogbone" else {}, unmeasured=("model_agreement",))

    spec = folder / "dogbone" / "spec"
    for corner in datasheet.PLOT_CORNERS:
        make_cases.write_raw(spec / "transfer" / corner / "transfer.raw",
                             make_cases.record(ideal, displacement, logic_high=LOGIC_HIGH[corner]))
        make_cases.write_raw(spec / "parasitic" / corner / "parasitic.raw", parasitic)
    make_cases.write_raw(spec / "wakeup" / "tt" / "wakeup.raw", make_cases.record([2.3, 2.399, 2.4005, 2.4], [0.9] * 4))


def write_lef(path):
    """A LEF of the macro with every port of its schematic, one 1 um square each along the left edge."""
    pins = [pin for pin, _, _ in datasheet.pin_rows()["macro"]]
    lines = ["VERSION 5.7 ;", "MACRO dogbone", "  CLASS BLOCK ;", "  SIZE 600.000 BY 200.000 ;"]
    for number, pin in enumerate(pins):
        y = 10.0 * (number + 1)
        lines += [f"  PIN {pin}", "    PORT", "      LAYER Metal3 ;", f"        RECT 0.000 {y:.3f} 1.000 {y + 1:.3f} ;",
                  "    END", f"  END {pin}"]
    lines += ["  OBS", "      LAYER Metal5 ;", "        RECT 10.000 10.000 590.000 190.000 ;", "  END",
              "END dogbone", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")


def write_model(folder):
    x = np.linspace(0, 0.9, 101)
    cp = np.linspace(0, 16, 5)
    model = {"run": "make model RANGE=wide CORNER=tt", "corner": "tt", "process": "tt", "temp": 27, "vdd": 3.3,
             "range": "wide", "parameters": {"gain_db": 90.0}, "full_scale_v": 1.0, "nonlinearity_pct": 0.01,
             "sweep": {"x": x.tolist(), "vd": (1.4 + x / 0.9).tolist()},
             "parasitic": {"cp_pf": cp.tolist(), "ecom_shift_mv": (0.03 * cp).tolist(),
                           "electrode_shift_mv": (0.01 * cp).tolist()},
             "offset_mean_mv": 1.0, "offset_3sigma_mv": 6.0, "noise_uv": 400.0, "noise_terms_uv": {"ota1": 300.0}}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wide_tt.json").write_text(json.dumps(model))


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    write_signoff(folder / "signoff")
    write_model(folder / "model")
    write_lef(folder / "dogbone.lef")
    return folder


@pytest.fixture(autouse=True)
def macro_picture(tmp_path_factory, monkeypatch):
    """A stand-in for the committed picture of the macro, which layout/render.py draws from the GDS."""
    path = tmp_path_factory.mktemp("pictures") / "dogbone_layout.png"
    path.write_bytes(b"\x89PNG\r\n")
    monkeypatch.setattr(datasheet, "MACRO_PICTURE", path)
    return path


@pytest.fixture
def inputs(pristine, tmp_path):
    shutil.copytree(pristine, tmp_path, dirs_exist_ok=True)
    return tmp_path


def generate(inputs, lef=None):
    return datasheet.main(["--signoff", str(inputs / "signoff"), "--model", str(inputs / "model"),
                           "--lef", str(lef or inputs / "dogbone.lef"), "--out", str(inputs / "doc")])


# FAILURES

def test_missing_report_fails(inputs, capsys):
    (inputs / "signoff" / "integrator" / "report.json").unlink()
    assert generate(inputs) == 1
    assert "integrator/report.json: missing" in capsys.readouterr().err
    assert not (inputs / "doc").exists()


def test_report_without_spec_section_fails(inputs, capsys):
    path = inputs / "signoff" / "crossings" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    assert generate(inputs) == 1
    assert "no spec check" in capsys.readouterr().err


def test_truncated_raw_file_fails(inputs, capsys):
    path = inputs / "signoff" / "dogbone" / "spec" / "transfer" / "slow" / "transfer.raw"
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) * 2 // 3])
    assert generate(inputs) == 1
    assert "cut short" in capsys.readouterr().err
    assert not (inputs / "doc").exists()


def test_raw_file_of_another_run_fails(inputs, capsys):
    values = inputs / "signoff" / "dogbone" / "spec" / "values.csv"
    values.write_text(re.sub(r"^full_scale,fast,[^,]+,", "full_scale,fast,0.9,", values.read_text(), flags=re.M))
    assert generate(inputs) == 1
    assert "different runs" in capsys.readouterr().err


def test_missing_model_fails(inputs, capsys):
    (inputs / "model" / "wide_tt.json").unlink()
    assert generate(inputs) == 1
    assert "wide_tt.json: missing" in capsys.readouterr().err


def test_model_without_noise_terms_fails(inputs, capsys):
    path = inputs / "model" / "wide_tt.json"
    model = json.loads(path.read_text())
    del model["noise_terms_uv"]
    path.write_text(json.dumps(model))
    assert generate(inputs) == 1
    assert "noise_terms_uv" in capsys.readouterr().err


def test_missing_lef_fails(inputs, capsys):
    (inputs / "dogbone.lef").unlink()
    assert generate(inputs) == 1
    assert "dogbone.lef: missing" in capsys.readouterr().err
    assert not (inputs / "doc").exists()


def test_lef_without_every_port_fails(inputs, capsys):
    assert generate(inputs, lef=CASES / "dogbone_pins.lef") == 1
    error = capsys.readouterr().err
    assert "pins missing from the LEF of dogbone" in error and "vss" in error


def test_cut_lef_fails(inputs, capsys):
    path = inputs / "dogbone.lef"
    path.write_text(path.read_text().split("  OBS")[0])
    assert generate(inputs) == 1
    assert "cut short" in capsys.readouterr().err


def test_missing_area_fails(inputs, capsys):
    path = inputs / "signoff" / "macro" / "report.json"
    report = json.loads(path.read_text())
    report["figures"] = {}
    path.write_text(json.dumps(report))
    assert generate(inputs) == 1
    assert "no figure dogbone.area_um2" in capsys.readouterr().err


def test_missing_macro_picture_fails(inputs, macro_picture, capsys):
    macro_picture.unlink()
    assert generate(inputs) == 1
    assert "dogbone_layout.png: missing" in capsys.readouterr().err


# MARKING

def rows_of(inputs, name):
    run = datasheet.load_run(inputs / "signoff", name)
    return {row.name: row for row in datasheet.electrical_rows(run, datasheet.load_config(name))}


def test_whole_circuit_row_is_extracted_macro(inputs):
    assert rows_of(inputs, "dogbone")["full_scale"].netlist == "extracted macro"
    assert rows_of(inputs, "dogbone")["noise"].netlist == "extracted macro"
    assert rows_of(inputs, "crossings")["nonlinearity"].netlist == "extracted macro"
    assert rows_of(inputs, "macro")["macro_nonlinearity"].netlist == "extracted macro"


def test_core_row_is_extracted_core(inputs):
    assert rows_of(inputs, "integrator")["core_nonlinearity"].netlist == "extracted core"


def test_block_row_names_its_blocks(inputs):
    rows = rows_of(inputs, "dogbone")
    assert rows["phase_margin"].netlist == "extracted ota"
    assert rows["bias_startup"].netlist == "extracted bias, lshift_pd, ota"
    assert rows["sequencer_bench"].netlist == "RTL in Icarus"
    assert rows["flow_violations"].netlist == "sequencer layout, stock flow"
    assert rows["model_agreement"].status == "not measured (pending)"
    assert rows_of(inputs, "ota")["ota_phase_margin"].netlist == "extracted ota"
    assert rows_of(inputs, "diffamp")["diffamp_settling"].netlist == "extracted diffamp"


def test_kit_cells_are_not_named(inputs):
    assert rows_of(inputs, "lshift")["lshift_failures"].netlist == "extracted lshift, lshift_pd"
    assert rows_of(inputs, "crossings")["level_shifter"].netlist == "extracted lshift, lshift_pd"
    gates = rows_of(inputs, "crossings")["gate_order"].netlist
    assert gates == ("extracted bias, diffamp, integrator, lshift, lshift_pd, ota, "
                     "beside a reference copy with the changeover halves apart")


def test_bench_without_extraction_is_schematic(tmp_path):
    run = tmp_path / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* sg13g2_buf_1, extracted by Magic\n* ota\n.subckt ota a\n.ends ota\n")
    assert datasheet.netlist_label(tmp_path, "loop", "schematic") == "schematic"
    with pytest.raises(datasheet.DatasheetError, match="no extracted cell"):
        datasheet.netlist_label(tmp_path, "loop", "layout")


def test_model_row_is_model(inputs):
    models = datasheet.load_models(inputs / "model")
    summary, _ = datasheet.model_tables(models)
    line = next(line for line in summary.splitlines() if line.startswith("| wide | tt"))
    assert line.endswith("| model |")
    assert "| 0.48 |" in line  # 0.03 mV/pF at 16 pF


def test_every_model_column_is_marked(inputs):
    summary, terms = datasheet.model_tables(datasheet.load_models(inputs / "model"))
    header = summary.splitlines()[0].strip("|").split("|")
    assert all("model" in cell for cell in header[2:-1])
    assert "model" in terms.splitlines()[0].split("|")[1]


def test_differences_name_both_sides(inputs):
    assert generate(inputs) == 0
    text = (inputs / "doc" / "datasheet.md").read_text()
    section = text.split("### Where the model and the transistors differ")[1].split("## Timing")[0]
    line = next(line for line in section.splitlines() if line.startswith("| tt |"))
    # ecom: 0.5 mV on the transistors against the model's 0.03 mV/pF at 16 pF
    assert line.startswith("| tt | 0.50 | 0.48 |")
    assert "ecom" in section and "model_electrode_shift" in section


def test_model_shift_is_taken_from_zero_pf():
    capacitance = [16.0, 0.0, 8.0, 4.0, 12.0]
    model = {"parasitic": {"cp_pf": capacitance, "ecom_shift_mv": [0.03 * (value - 8) for value in capacitance]}}
    assert datasheet.shift_at_step(model, "ecom_shift_mv") == pytest.approx(0.48)


def test_model_agreement_row_is_model_against_transistors(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(cells_file("dogbone", "model"))
    label = datasheet.netlist_label(tmp_path, "model", "configured")
    assert label == "model against extracted bias, diffamp, integrator, lshift, lshift_pd, ota"


# PINS

def test_pin_table_from_lef():
    macro = datasheet.read_lef(CASES / "dogbone_pins.lef")
    assert (macro.name, macro.width, macro.height) == ("dogbone", 120.0, 60.0)
    assert macro.obstructions == ["Metal1", "Metal3", "Metal5"]
    descriptions = [(pin, *datasheet.PINS[pin]) for pin in ("vdda", "e1", "vd", "trim_l")]
    rows = [row[:6] for row in datasheet.macro_pin_rows(macro, descriptions)]
    assert rows == [
        ("`vdda`", "supply", "right", "Metal4", "30", "6 x 44"),
        ("`vdda`", "", "top", "Metal3", "60 (whole edge)", "120 x 4"),
        ("`e1`", "analog", "left", "Metal3", "20.5", "1 x 1"),
        ("`vd`", "analog output", "right", "Metal3", "31", "1 x 1"),
        ("`trim_l`", "input, vddl", "bottom", "Metal4", "40.65", "1 x 3"),
    ]


def test_lef_pin_without_description_fails():
    macro = datasheet.read_lef(CASES / "dogbone_pins.lef")
    descriptions = [(pin, *datasheet.PINS[pin]) for pin in ("vdda", "e1", "vd")]
    with pytest.raises(datasheet.DatasheetError, match="no port of its schematic: trim_l"):
        datasheet.macro_pin_rows(macro, descriptions)


# WHOLE DOCUMENT

def test_datasheet_is_written(inputs):
    assert generate(inputs) == 0
    text = (inputs / "doc" / "datasheet.md").read_text()
    first = text.splitlines()[0]
    assert first.startswith("Generated by `python3 -m dogbone_cv.datasheet`")
    assert not re.search(r"\d{4}-\d{2}-\d{2}", text)
    assert "| `core_nonlinearity` |" in text
    link = re.search(r"!\[integrator core layout\]\(([^)]+)\)", text).group(1)
    assert (inputs / "doc" / link).resolve() == datasheet.LAYOUT_PICTURE
    link = re.search(r"!\[macro layout\]\(([^)]+)\)", text).group(1)
    assert (inputs / "doc" / link).resolve() == datasheet.MACRO_PICTURE.resolve()
    assert "152,300 um2 (0.1523 mm2)" in text and "44,828 um2 (0.0448 mm2)" in text
    assert "| `vdda` | supply | left | Metal3 | 10.5 | 1 x 1 |" in text
    assert "| `clk` | input, vddl | 2 MHz clock" in text
    assert "Process Specification (Rev. 1.2)" in text and text.count("above the rating") == 1
    assert "(extracted macro, signoff run signoff/dogbone.toml" in text
    for name in ("transfer.png", "wakeup.png", "parasitic.png"):
        size = (inputs / "doc" / "datasheet" / name).stat().st_size
        assert 0 < size < datasheet.PLOT_LIMIT_BYTES
