#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from one sign-off run of signoff/scrivet.toml and signoff/core.toml."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNER_ORDER = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "own command"}
COMMAND_SOURCES = {"model_agreement": "model against schematic", "logic_bench": "RTL in Verilator",
                   "logic_reset": "RTL in Icarus", "logic_routing": "stock flow, sky130hd",
                   "logic_setup_slack": "stock flow, sky130hd", "logic_hold_slack": "stock flow, sky130hd"}
POWER_BRANCHES = {
    "regulator": "VSSM regulator and comparator",
    "ctrl": "ctrl (latches, write window, strobe, replicas)",
    "write": "Write drivers and write bitlines",
    "read": "Read senses and read bitlines",
    "wordline": "Word-line drivers",
    "array": "Array",
    "trim": "Trim logic, routed",
}


class DatasheetError(Exception):
    pass


# INPUTS

def load_rows(config):
    """Rows of a configuration and the file it includes, in their order, by name."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"missing configuration {config}")
    document = tomllib.loads(config.read_text())
    rows, corners = {}, []
    included = document.get("include")
    if included:
        parent = load_rows_file(ROOT / included if not Path(included).is_absolute() else Path(included))
        rows.update(parent[0])
        corners = parent[1]
    for row in document.get("spec", []):
        rows[row["name"]] = row
    corners = corners or [corner for corner in document.get("corner", [])]
    return rows, corners


def load_rows_file(path):
    if not path.is_file():
        raise DatasheetError(f"missing limits file {path}")
    document = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in document.get("spec", [])}
    return rows, document.get("corner", [])


def load_values(path):
    """values.csv of a run: row -> corner -> list of (sample or None, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing run values {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, netlist = fields
            sampled = SAMPLE_WHERE.match(where)
            corner, sample = (sampled.group(1), int(sampled.group(2))) if sampled else (where, None)
            if not re.fullmatch(r"\w+", corner):
                raise DatasheetError(f"{path}:{number}: corner {where!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {value!r}") from None
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path}:{number}: value {value!r}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{path}:{number}: netlist {netlist!r}")
            values.setdefault(row, {}).setdefault(corner, []).append((sample, number_value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def load_verdict(path):
    """Verdict of a run and the status of each of its spec items, by row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing run report {path}")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec items or verdict ({error})") from None
    return verdict, {item["name"]: item["status"] for item in items}


def load_pending(path):
    """Rows of signoff/pending: key -> reason."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing pending list {path}")
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def log_figures(path, wanted):
    """Figures printed as 'name = number' in a run log, only those named in wanted, each required."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing run log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in wanted:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return found


# FIGURES OF ONE ROW

def corner_figure(row, entries):
    """Text of one row at one corner: the nominal figure, or the sampled least and greatest."""
    samples = [value for sample, value, _, _ in entries if sample is not None]
    nominal = [value for sample, value, _, _ in entries if sample is None]
    if samples:
        low, high = min(samples), max(samples)
        if "min" in row and "max" not in row:
            return f"{number(low)} least of {len(samples)}"
        if "max" in row and "min" not in row:
            return f"{number(high)} greatest of {len(samples)}"
        return f"{number(low)} to {number(high)} ({len(samples)})"
    if len(nominal) != 1:
        raise DatasheetError(f"row {row['name']}: {len(nominal)} nominal values at one corner")
    return number(nominal[0])


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 0.01:
        return f"{value:.3g}" if magnitude < 1 else f"{value:.2f}"
    return f"{value:.2g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])} {unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])} {unit}"
    else:
        text = f"at most {number(row['max'])} {unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def extracted_parts(run):
    """Bench -> the extracted parts its decks held: the core (core4x4) and kit standard cells.

    Read from the cells.spice that the run wrote beside each deck."""
    parts = {}
    for cells in sorted((run / "spec").glob("*/*/cells.spice")):
        text = cells.read_text()
        found = parts.setdefault(cells.parent.parent.name, set())
        if re.search(r"^\.subckt\s+core4x4\s", text, re.MULTILINE | re.IGNORECASE):
            found.add("core")
        if re.search(r"^\.subckt\s+sky130_fd_sc_\w+\s", text, re.MULTILINE | re.IGNORECASE):
            found.add("kit cells")
    return parts


def source_text(row, entries, parts=None):
    if row["name"] in COMMAND_SOURCES:
        return COMMAND_SOURCES[row["name"]]
    netlists = sorted({NETLISTS[netlist] for corner in entries.values() for *_, netlist in corner})
    if "own command" in netlists:
        raise DatasheetError(f"row {row['name']} comes from a command with no stated source")
    if netlists == ["schematic"] and parts is not None:
        bench = row["figure"].split(".")[0]
        if bench not in parts:
            raise DatasheetError(f"row {row['name']}: the run holds no cells.spice of bench {bench}")
        held = parts[bench]
        if "core" in held:
            return "schematic, extracted core and kit cells" if "kit cells" in held else "schematic, extracted core"
        if "kit cells" in held:
            return "schematic, extracted kit cells"
    return " and ".join(netlists)


def status_text(name, statuses, pending, stretch=False):
    if stretch and name not in statuses:
        return "stretch, gates nothing"
    status = statuses.get(name)
    if status is None:
        raise DatasheetError(f"row {name} has no status in the run report")
    word = {"pass": "met", "fail": "unmet", "open": "open"}.get(status, status)
    if f"scrivet:spec:{name}" in pending:
        word += " (pending)"
    return word


def row_table(rows, corners, values, statuses, pending, parts=None):
    names = [corner["name"] for corner in corners]
    order = [name for name in CORNER_ORDER if name in names] + [name for name in names if name not in CORNER_ORDER]
    lines = ["| Row | " + " | ".join(order) + " | Limit | Source | Status |",
             "|---" * (len(order) + 4) + "|"]
    for name, row in rows.items():
        entries = values.get(name)
        if not entries:
            lines.append(f"| {row['about']} |" + " |" * len(order) + f" {limit_text(row)} | not run | "
                         f"{status_text(name, statuses, pending, row.get('stretch', False))} |")
            continue
        cells = [corner_figure(row, entries[corner]) if corner in entries else "" for corner in order]
        lines.append(f"| {row['about']} ({row.get('unit', '')}) | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {source_text(row, entries, parts)} | {status_text(name, statuses, pending, row.get('stretch', False))} |")
    return "\n".join(lines), order


# SECTIONS FROM RUN LOGS

def power_table(run):
    wanted = [f"power_{name}_mw" for name in POWER_BRANCHES] + ["power_mw"]
    figures = log_figures(run / "spec" / "macro_power" / "tt" / "post.log", wanted)
    lines = ["| Branch | mW |", "|---|---|"]
    for name, label in sorted(POWER_BRANCHES.items(), key=lambda item: -figures[f"power_{item[0]}_mw"]):
        lines.append(f"| {label} | {figures[f'power_{name}_mw']:.3f} |")
    lines.append(f"| Total | {figures['power_mw']:.3f} |")
    return "\n".join(lines), figures["power_mw"]


def flow_figures(run):
    return log_figures(run / "spec" / "trim_flow" / "tt" / "command.log",
                       ["cell_area_um2", "power_uw", "setup_slack_ns", "hold_slack_ns", "route_violations"])


MODEL_FIGURES = ("trim_code", "vssm_sim_mv", "write_margin_sim_mv", "write_margin_error_pct", "fit_error_pct",
                 "write_fail_sigma", "write_fail_log10", "hold_fail_sigma", "hold_fail_log10")


def model_table(run, order):
    lines = ["| Corner | Trimmed code | VSSM (mV) | Mean write margin (mV) | Model less transistors (%) "
             "| Write failure (sigma) | log10 write failures per bit | Hold failure (sigma) "
             "| log10 unselected flips per bit |", "|---" * 9 + "|"]
    least = math.inf
    for corner in order:
        figures = log_figures(run / "spec" / "model" / corner / "command.log", MODEL_FIGURES)
        least = min(least, figures["write_fail_sigma"], figures["hold_fail_sigma"])
        for name in ("write_fail_log10", "hold_fail_log10"):
            if figures[name] > 0:
                raise DatasheetError(f"model at {corner}: {name} is {figures[name]}, above 0")
        lines.append(f"| {corner} | {figures['trim_code']:.0f} | {figures['vssm_sim_mv']:.1f} "
                     f"| {figures['write_margin_sim_mv']:.0f} "
                     f"| {figures['write_margin_error_pct']:+.2f} (fit {figures['fit_error_pct']:.2f}) "
                     f"| {figures['write_fail_sigma']:.1f} | {figures['write_fail_log10']:.0f} "
                     f"| {figures['hold_fail_sigma']:.1f} | {figures['hold_fail_log10']:.0f} |")
    return "\n".join(lines), least


# PLOTS

def access_plot(values, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    supply = {corner["name"]: corner["vdd"] for corner in corners}
    access = values.get("read_access")
    if not access:
        raise DatasheetError("no read_access values in the run")
    figure, axes = plt.subplots(figsize=(4.2, 3.8), dpi=100)
    for corner, entries in access.items():
        nominal = [value for sample, value, _, _ in entries if sample is None]
        axes.plot(supply[corner], nominal[0], "o")
        axes.annotate(f"{corner} {nominal[0]:.2f}", (supply[corner], nominal[0]), textcoords="offset points",
                      xytext=(6, -2), fontsize=6)
    axes.axhline(4.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("CLK to last DOUT (ns)")
    axes.set_ylim(0, 4.5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# DOCUMENT

PINS = """| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock. A cycle starts at its rising edge |
| WEN, WADDR[3:0], DIN[15:0] | in | Write enable, row and data, set up before the rising edge and held after it |
| REN, RADDR[3:0] | in | Read enable and row, set up before the rising edge and held after it. RADDR must differ from WADDR when both enables are high |
| DOUT[15:0] | out | Read data, held until the next read's strobe |
| ASSIST | in | High raises VSSM during writes. Low keeps the footer on |
| TRIM_CLK | in | 10 MHz trim clock |
| RST_N | in | Asynchronous reset. Its release starts the power-up trim |
| TRIM_REQ | in | A rising edge requests a new trim search |
| TRIM_CODE[5:0] | out | Ladder code in use |
| TRIM_BUSY | out | Search pending or running. Writes are ignored while it is high |
| TRIM_FAIL | out | The comparator flipped at code 0 or never flipped up to code 63 |
| VREF_LADDER | in | 1.20 V reference for the code ladder |
| VREF_VSSM | in | 250 mV reference for the comparator |
| VDD, VSS | supply | 1.60 to 1.98 V. VSS is true ground for the read stacks and the periphery |"""

CYCLE = """```
CLK        __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\\____________________/‾‾‾
inputs     ==X=== held ============================X=== next
WWL[w]     ____/‾‾‾‾‾‾‾\\___________________________________   write window, ended by the replica cell
VSSM       ____/‾‾‾‾‾‾‾\\___________________________________   250 mV while the array switch is closed
RWL[r]     ____/‾‾‾‾‾‾‾‾‾\\_________________________________   read window, ended by the strobe
strobe     ____________/‾\\_________________________________
DOUT       =============X==================================   valid at the access time after CLK
```"""


def write_datasheet(run, core, label, out, pending_path, config):
    rows, corners = load_rows(config)
    values = load_values(run / "spec" / "values.csv")
    verdict, statuses = load_verdict(run / "report.json")
    core_values = load_values(core / "spec" / "values.csv")
    core_verdict, core_statuses = load_verdict(core / "report.json")
    pending = load_pending(pending_path)

    table, order = row_table(rows, corners, values, statuses, pending, extracted_parts(run))
    core_rows, core_corners = load_rows(ROOT / "signoff" / "core.toml")
    core_table, _ = row_table(core_rows, core_corners, core_values, core_statuses, {})
    power, total = power_table(run)
    flow = flow_figures(run)
    model, least_sigma = model_table(run, order)
    access_plot(values, corners, out / "datasheet_access.png")

    conditions = "\n".join(
        f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} "
        f"| {corner.get('res', 'typical')} |"
        for corner in sorted(corners, key=lambda corner: order.index(corner["name"])))
    open_rows = "\n".join(f"- {key}: {reason}" for key, reason in pending.items()) or "- none"

    text = f"""<!-- Written by doc/gen/datasheet.py (make datasheet) from {label}. Edit the generator, not this file. -->

# Scrivet datasheet

Scrivet is a 16-word by 16-bit two-port SRAM hard macro in SKY130 (sky130A, 1.8 V devices). In every 100 MHz cycle it writes one row through the 6T write port of an 8T cell and reads another row through a two-transistor read stack, from 1.60 to 1.98 V and -20 to 85 C. During a write the cell ground rail VSSM of the whole array is raised to a trimmed 250 mV, which weakens the written cells against the write drivers. The technique follows "A Stable 2-Port SRAM Cell Design Against Simultaneously Read/Write-Disturbed Accesses" (IEEE Journal of Solid-State Circuits, vol. 43, no. 9, 2008), Section II.

A regulator holds VSSM at the level of a 6-bit code, and a trim search finds the code at power-up and on request. The search steps the code up from zero on the trim clock until a comparator sees VSSM above VREF_VSSM.

Every figure below comes from {label}. The run simulated every block in ngspice from its schematic, and the 4 by 4 core and every kit standard cell from their extracted layout (capacitance only). The macro bench holds the trim search as the stock flow routed it, in kit cells with each net's wire capacitance, and the trim bench runs it through d_cosim. The source column says which netlist made each figure. The failure probabilities come from the model in model/, fitted in the same run.

## Pins

{PINS}

## Cycle

The write and read windows are self-timed from the rising edge of CLK and close at least 1 ns before its falling edge. The input latches open on the falling edge. They close shortly after the rising edge, so every input (WEN, REN, WADDR, RADDR, DIN) must be held after it. The macro bench changes the inputs 0.3 ns after the rising edge of CLK, and a shorter hold is not characterised. A write and a read of the same row in one cycle are not allowed.

{CYCLE}

TRIM_REQ must stay high, and then low, for at least one trim clock period. TRIM_BUSY rises within three trim clocks of its rising edge. One trim clock later the search asks for the array, and it takes the array only after that request has been synchronised into the CLK domain and held for four CLK cycles, so BUSY leads the first ignored write by at least sixteen CLK cycles, and a write is either whole or ignored. BUSY falls two trim clocks after the search stops, once the rail has settled at the new code, and writes are taken as soon as it is low. A request that arrives during a search, or in the three trim clocks after it in which the logic sees the array handed back, is kept, and its search follows.

Between searches the trim logic's CLK-side registers stand behind a clock gate that closes once the array has been handed back, and only its reset and request synchronisers run on the trim clock, so it draws little while idle. CLK must keep running until BUSY has fallen, since the hand-back is clocked by it.

## Conditions

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
{conditions}

## Results

Mismatch rows give the least or greatest of their fixed-seed samples, whichever the limit bounds. The run's verdict was SIGNOFF {verdict}.

{table}

The drawn core has its own configuration (verdict SIGNOFF {core_verdict}):

{core_table}

## Power

Power at tt is {total:.3f} mW, from the supply meters of the power deck, which runs the macro bench's circuit and pattern with the step held at 62.5 ps or less from half a cycle before the power window to its end (the macro bench lets the step grow to 5 ns between edges and reads about 10 uW less). Every branch is averaged over ten cycles, one whole trim period, in which every write flips all sixteen cells of a checkerboard row and every read returns the other checkerboard word than the read before, so each DOUT bit toggles in every cycle and both addresses change. The trim logic is idle between searches, with both clocks running:

{power}

The trim logic is placed and routed on sky130hd in {flow['cell_area_um2']:.0f} um2 of cells, with setup slack {flow['setup_slack_ns']:.2f} ns, hold slack {flow['hold_slack_ns']:.2f} ns and {flow['route_violations']:.0f} routing violations. The flow's own power report gives it {flow['power_uw']:.1f} uW, with OpenSTA's default activity on every input rather than the macro's idle operation, so the transistor figure above is the one that counts.

## Failure probability

The model fits the mean and sigma of write margin and hold margin against VSSM at each corner, from ten fixed-seed samples a set at two codes, and reads VSSM from its own code law. The VSSM error adds the comparator's offset over its 40 samples and an estimate of its sampling noise from a .noise run, since ngspice has no periodic noise analysis. A write fails where its margin falls below zero, and an unselected cell flips where its hold margin does. The table gives, at the trimmed code, the mean write margin on transistors, how far the model's prediction lies from it, and each failure's distance in sigma with the log10 of its probability per bit. Every margin lies {least_sigma:.0f} sigma or more above zero, far beyond what ten samples can show, so the probabilities say only that the Gaussian tails leave no failure at any count of bits. The mismatch rows above bound the least of 40 samples. The plots come from make model (model/params.json), which fits the same bench at the five corners and at 1.60 and 1.98 V at tt.

{model}

![Write margin against VSSM](model_write_margin.png)

![Failure probability per bit against VSSM](model_failure.png)

![VSSM against code](model_vssm_code.png)

## Read access against supply

![Read access against supply](datasheet_access.png)

## Drawn core

![Drawn core](core4x4.png)

## Open items

{open_rows}
"""
    (out / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "scrivet")
    parser.add_argument("--core", type=Path, default=ROOT / "build" / "signoff" / "core")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "scrivet.toml")
    args = parser.parse_args(argv)
    try:
        write_datasheet(args.run, args.core, args.label, args.out, args.pending, args.config)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
