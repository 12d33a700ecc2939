#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from model import failure, law, margin, vssm_error

CORNERS = ["tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot"]
SUPPLY_RUNS = (1.60, 1.98)  # V, at tt
SUPPLY_CORNER = "tt"


class FitError(Exception):
    pass


# RUNS

def load(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"missing run {path}") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    needed = ["generator", "corner", "supply", "reference", "code", "k", "law", "levels", "write", "hold",
              "noise_rms"]
    missing = [key for key in needed if key not in record]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    if record["generator"] != "benches/model.py":
        raise FitError(f"{path} was not written by the model bench")
    for name in ("low", "trim", "high"):
        for value in "01":
            if len(record["write"].get(name, {}).get(value, [])) < margin.MIN_SAMPLES:
                raise FitError(f"{path}: too few write samples at the {name} code")
    for name in ("low", "high"):
        if len(record["hold"].get(name, [])) < margin.MIN_SAMPLES:
            raise FitError(f"{path}: too few hold samples at the {name} code")
    record["path"] = str(path)
    return record


def sort_runs(records):
    """One run at each corner's own supply, and the two supply runs at tt."""
    nominal, supply = {}, {}
    for record in records:
        corner = record["corner"]
        if corner not in CORNERS:
            raise FitError(f"{record['path']}: unknown corner {corner}")
        matched = [level for level in SUPPLY_RUNS if abs(record["supply"] - level) < 1e-6]
        if corner == SUPPLY_CORNER and matched:
            key = matched[0]
            if key in supply:
                raise FitError(f"two runs at {corner} and {key} V")
            supply[key] = record
        else:
            if corner in nominal:
                raise FitError(f"two runs at {corner}: {nominal[corner]['path']} and {record['path']}")
            nominal[corner] = record
    missing = [corner for corner in CORNERS if corner not in nominal]
    missing += [f"{SUPPLY_CORNER} at {level} V" for level in SUPPLY_RUNS if level not in supply]
    if missing:
        raise FitError(f"no run for {', '.join(missing)}")
    return nominal, supply


# FIT

def lines(record):
    levels = record["levels"]
    write = {value: margin.fit(levels["low"], record["write"]["low"][value],
                               levels["high"], record["write"]["high"][value], record["supply"])
             for value in "01"}
    hold = margin.fit(levels["low"], record["hold"]["low"], levels["high"], record["hold"]["high"],
                      record["supply"])
    return write, hold


def supply_term(low, high, reference):
    """d mu / d VDD and d sigma / d VDD at the reference rail, from the two supply runs at tt."""
    span = high["supply"] - low["supply"]
    write_low, hold_low = lines(low)
    write_high, hold_high = lines(high)
    pairs = {f"write_{value}": (write_low[value], write_high[value]) for value in "01"}
    pairs["hold"] = (hold_low, hold_high)
    return {name: {"mean": float((b.mean(reference) - a.mean(reference)) / span),
                   "sigma": float((b.sigma(reference) - a.sigma(reference)) / span)}
            for name, (a, b) in pairs.items()}


def corner_model(record, term):
    write, hold = lines(record)
    for value in "01":
        write[value].mean_supply = term[f"write_{value}"]["mean"]
        write[value].sigma_supply = term[f"write_{value}"]["sigma"]
    hold.mean_supply = term["hold"]["mean"]
    hold.sigma_supply = term["hold"]["sigma"]
    rail = law.fit(record["law"]["code"], record["law"]["vssm"])
    error_mean, error_sigma = vssm_error.error(record["corner"], record["noise_rms"])
    vssm = float(rail(record["code"]))
    return {
        "run": record["path"],
        "supply": record["supply"],
        "temp": record.get("temp"),
        "trim_code": record["code"],
        "law": rail.to_dict(),
        "vssm_trim": vssm,
        "vssm_low": record["levels"]["low"],
        "vssm_high": record["levels"]["high"],
        "vssm_error": {"mean": error_mean, "sigma": error_sigma, "noise_rms_estimate": record["noise_rms"]},
        "write": {value: write[value].to_dict() for value in "01"},
        "hold": hold.to_dict(),
        "at_trim": failure.at_rail([write[value] for value in "01"], hold, vssm, error_mean, error_sigma),
    }


def build(paths):
    records = [load(path) for path in paths]
    nominal, supply = sort_runs(records)
    reference = nominal[SUPPLY_CORNER]["reference"]
    term = supply_term(supply[SUPPLY_RUNS[0]], supply[SUPPLY_RUNS[1]], reference)
    return {
        "generator": "model/fit.py",
        "runs": [record["path"] for record in records],
        "note": "generated by make model from the model bench's runs; the sampling noise is an estimate "
                "from .noise of the comparator's sampling network, since ngspice has no periodic noise analysis",
        "reference": reference,
        "supply_term": {"runs": [supply[level]["path"] for level in SUPPLY_RUNS], **term},
        "corners": {corner: corner_model(nominal[corner], term) for corner in CORNERS},
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Fits the failure model to the model bench's runs")
    parser.add_argument("runs", nargs="+", help="model.json of each run")
    parser.add_argument("--out", default="model/params.json")
    parser.add_argument("--plots", default="doc", help="folder for the PNG plots")
    args = parser.parse_args(argv)
    try:
        params = build(args.runs)
    except (FitError, law.LawError, margin.MarginError, vssm_error.VssmErrorError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(params, indent=1) + "\n")
    from model import plots
    plots.draw(params, Path(args.plots))
    for corner, fitted in params["corners"].items():
        figures = fitted["at_trim"]
        print(f"{corner}: code {fitted['trim_code']}, VSSM {1e3 * fitted['vssm_trim']:.1f} mV, "
              f"write {figures['write_fail_sigma']:.1f} sigma (log10 P {figures['write_fail_log10']:.0f}), "
              f"hold {figures['hold_fail_sigma']:.1f} sigma (log10 P {figures['hold_fail_log10']:.0f})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
