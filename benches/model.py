#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np

import margins
import waves
from model import failure, law, margin, vssm_error

CELLS = 10  # mismatch samples per set
SEED = 1
K_MAX = 12
CODES = 64
RAMP_RATE = 1.5e6  # V/s, the write ramp of the margins bench
RAMP_START = 250e-9  # after the hold runs, so they never see the ramp move
HOLD_RAMP = 100e-9
HOLD_STOP = 210e-9
NOISE_BAND = (1e3, 1e12)
RESULT_FILE = "model.json"

HARMLESS = re.compile(r"lintnoi|redefinition of \.subckt", re.IGNORECASE)
FAILED = re.compile(r"error|timestep too small|aborted|singular matrix|no convergence", re.IGNORECASE)


class BenchError(Exception):
    pass


# HEADERS

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch on: in sky130.lib.spice each _mm section
    differs from its plain section only in .param MC_MM_SWITCH=1, so setting that line and
    .option seed=N after it gives the models of signoff's own sampled runs."""
    lines = [line for line in text.splitlines() if not line.strip().lower().startswith(".option seed")]
    switch = [number for number, line in enumerate(lines)
              if line.strip().lower().startswith(".param mc_mm_switch")]
    if len(switch) != 1:
        raise BenchError(f"the header sets MC_MM_SWITCH {len(switch)} times, once was expected")
    lines[switch[0]] = ".param MC_MM_SWITCH=1"
    lines.insert(switch[0] + 1, f".option seed={seed}")
    return "\n".join(lines) + "\n"


# DECKS

CONTROL_START = """.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7"""


def law_deck(header, netlist):
    """Static rail at every code with the replica load on, as the search sees it."""
    bits = "\n".join(
        f"bk{bit} c{bit}_src 0 v='vdd*(floor((v(count) + 0.5)/{2 ** bit}) - 2*floor((v(count) + 0.5)/{2 ** (bit + 1)}))'"
        for bit in range(6))
    pins = "\n".join(f"rc{bit} c{bit}_src code{bit} 1k" for bit in range(6))
    return f"""model law: static VSSM at every code, trim high
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCES
vvdd vdd 0 {{vdd}}
vgnd vss 0 0
vladder ladder_src 0 {{vref_ladder}}
rladder ladder_src vref_ladder 50

* TRIM HIGH, WINDOW LOW
* trim alone closes the array switch and switches on the replica row.
vtrim trim_src 0 {{vdd}}
rtrim trim_src trim 1k
vwin win 0 0

* CODE PINS
vcount count 0 0
{bits}
{pins}

xvssm vref_ladder code5 code4 code3 code2 code1 code0 win trim vreg vssm railb vdd vss vssm_gen

{CONTROL_START}
* Nodes of the tap tree that no code selects have no path to ground at DC.
option rshunt=1e12
dc vcount 0 {CODES - 1} 1
wrdata law.txt v(vssm) v(vreg)
.endc
.end
"""


def samples_deck(header, netlist, supply, levels):
    """Write and hold margins of the same mismatched cells at each rail level."""
    cells = []
    for i in range(CELLS):
        cells.append(f"xw0_{i} ramp high wwl rbl rwl vdd rail vss bitcell")
        cells.append(f"xw1_{i} high ramp wwl rbl rwl vdd rail vss bitcell")
    for i in range(CELLS):
        cells.append(f"xh{i} hwbl hwblb off rbl rwl vdd rail vss bitcell")
        cells.append(f"bq{i} xh{i}.q 0 i='v(enq)*(v(xh{i}.q)-v(force))'")
        cells.append(f"bqb{i} xh{i}.qb 0 i='v(enqb)*(v(xh{i}.qb)-v(force))'")
    states = [f".nodeset v(xw0_{i}.q)={{vdd}} v(xw0_{i}.qb)=0 v(xw1_{i}.q)=0 v(xw1_{i}.qb)={{vdd}}"
              for i in range(CELLS)]
    write_nodes = " ".join(f"v(xw0_{i}.q) v(xw0_{i}.qb) v(xw1_{i}.q) v(xw1_{i}.qb)" for i in range(CELLS))
    hold_nodes = " ".join(f"v(xh{i}.q) v(xh{i}.qb)" for i in range(CELLS))
    ramp_stop = RAMP_START + supply / RAMP_RATE

    runs = []
    for name, level in levels.items():
        runs.append(f"alter vrail dc={level:.7f}")
        runs.append(f"save v(ramp) {write_nodes}")
        runs.append(f"tran 1n {ramp_stop + 10e-9:.4g} 0 2n")
        runs.append(f"wrdata write_{name}.txt v(ramp) {write_nodes}")
        runs.append("destroy all")
        if name == "trim":
            continue
        for data, (wbl, wblb) in {"0": (0, supply), "1": (supply, 0)}.items():
            runs.append(f"alter vhwbl dc={wbl}")
            runs.append(f"alter vhwblb dc={wblb}")
            runs.append(f"save v(force) v(enq) v(enqb) {hold_nodes}")
            runs.append(f"tran 0.5n {HOLD_STOP:.4g} 0 1n")
            runs.append(f"wrdata hold_{name}_{data}.txt v(force) v(enq) v(enqb) {hold_nodes}")
            runs.append("destroy all")
    runs = "\n".join(runs)
    cells = "\n".join(cells)
    states = "\n".join(states)
    return f"""model samples: write and hold margins over mismatch at three rail levels
.include {header}
.include {netlist}

* SUPPLIES
vvdd vdd 0 {{vdd}}
vgnd vss 0 0
vhigh high 0 {{vdd}}

* RAIL
* Every cell sits on a rail held at the regulator's static level for the code under test.
vrail rail 0 0.25

* READ PORT IDLE
vrwl rwl 0 0
vrbl rbl 0 {{vdd}}

* WRITE CELLS
* xw0 is written to 0 along the falling WBL and xw1 to 1 along the falling WBLB, at 1.5 mV/ns.
vwwl wwl 0 {{vdd}}
vramp ramp 0 pwl(0 {{vdd}} {RAMP_START:.4g} {{vdd}} {RAMP_START + supply / RAMP_RATE:.6g} 0)

* HOLD CELLS
* Word line low and bitlines at the data of a write to another row. A 1 S probe pulls q and
* then qb along a ramp, tracing both halves of the butterfly from the same devices.
vhwbl hwbl 0 0
vhwblb hwblb 0 {{vdd}}
voff off 0 0
vforce force 0 pwl(0 0 {HOLD_RAMP:.4g} {{vdd}} {HOLD_RAMP + 2e-9:.4g} {{vdd}} {HOLD_RAMP + 4e-9:.4g} 0 {HOLD_RAMP + 6e-9:.4g} 0 {2 * HOLD_RAMP + 6e-9:.4g} {{vdd}})
venq enq 0 pwl(0 1 {HOLD_RAMP + 2e-9:.4g} 1 {HOLD_RAMP + 3e-9:.4g} 0)
venqb enqb 0 pwl(0 0 {HOLD_RAMP + 4e-9:.4g} 0 {HOLD_RAMP + 5e-9:.4g} 1)

{cells}

* STORED STATES
* Nodesets rather than .ic, so each run starts from the cell's own operating point with both
* bitlines high, and a cell that cannot hold its value there is seen at the first point.
{states}

{CONTROL_START}
{runs}
.endc
.end
"""


def noise_deck(header, netlist, reference):
    """kT/C of the comparator's sampling switches and capacitors, clock high."""
    return f"""model noise: comparator sampling network, sampling phase
.include {header}
.include {netlist}
vvdd vdd 0 {{vdd}}
vgnd vss 0 0
vin in_src 0 dc {reference} ac 1
rin in_src inp 50
vref ref_src 0 {reference}
rref ref_src inn 50
vclk clk 0 {{vdd}}
xcmp inp inn clk out vdd vss comparator
cout out 0 5f

.control
set num_threads=1
noise v(xcmp.gp,xcmp.gn) vin dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise2
print onoise_total
.endc
.end
"""


# RUNS

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log.name})")
    for line in log.read_text().splitlines():
        if FAILED.search(line) and not HARMLESS.search(line):
            raise BenchError(f"{name}: {line.strip()}")
    return log.read_text()


def read(folder, name, columns):
    try:
        table = waves.read_table(folder / name)
        return {column: waves.column(table, column) for column in columns}
    except waves.WaveError as error:
        raise BenchError(str(error)) from None


# MEASURES

def law_table(folder, supply):
    data = read(folder, "law.txt", ["v-sweep", "v(vssm)", "v(vreg)"])
    codes = data["v-sweep"]
    if codes.size != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise BenchError(f"law.txt holds {codes.size} codes, {CODES} were swept")
    vssm = data["v(vssm)"]
    if np.any(vssm < -0.05) or np.any(vssm > supply):
        raise BenchError("a static rail lies outside ground to VDD")
    return np.arange(CODES), vssm


def noise_rms(log):
    found = re.findall(r"^\s*onoise_total\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"noise: {len(found)} onoise_total lines, one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"noise: onoise_total reads {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"noise: onoise_total reads {found[0]}")
    return value


def write_flips(folder, name, supply):
    """Bitline level at which each cell flips, for a write of 0 (xw0) and of 1 (xw1)."""
    columns = ["time", "v(ramp)"] + [f"v(xw{value}_{i}.{node})" for value in "01" for i in range(CELLS)
                                     for node in ("q", "qb")]
    data = read(folder, name, columns)
    if abs(data["v(ramp)"][-1]) > 1e-3 or abs(data["v(ramp)"][0] - supply) > 1e-3:
        raise BenchError(f"{name}: the bitline ramp did not run from VDD to ground")
    flips = {"0": [], "1": [], "at_start": 0}
    for value in "01":
        written = 1 if value == "1" else -1
        for i in range(CELLS):
            q, qb = data[f"v(xw{value}_{i}.q)"], data[f"v(xw{value}_{i}.qb)"]
            start = q[0] - qb[0]
            # A cell left near balance at the first point by its word line has all but lost its old
            # value; it counts only if the written value stands at the end of the ramp.
            if abs(start) < 0.1 * supply and (q[-1] - qb[-1]) * written < 0.1 * supply:
                raise BenchError(f"{name}: cell xw{value}_{i} holds no value at the first point "
                                 "and no written value at the end")
            # A cell whose old value does not survive its word line with both bitlines high
            # already holds the new one at the operating point, so it flips with the bitline at VDD.
            if start * written > 0:
                flips[value].append(float(data["v(ramp)"][0]))
                flips["at_start"] += 1
                continue
            try:
                flips[value].append(margins.flip_voltage(data["v(ramp)"], q, qb))
            except margins.MarginError as error:
                raise BenchError(f"{name}: cell xw{value}_{i}: {error}") from None
    return flips


def hold_lobes(folder, name, supply):
    """Smaller butterfly lobe of each hold cell."""
    columns = ["time", "v(force)", "v(enq)", "v(enqb)"] + [f"v(xh{i}.{node})" for i in range(CELLS)
                                                           for node in ("q", "qb")]
    data = read(folder, name, columns)
    forced_q = data["v(enq)"] > 0.5
    forced_qb = data["v(enqb)"] > 0.5
    if forced_q.sum() < 10 or forced_qb.sum() < 10:
        raise BenchError(f"{name}: no forced phase for q or for qb")
    lobes = []
    for i in range(CELLS):
        q, qb = data[f"v(xh{i}.q)"], data[f"v(xh{i}.qb)"]
        if not margins.forced_span(q[forced_q], supply) or not margins.forced_span(qb[forced_qb], supply):
            raise BenchError(f"{name}: cell xh{i} was not swept rail to rail")
        try:
            lobes.append(min(margins.butterfly_lobes((q[forced_q], qb[forced_q]), (q[forced_qb], qb[forced_qb]))))
        except margins.MarginError as error:
            raise BenchError(f"{name}: cell xh{i}: {error}") from None
    return lobes


def worst(errors):
    """Key and value of the error farthest from zero."""
    if not errors:
        raise BenchError("no error to pick from")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VREF_VSSM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"unset: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


# FIT AND FIGURES

def evaluate(corner, supply, codes, vssm, flips, lobes, levels, code, k, noise):
    """Everything the bench prints, from the measured samples through model/."""
    rail_law = law.fit(codes, vssm)
    predicted_rail = float(rail_law(code))
    figures = {"trim_code": code, "k": k}
    errors, fit_errors, lines = {}, {}, {}
    for value in "01":
        line = margin.fit(levels["low"], flips["low"][value], levels["high"], flips["high"][value], supply)
        mean, error, standard_error = margin.agreement(
            levels["low"], levels["high"], predicted_rail,
            flips["low"][value], flips["trim"][value], flips["high"][value])
        lines[value] = line
        errors[value], fit_errors[value] = error, standard_error
        figures[f"write_margin_{value}_model_mv"] = 1e3 * mean
        figures[f"write_margin_{value}_sim_mv"] = 1e3 * float(np.mean(flips["trim"][value]))
        figures[f"write_margin_{value}_error_pct"] = error
    polarity, error = worst(errors)
    figures["write_margin_error_pct"] = error
    figures["fit_error_pct"] = fit_errors[polarity]
    figures["worst_write_value"] = int(polarity)
    figures["write_margin_model_mv"] = figures[f"write_margin_{polarity}_model_mv"]
    figures["write_margin_sim_mv"] = figures[f"write_margin_{polarity}_sim_mv"]
    figures["write_flipped_at_start"] = sum(flips[name]["at_start"] for name in flips)
    figures["vssm_sim_mv"] = 1e3 * levels["trim"]
    figures["vssm_law_mv"] = 1e3 * predicted_rail

    hold_line = margin.fit(levels["low"], lobes["low"], levels["high"], lobes["high"], supply)
    error_mean, error_sigma = vssm_error.error(corner, noise)
    figures["vssm_noise_mv"] = 1e3 * noise
    figures["vssm_error_sigma_mv"] = 1e3 * error_sigma
    figures.update(failure.at_rail([lines[value] for value in "01"], hold_line, predicted_rail,
                                   error_mean, error_sigma))
    fit = {"law": rail_law.to_dict(), "write": {value: lines[value].to_dict() for value in "01"},
           "hold": hold_line.to_dict()}
    return figures, fit


def run(env):
    started = time.monotonic()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    supply = float(env["SIGNOFF_VDD"])
    reference = float(env["SIGNOFF_VREF_VSSM"])
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    sampled_header = folder / "header_mismatch.spice"
    sampled_header.write_text(mismatch_header(header.read_text(), SEED))

    # STATIC CODE AND LAW
    simulate(folder, "law", law_deck(header, netlist))
    codes, vssm = law_table(folder, supply)
    try:
        code = law.trimmed_code(codes, vssm, reference)
    except law.LawError as error:
        raise BenchError(str(error)) from None
    k = min(K_MAX, code, CODES - 1 - code)
    if k < 1:
        raise BenchError(f"the search stops at code {code}, which leaves no code on one side")
    levels = {"low": float(vssm[code - k]), "trim": float(vssm[code]), "high": float(vssm[code + k])}

    # SAMPLES
    simulate(folder, "samples", samples_deck(sampled_header, netlist, supply, levels))
    flips = {name: write_flips(folder, f"write_{name}.txt", supply) for name in levels}
    lobes = {}
    for name in ("low", "high"):
        by_data = [hold_lobes(folder, f"hold_{name}_{data}.txt", supply) for data in "01"]
        lobes[name] = [min(pair) for pair in zip(*by_data)]

    # SAMPLING NOISE
    noise = noise_rms(simulate(folder, "noise", noise_deck(header, netlist, reference)))

    try:
        figures, fit = evaluate(corner, supply, codes, vssm, flips, lobes, levels, code, k, noise)
    except (law.LawError, margin.MarginError, vssm_error.VssmErrorError) as error:
        raise BenchError(str(error)) from None
    figures["run_s"] = time.monotonic() - started

    record = {
        "generator": "benches/model.py",
        "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS"), "supply": supply,
        "temp": float(env["SIGNOFF_TEMP"]), "reference": reference, "seed": SEED, "cells": CELLS,
        "code": code, "k": k, "codes": {"low": code - k, "trim": code, "high": code + k},
        "law": {"code": codes.tolist(), "vssm": vssm.tolist()},
        "levels": levels, "noise_rms": noise,
        "write": {name: {value: list(map(float, flips[name][value])) for value in "01"} for name in flips},
        "write_flipped_at_start": {name: flips[name]["at_start"] for name in flips},
        "hold": {name: list(map(float, lobes[name])) for name in lobes},
        "fit": fit, "figures": figures,
    }
    (folder / RESULT_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main():
    try:
        figures = run(environment())
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
