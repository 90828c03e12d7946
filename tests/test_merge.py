"""The merge of parallel fingers in the project's own netlists (dogbone_cv.merge)."""

from pathlib import Path

import pytest

from dogbone_cv import merge

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(lines):
    return {row.split()[0]: row.split() for row in lines if row.startswith("X")}


def params(fields):
    return {k: v for k, _, v in (f.partition("=") for f in fields[6:])}


def test_fingers_of_one_width_merge_with_sides_kept():
    lines = merge.merge(CASE.read_text())
    found = devices(lines)
    assert sorted(found) == ["X0", "X3", "X4", "X5"]
    x0 = params(found["X0"])
    assert found["X0"][1:5] == ["out", "in", "tail", "vss"]
    assert x0["ng"] == "3"
    assert merge.value(x0["w"]) == pytest.approx(13.5e-6)
    # drain side on out: X0's ad, and the as of the two flipped fingers
    assert merge.value(x0["ad"]) == pytest.approx((0.855 + 0.855 + 0.855) * 1e-12)
    assert merge.value(x0["as"]) == pytest.approx((1.53 + 0.855 + 1.53) * 1e-12)
    assert merge.value(x0["pd"]) == pytest.approx((4.88 + 4.88 + 4.88) * 1e-6)
    assert merge.value(x0["ps"]) == pytest.approx((9.68 + 4.88 + 9.68) * 1e-6)
    assert x0["l"] == "1.5u" and x0["pre_layout"] == "0"


def test_other_width_gate_and_passives_stay_apart():
    lines = merge.merge(CASE.read_text())
    found = devices(lines)
    assert params(found["X3"])["ng"] == "1" and merge.value(params(found["X3"])["w"]) == pytest.approx(1e-6)
    assert found["X4"][2] == "vss"
    assert " ".join(found["X5"]) == "X5 out vss cap_cmim l=18.2u w=18.2u"
    assert "Cw0 out in 1.5e-15" in lines


def test_unmerged_multiplier_is_refused():
    text = CASE.read_text().replace("w=1u l=1.5u pre_layout=0\nX4", "w=1u l=1.5u pre_layout=0 m=2\nX4")
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_no_ends_is_refused():
    with pytest.raises(merge.MergeError):
        merge.merge(CASE.read_text().replace(".ends pair", ""))
