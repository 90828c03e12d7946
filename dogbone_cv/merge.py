"""The project's own netlist of a drawn cell: Magic's extraction with parallel fingers merged.

Magic extracts every finger of a drawn transistor as a device of its own, so an OTA drawn in 8 or 16
fingers a device reaches ngspice as that many PSP instances, and device evaluation is most of a
whole-circuit run. Fingers that share drain/source pair, gate, bulk, model and length are one device
of the schematic. Here fingers of one width become one instance with ng fingers:

    w  = sum of the fingers' w           (the kit's w is the total width over ng fingers)
    ng = sum of the fingers' ng
    ad, as, pd, ps = sums, each finger's drain side added to the merged drain side

Every other line (parasitic capacitors, resistors, MIM capacitors) is kept as Magic wrote it, so
the wiring capacitance is the extraction's. The kit's mismatch draws delvto with a sigma of
A/sqrt(m l w), w the total width, so one merged device carries the spread of the mean of its
fingers' (each A/sqrt(l w_f), averaged over w/w_f fingers), to first order the same.

    python3 -m dogbone_cv.merge EXTRACTED.spice OUT.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$", re.IGNORECASE)
SIZE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix (1.5u, 0.76301n, 3.36858m)."""
    match = SIZE.match(text)
    if not match or match[2].lower() not in SCALE:
        raise MergeError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def number(x):
    return f"{x:.6g}"


def device(fields):
    """name, terminals d g s b, model and parameters of one MOS line."""
    params = {}
    for item in fields[6:]:
        key, sep, val = item.partition("=")
        if not sep:
            raise MergeError(f"{fields[0]}: unparsed field {item}")
        params[key.lower()] = val
    if "m" in params and value(params["m"]) != 1:
        raise MergeError(f"{fields[0]}: m={params['m']} is not merged here")
    return fields[0], fields[1:5], fields[5], params


def merge_lines(lines):
    """The body of one subcircuit with its parallel MOS fingers merged, in the order of first finger."""
    groups = {}
    order = []
    for row in lines:
        fields = row.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS.match(fields[5]):
            order.append(row)
            continue
        name, (d, g, s, b), model, params = device(fields)
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng", "m")))
        # the model sees the width of one finger, w/ng, so only fingers of one width merge
        finger = round(value(params["w"]) / value(params.get("ng", "1")) * 1e9, 3)
        key = (model.lower(), g, b, frozenset((d, s)), finger, fixed)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "fixed": fixed,
                           "ng": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        group = groups[key]
        flipped = d != group["d"]
        group["ng"] += int(value(params.get("ng", "1")))
        group["w"] += value(params["w"])
        for side, other in (("ad", "as"), ("pd", "ps")):
            near, far = (other, side) if flipped else (side, other)
            group[side] += value(params.get(near, "0"))
            group[other] += value(params.get(far, "0"))
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        g = groups[item]
        sizes = [f"{k}={number(g[k])}" for k in ("ad", "pd", "as", "ps", "w")]
        rest = [f"{k}={v}" for k, v in g["fixed"]]
        out.append(" ".join([g["name"], g["d"], g["g"], g["s"], g["b"], g["model"], *sizes,
                             *rest, f"ng={g['ng']}"]))
    return out


def joined(text):
    """The lines of a netlist with its continuation lines joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def merge(text):
    """The netlist with the fingers of each subcircuit merged; continuation lines are joined first."""
    out, body = [], None
    for row in joined(text):
        if re.match(r"(?i)^\.subckt\s", row):
            if body is not None:
                raise MergeError("nested .subckt")
            out.append(row)
            body = []
        elif re.match(r"(?i)^\.ends\b", row):
            if body is None:
                raise MergeError(".ends without .subckt")
            out.extend(merge_lines(body))
            out.append(row)
            body = None
        elif body is not None:
            body.append(row)
        else:
            out.append(row)
    if body is not None:
        raise MergeError("no .ends")
    return out


def count(lines):
    return sum(1 for row in lines if len(row.split()) > 5 and row.split()[0].upper().startswith("X")
               and MOS.match(row.split()[5]))


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    text = source.read_text()
    lines = merge(text)
    before = count(joined(text))
    after = count(lines)
    if before == 0:
        raise MergeError(f"{source} has no MOS device")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* generated by python3 -m dogbone_cv.merge from {source}: "
              f"{before} MOS fingers merged into {after} devices; do not edit"]
    target.write_text("\n".join(header + lines) + "\n")
    print(f"{target}: {before} MOS fingers, {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
