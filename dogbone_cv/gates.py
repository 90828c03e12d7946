"""Gate-timing bench: the front end beside a reference copy whose changeover halves have their own lines.

Run by sign-off as the command bench gates. The reference copy needs the drawn macro with the gates of
each changeover half on nets of their own, so the extracted macro in SIGNOFF_NETLIST is rewritten
here before the deck runs. The reference is for the comparison only; the front end under test is the
unchanged macro.
"""

import os
import re
import sys
from pathlib import Path

from . import decks, post
from .merge import MOS

DECK = decks.ROOT / "benches" / "gates.sp"

# CHANGEOVERS
# For each line, the far terminal of each half in the extracted macro and whether that half is closed
# while the line is high.
CHANGEOVERS = {
    "sel1": {"xint_sum": True, "ecom": False},
    "sel2": {"xint_sum": True, "ecom": False},
    "cba": {"vg": True, "vss": False},
    "cbb": {"vg": True, "vss": False},
    "trim": {"voc": True, "vor": False},
}
LINES = ["sel1", "sel2", "cba", "cbb", "trim"]

FIGURES = [
    "gate_order_ns", "sample_order_ns", "vs_order_ns", "m3_order_ns", "shifter_skew_ns", "cb_order_ns",
    "valid_quiet_ns", "overlap_vd_mv", "overlap_vd_zero_mv", "overlap_vd_full_mv",
    "sel1_overlap_ns", "sel2_overlap_ns", "cba_overlap_ns", "trim_overlap_ns", "reference_gap_ns",
    "feedback_gap_ns", "fewest_paths",
]


class SplitError(decks.SimulationError):
    pass


def subckt(text, name):
    """The lines of one subcircuit, continuations joined, from .subckt to .ends."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined)
    if not match:
        raise SplitError(f"no subcircuit {name}")
    return match[0].splitlines()


def split_ports(lines, changeovers=CHANGEOVERS):
    """The new gate nets of a split, in port order."""
    return [f"{net}_{far}" for line in lines for far in changeovers[line] for net in (line, line + "b")]


def split(text, cell, name, lines, changeovers=CHANGEOVERS):
    """A copy of cell named name in which each changeover half of the listed lines has its own gate nets,
    line_far and lineb_far, after the terminal that the half reaches. The old nets keep their wiring.

    A line may be a port or a net inside the cell. Inside, the line's own level shifter is in the cell
    too, and its latch devices, whose channel ends on the line pair, keep the old nets."""
    body = subckt(text, cell)
    header = body[0].split()
    ports = header[2:]
    gates = {net: line for line in lines for net in (line, line + "b")}
    inside = {line for line in lines if line not in ports or line + "b" not in ports}
    nets = set(" ".join(body[1:]).split())
    for line in inside:
        if line not in nets or line + "b" not in nets:
            raise SplitError(f"{cell} has no port or net {line} and {line}b")

    seen = {line: set() for line in lines}
    out = [" ".join([".subckt", name, *ports, *split_ports(lines, changeovers)])]
    for row in body[1:]:
        fields = row.split()
        if len(fields) < 6 or not MOS.match(fields[5]) or fields[2] not in gates:
            out.append(row)
            continue

        gate = fields[2]
        line = gates[gate]
        channel = {fields[1], fields[3]}
        ends = channel & set(changeovers[line])
        if not ends and line in inside and channel & {line, line + "b"}:
            out.append(row)
            continue
        if len(ends) != 1:
            raise SplitError(f"{cell}: {fields[0]} on {gate} reaches {fields[1]} and {fields[3]}, "
                             f"not one of {', '.join(changeovers[line])}")
        far = ends.pop()
        nmos = MOS.match(fields[5])[2].lower() == "nmos"
        closed_high = nmos == (gate == line)
        if closed_high != changeovers[line][far]:
            raise SplitError(f"{cell}: {fields[0]} to {far} closes with {gate} "
                             f"{'high' if nmos else 'low'}, the other half's sense")
        seen[line].add(far)
        fields[2] = f"{gate}_{far}"
        out.append(" ".join(fields))

    for line in lines:
        missing = set(changeovers[line]) - seen[line]
        if missing:
            raise SplitError(f"{cell}: {line} drives no device to {', '.join(sorted(missing))}")
    out[-1] = f".ends {name}"
    return "\n".join(out) + "\n"


def reference_cells(netlist):
    return split(Path(netlist).read_text(), "dogbone", "dogbone_split", LINES)


def main():
    # a run at another clock duty comes from sign-off's parameter of that name
    parameters = {"duty": os.environ["SIGNOFF_DUTY"]} if "SIGNOFF_DUTY" in os.environ else {}
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: gates: sign-off's environment lacks {error}", file=sys.stderr)
        return 2
    try:
        cells = folder / "cells_reference.spice"
        cells.write_text(Path(netlist).read_text() + "\n" + reference_cells(netlist))
        values = decks.run(DECK, folder, header, cells, parameters=parameters)
        failed = [line for line in (folder / "gates.log").read_text().splitlines() if line.rstrip().endswith("failed!")]
        if failed:
            raise decks.SimulationError(f"gates: {failed[0].strip()}")
        figures = dict(zip(FIGURES, decks.require(values, FIGURES, "gates")))
    except (decks.SimulationError, OSError) as error:
        print(f"error: gates: {error}", file=sys.stderr)
        return 1
    return post.print_figures("gates", figures)


if __name__ == "__main__":
    sys.exit(main())
