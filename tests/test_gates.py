from pathlib import Path

import pytest

from dogbone_cv import gates

ROOT = Path(__file__).parent.parent

CORE = """* two electrode switches and one C_B unit, as Magic writes them
.subckt integrator vdda vss e1 sum vs vg rst sel1 sel1b cba cbab
X1 sum sel1 e1 vss sg13_hv_nmos w=2u l=0.6u
X2 e1 sel1b sum vdda sg13_hv_pmos w=6u l=0.5u
X3 vs sel1b e1 vss sg13_hv_nmos w=2u l=0.6u
X4 e1 sel1 vs vdda sg13_hv_pmos w=6u l=0.5u
X5 vs rst sum vss sg13_hv_nmos w=1u l=0.6u
X6 bot cba vg vss sg13_hv_nmos w=2u l=0.6u
X7 bot cbab vg vdda sg13_hv_pmos w=6u l=0.5u
X8 vss cbab bot vss sg13_hv_nmos w=2u l=0.6u
X9 sum bot cap_cmim l=15.67u w=15.67u
Cw1 sel1 sum 2.1e-16
.ends
"""


# the core's own far terminals, where the macro has xint_sum and ecom
CORE_CHANGEOVERS = {"sel1": {"sum": True, "vs": False}, "sel2": {"sum": True, "vs": False},
                    "cba": {"vg": True, "vss": False}}

MACRO = """* a shifter and one electrode switch inside the flat macro, as Magic writes them
.subckt dogbone vdda vddl vss e1 ecom sel1_l
X1 sel1b sel1_l vss vss sg13_hv_nmos w=2u l=0.45u
X2 sel1b sel1 vdda vdda sg13_hv_pmos w=0.5u l=2u
X3 sel1 sel1b vdda vdda sg13_hv_pmos w=0.5u l=2u
X4 xint_sum sel1 e1 vss sg13_hv_nmos w=2u l=0.6u
X5 e1 sel1b xint_sum vdda sg13_hv_pmos w=6u l=0.5u
X6 ecom sel1b e1 vss sg13_hv_nmos w=2u l=0.6u
X7 e1 sel1 ecom vdda sg13_hv_pmos w=6u l=0.5u
Cw1 sel1 xint_sum 2.1e-16
.ends
"""


def rows(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith(".")}


def test_each_half_gets_its_own_gates():
    text = gates.split(CORE, "integrator", "integrator_reference", ["sel1", "cba"], CORE_CHANGEOVERS)
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "integrator_reference"]
    assert header[-8:] == ["sel1_sum", "sel1b_sum", "sel1_vs", "sel1b_vs",
                           "cba_vg", "cbab_vg", "cba_vss", "cbab_vss"]
    devices = rows(text)
    assert [devices[name][2] for name in ("X1", "X2", "X3", "X4")] == ["sel1_sum", "sel1b_sum", "sel1b_vs", "sel1_vs"]
    assert [devices[name][2] for name in ("X6", "X7", "X8")] == ["cba_vg", "cbab_vg", "cbab_vss"]
    assert devices["X5"][2] == "rst"
    assert devices["Cw1"][1:3] == ["sel1", "sum"]
    assert text.rstrip().endswith(".ends integrator_reference")


def test_difference_amplifier_trim_splits():
    text = gates.split((ROOT / "spice" / "diffamp.spice").read_text(), "diffamp", "diffamp_reference", ["trim"])
    header, body = text.split("\n", 1)
    assert header.split()[-4:] == ["trim_voc", "trimb_voc", "trim_vor", "trimb_vor"]
    assert " trim " not in body and " trimb " not in body


def test_swapped_gates_fail():
    swapped = CORE.replace("X1 sum sel1 e1", "X1 sum sel1b e1")
    with pytest.raises(gates.SplitError, match="other half"):
        gates.split(swapped, "integrator", "integrator_reference", ["sel1"], CORE_CHANGEOVERS)


def test_switch_to_an_unknown_net_fails():
    stray = CORE.replace("X3 vs sel1b e1", "X3 vg sel1b e1")
    with pytest.raises(gates.SplitError, match="not one of"):
        gates.split(stray, "integrator", "integrator_reference", ["sel1"], CORE_CHANGEOVERS)


def test_half_without_a_device_fails():
    lost = "\n".join(line for line in CORE.splitlines() if not line.startswith("X8 "))
    with pytest.raises(gates.SplitError, match="no device to vss"):
        gates.split(lost, "integrator", "integrator_reference", ["cba"], CORE_CHANGEOVERS)


def test_missing_cell_or_port_fails():
    with pytest.raises(gates.SplitError, match="no subcircuit"):
        gates.split(CORE, "diffamp", "diffamp_reference", ["trim"])
    with pytest.raises(gates.SplitError, match="no port"):
        gates.split(CORE, "integrator", "integrator_reference", ["sel2"], CORE_CHANGEOVERS)


def test_hierarchical_core_fails():
    # a schematic core reaches its switches through subcircuits, which the split cannot see into
    schematic = (ROOT / "spice" / "integrator.spice").read_text()
    with pytest.raises(gates.SplitError, match="no device"):
        gates.split(schematic, "integrator", "integrator_reference", ["sel1"], CORE_CHANGEOVERS)


def test_macro_line_inside_keeps_its_shifter():
    text = gates.split(MACRO, "dogbone", "dogbone_split", ["sel1"])
    assert text.splitlines()[0].split()[-4:] == ["sel1_xint_sum", "sel1b_xint_sum", "sel1_ecom", "sel1b_ecom"]
    devices = rows(text)
    assert [devices[name][2] for name in ("X2", "X3")] == ["sel1", "sel1b"]
    assert [devices[name][2] for name in ("X4", "X5", "X6", "X7")] == ["sel1_xint_sum", "sel1b_xint_sum",
                                                                       "sel1b_ecom", "sel1_ecom"]


def test_macro_line_to_an_unknown_net_fails():
    stray = MACRO.replace("X6 ecom sel1b e1", "X6 vg sel1b e1")
    with pytest.raises(gates.SplitError, match="not one of"):
        gates.split(stray, "dogbone", "dogbone_split", ["sel1"])


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gates.main() == 2
