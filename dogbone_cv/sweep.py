"""make model: the model's records at one corner, from the block fits that the model bench made there."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import measure, model


def record(p, narrow, context):
    x, vd = model.transfer(p, narrow, points=101)
    steps, shifts = model.parasitic_shift(p, narrow)
    offset_mean, offset_3sigma = model.offset_statistics(p, narrow)
    terms = model.noise_terms(p)
    return context | {
        "range": "narrow" if narrow else "wide",
        "parameters": {key: value for key, value in p.as_dict().items() if not isinstance(value, list)},
        "full_scale_v": measure.full_scale(x, vd),
        "nonlinearity_pct": measure.nonlinearity_pct(x, vd),
        "sweep": {"x": x.tolist(), "vd": vd.tolist()},
        "parasitic": {"cp_pf": (1e12 * steps).tolist(),
                      "ecom_shift_mv": (1e3 * np.asarray(shifts["c_pcom"])).tolist(),
                      "electrode_shift_mv": (1e3 * np.asarray(shifts["c_pe"])).tolist()},
        "offset_mean_mv": 1e3 * offset_mean,
        "offset_3sigma_mv": 1e3 * offset_3sigma,
        "noise_uv": 1e6 * model.noise(p),
        "noise_terms_uv": {name: 1e6 * value for name, value in terms.items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dogbone_cv.sweep")
    parser.add_argument("fits", type=Path, help="a model bench's run folder, which holds one model_parameters.json")
    parser.add_argument("--range", choices=("wide", "narrow"), required=True)
    parser.add_argument("--run", default="", help="the command that made the fits")
    parser.add_argument("--json", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        found = sorted(args.fits.rglob("model_parameters.json")) if args.fits.is_dir() else [args.fits]
        if len(found) != 1:
            raise ValueError(f"{args.fits} holds {len(found)} model_parameters.json files, not one")
        fits = json.loads(found[0].read_text())
        p = model.Parameters(**fits["parameters"])
        context = fits["context"]
        context = {"run": args.run, "corner": context["corner"], "process": context["process"],
                   "temp": float(context["temp"]), "vdd": float(context["vdd"])}
        result = record(p, args.range == "narrow", context)
    except (OSError, ValueError, TypeError, KeyError, measure.MeasureError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    args.json.parent.mkdir(parents=True, exist_ok=True)
    args.json.write_text(json.dumps(result, indent=1))

    shift = result["parasitic"]
    print(f"model, {args.range} range, {result['corner']}, {result['temp']:g} C, {result['vdd']:g} V, fits from {found[0]}")
    print(f"  full scale          {result['full_scale_v']:.5f} V")
    print(f"  nonlinearity        {result['nonlinearity_pct']:.4f} %FS over 101 displacements")
    print(f"  parasitic shift     {max(map(abs, shift['ecom_shift_mv'])):.4f} mV (ecom), "
          f"{max(map(abs, shift['electrode_shift_mv'])):.4f} mV (each electrode), 0 to {shift['cp_pf'][-1]:g} pF")
    print(f"  offset              {result['offset_mean_mv']:.3f} mV mean, {result['offset_3sigma_mv']:.3f} mV 3 sigma")
    print(f"  noise               {result['noise_uv']:.1f} uV rms, " +
          ", ".join(f"{name} {value:.1f}" for name, value in result["noise_terms_uv"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
