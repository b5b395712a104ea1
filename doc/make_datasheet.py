#!/usr/bin/env python3
"""Builds doc/datasheet.md from the last sign-off run of every configuration."""

import argparse
import csv
import dataclasses
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RECORD_KEYS = ["configuration", "commit", "changed_files", "started", "ended", "started_epoch", "ended_epoch"]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

ESTIMATE = "estimate from simulated sensitivities and device noise"
ESTIMATED_FIGURES = {"model.rj_ps"}

# Benches whose source is not read off their cells
BENCH_SOURCES = {"settle": "behavioural ring and dividers fitted at the corner, other blocks schematic",
                 "flow": "RTL routed by the kit's OpenROAD flow"}

ANALOG_PINS = {
    "ref": ("input", "vdd", "125 MHz reference clock, CMOS"),
    "div_clk": ("output", "vdd", "divided ring clock to the phase detector and the logic, about 125 MHz in lock"),
    "mon_clk": ("output", "vdd", "ring clock divided by 32 for the monitor, about 94 MHz"),
    "d0 to d3": ("input", "vdd", "modulus word P from the modulator, retimed on div_clk; the divide ratio is 16 + P"),
    "b0 to b4": ("input", "vdd", "coarse band code"),
    "f0 to f4": ("input", "vdd", "fine bank code, stepped by drift tracking"),
    "bias_en": ("input", "vdd", "starts the HBT current reference"),
    "ring_en": ("input", "vdd", "turns the ring's tails on"),
    "cp_en": ("input", "vdd", "enables the charge pump"),
    "preset": ("input", "vdd", "holds vtune at vmid for band search"),
    "hi": ("output", "vdd", "vtune above the drift window (0.625 V at tt)"),
    "lo": ("output", "vdd", "vtune below the drift window (0.475 V at tt)"),
    "clk_outp": ("output", "vcc", "3.0 GHz CML clock to the post-dividers, true side"),
    "clk_outn": ("output", "vcc", "3.0 GHz CML clock, complement side"),
    "vcc": ("supply", "", "2.5 V for the ring, dividers, prescaler, output buffer and bias"),
    "vdd": ("supply", "", "1.2 V for the phase detector, pump, comparators, converters and logic"),
    "vss": ("ground", "", "common ground"),
}

LOGIC_PINS = {
    "clk": "ref_clk, 125 MHz",
    "rst_n": "asynchronous reset, active low",
    "psel": "APB select",
    "penable": "APB enable",
    "pwrite": "APB write",
    "paddr": "APB byte address",
    "pwdata": "APB write data",
    "prdata": "APB read data",
    "pready": "APB ready, low for two wait states on a write to NDIV or DEPTH",
    "pslverr": "APB error on a refused access",
    "div_clk": "from the macro",
    "mon_clk": "from the macro",
    "vtune_hi": "hi from the macro",
    "vtune_lo": "lo from the macro",
    "bias_en": "to the macro",
    "ring_en": "to the macro",
    "cp_en": "to the macro",
    "preset": "to the macro",
    "band": "b0 to b4 of the macro",
    "fine": "f0 to f4 of the macro",
    "p": "d0 to d3 of the macro",
    "locked": "lock indication (STATUS.LOCKED)",
    "lock_lost": "sticky loss of lock (STATUS.LOCK_LOST)",
    "irq": "interrupt, LOCK_LOST gated by CTRL.IRQ_EN",
    "cal_fail": "band search or lock wait failed (STATUS.CAL_FAIL)",
}

PLOTS = [
    ("ring_tuning.png", "Tuning curves of every band at each corner, extracted ring", "`benches/plot_tuning.py`"),
    ("lock_transient.png", "Lock transient of the whole transistor loop at tt, extracted ring",
     "`doc/plot_lock_transient.py` from the `loop` bench's `lock_transient.csv` of the run named on the plot"),
    ("phase_noise.png", f"Closed-loop phase noise by source at the worst corner, an {ESTIMATE}",
     "`make budget`"),
    ("ring_layout.png", "Layout of the ring", "`make layout`"),
]
REPLOTTED = {"ring_tuning.png", "phase_noise.png"}

DESCRIPTION = """\
sas-txclock is a 3.0 GHz spread-spectrum clock generator for IHP SG13G2. A fractional-N \
charge-pump PLL multiplies a 125 MHz reference by a nominal 24 with a four-stage differential \
npn13G2 ring, CML dividers and a MASH 1-1-1 modulator, and its CML output feeds the chip's \
post-dividers. A triangular down-spread of 0.5 % at 31.25 kHz lowers emissions. The ring, \
dividers, prescaler, output buffer and bias run from 2.5 V (vcc), and the phase detector, pump, \
comparators and logic from 1.2 V (vdd). The ring is designed for supply rejection and checked \
by the time-domain method for supply-induced jitter.

The control logic (SystemVerilog, on the reference clock) brings the loop up through band \
search and lock, runs the spread profile and the modulator, tracks drift on the fine bank while \
the die temperature moves, and carries a monitor of mean frequency and spread depth, all reached \
through an APB register block."""


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None
    reason: str = ""
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        bounds = [bound for bound, given in ((value - (self.low or 0), self.low is not None),
                                             ((self.high or 0) - value, self.high is not None)) if given]
        return min(bounds) if bounds else None

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{number(self.low)} to {number(self.high)}{unit}"
        elif self.low is not None:
            text = f"≥ {number(self.low)}{unit}"
        elif self.high is not None:
            text = f"≤ {number(self.high)}{unit}"
        else:
            text = "none"
        return text + " (stretch)" * self.stretch


@dataclasses.dataclass
class Configuration:
    path: Path
    label: str
    name: str
    settings: dict
    rows: list
    corners: list


@dataclasses.dataclass
class Run:
    configuration: Configuration
    folder: Path
    report: dict
    record: dict
    table: dict  # row name: status
    values: list


def text_of(path):
    try:
        return path.read_text()
    except OSError:
        raise DatasheetError(f"{path} is missing") from None


def number(value):
    return f"{value:.4g}".replace("-", "−")


# configurations and their rows

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def merged(into, other):
    """Arrays of tables add up, the included file's first, and corners of the same name merge."""
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            merged(into[key], value)
        elif key == "corner":
            named = {corner["name"]: corner for corner in into[key]}
            for corner in value:
                if corner["name"] in named:
                    merged(named[corner["name"]], corner)
                else:
                    into[key].append(corner)
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
    return into


def load_configuration(path, root):
    own = load_toml(path)
    settings = {}
    included = own.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        merged(settings, load_toml(root / other))
    merged(settings, own)
    try:
        rows = [Row(name=spec["name"], figure=spec["figure"], about=spec.get("about") or spec["name"],
                    unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                    stretch=spec.get("stretch", False), corners=spec.get("corners"), reason=spec.get("reason", ""),
                    samples=spec.get("samples", 0))
                for spec in settings.get("spec", [])]
        corners = [corner["name"] for corner in settings.get("corner", [])]
    except KeyError as error:
        raise DatasheetError(f"{path}: a row or corner has no {error}") from None
    return Configuration(path, path.relative_to(root).as_posix(), settings.get("name", path.stem), settings, rows,
                         corners)


def configurations(root):
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    return [load_configuration(path, root) for path in paths]


def drawn_cells(configuration):
    library = configuration.settings.get("library", {})
    cells = {cell["name"] for cell in configuration.settings.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        cells |= set(library.get("cells", []))
    return cells


def source(row, configuration):
    if row.about.rstrip().endswith("(model)"):
        text = "model"
    elif row.bench in BENCH_SOURCES:
        text = BENCH_SOURCES[row.bench]
    else:
        benches = {bench["name"]: bench for bench in configuration.settings.get("bench", [])}
        cells = set(benches.get(row.bench, {}).get("cell", []))
        drawn = cells & drawn_cells(configuration)
        if not cells:
            text = "RTL"
        elif drawn == cells:
            text = "extracted layout"
        elif drawn:
            text = f"extracted {', '.join(sorted(drawn))}, other blocks schematic"
        else:
            text = "schematic"
    return f"{text}, {ESTIMATE}" if row.figure in ESTIMATED_FIGURES else text


# the run's own files

def read_report(path, name):
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path} is missing; the datasheet needs a whole signoff run of every configuration") \
            from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict) or not {"name", "verdict", "checks"} <= set(report):
        raise DatasheetError(f"{path} is garbled: it lacks name, verdict or checks")
    if report["name"] != name:
        raise DatasheetError(f"{path} is the report of '{report['name']}', not of '{name}'")
    if report["verdict"] == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{path} is from a partial run (not run: {', '.join(report.get('not_run', []))}); "
                             "the datasheet needs a whole signoff run")
    return report


def read_record(path, report_path):
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{path} is missing: .ci/run writes it beside each configuration's report "
                             "to name the commit and date of the run") from None
    record = {}
    for line in lines:
        key, equals, value = line.partition("=")
        if not equals or not key.strip():
            raise DatasheetError(f"{path} is garbled: '{line}'")
        record[key.strip()] = value.strip()
    missing = [key for key in RECORD_KEYS if not record.get(key)]
    if missing:
        raise DatasheetError(f"{path} is garbled: it lacks {', '.join(missing)}")
    try:
        started, ended = float(record["started_epoch"]), float(record["ended_epoch"])
    except ValueError:
        raise DatasheetError(f"{path} is garbled: its epochs are not numbers") from None
    written = report_path.stat().st_mtime
    if not started - 1 <= written <= ended + 1:
        raise DatasheetError(f"{report_path} was written outside the run that {path} records "
                             f"({record['started']} to {record['ended']}); run .ci/run again")
    return record


def split_cells(line):
    cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())]
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return cells[1:-1]


def read_table(path):
    """[(about text, status)] of spec/table.md, in the order of the rows."""
    lines = [line for line in text_of(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise DatasheetError(f"{path} is garbled: its header is not {' | '.join(TABLE_HEADER)}")
    entries = []
    for number_, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER) or not cells[-1]:
            raise DatasheetError(f"{path} is garbled at line {number_}: '{line}'")
        entries.append((cells[0], cells[-1]))
    return entries


def read_values(path):
    """[(row, where, value)] of spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError:
        raise DatasheetError(f"{path} is missing") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} is garbled: its header is not {','.join(VALUES_HEADER)}")
    values = []
    for number_, line in enumerate(lines[1:], start=2):
        try:
            name, where, value = line[0], line[1], float(line[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{path} is garbled at line {number_}: {','.join(line)}") from None
        if len(line) != len(VALUES_HEADER) or not name or not where or value != value:
            raise DatasheetError(f"{path} is garbled at line {number_}: {','.join(line)}")
        values.append((name, where, value))
    return values


def read_run(configuration, runs):
    folder = runs / configuration.name
    report_path = folder / "report.json"
    report = read_report(report_path, configuration.name)
    record = read_record(folder / "run.txt", report_path)
    table_path = folder / "spec" / "table.md"
    entries = read_table(table_path)
    values = read_values(folder / "spec" / "values.csv")
    names = {row.name for row in configuration.rows}
    for name, _, _ in values:
        if name not in names:
            raise DatasheetError(f"{folder / 'spec' / 'values.csv'} holds row '{name}', which "
                                 f"{configuration.label} does not have")
    for index, row in enumerate(configuration.rows):
        if index >= len(entries):
            raise DatasheetError(f"{table_path} has no line for row {row.name}")
        if entries[index][0] != row.about:
            raise DatasheetError(f"{table_path} line {index + 3} is '{entries[index][0]}', where {configuration.label} "
                                 f"has row {row.name}")
    if len(entries) > len(configuration.rows):
        raise DatasheetError(f"{table_path} has {len(entries)} rows, and {configuration.label} {len(configuration.rows)}")
    table = {row.name: status for row, (_, status) in zip(configuration.rows, entries)}
    return Run(configuration, folder, report, record, table, values)


def read_pending(root, commit):
    """Rows of signoff/pending as the run's commit holds them."""
    shown = subprocess.run(["git", "-C", str(root), "show", f"{commit}:signoff/pending"],
                           capture_output=True, text=True)
    if shown.returncode:
        raise DatasheetError(f"signoff/pending of the run's commit {commit[:12]} can't be read: {shown.stderr.strip()}")
    text = shown.stdout
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"signoff/pending of {commit[:12]}: the row {key} has no reason")
        rows.append((key, reason.strip()))
    return rows


# tables

def corner_of(where):
    return where.split()[0].rstrip(",")


def worst(row, values):
    return min(values, key=row.margin) if row.low is not None or row.high is not None else values[0]


def spec_lines(run):
    configuration = run.configuration
    items = {item["name"]: item for item in run.report["checks"].get("spec", {}).get("items", [])}
    corners = configuration.corners
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Margin | Source | Status |",
             "|---" * (len(corners) + 5) + "|"]
    for row in configuration.rows:
        values = [(where, value) for name, where, value in run.values if name == row.name]
        cells = []
        for corner in corners:
            found = [value for where, value in values if corner_of(where) == corner]
            if not found:
                cells.append("")
            elif len(found) > 1:
                cells.append(f"{number(worst(row, found))} (worst of {len(found)})")
            else:
                cells.append(number(found[0]))
        margins = [row.margin(value) for _, value in values]
        margin = number(min(margins)) if values and margins[0] is not None else ""
        status = run.table[row.name]
        if "pending" in items.get(row.name, {}):
            status = f"{status}, pending"
        label = f"{row.about} (`{row.name}`)" + (f", {row.samples} mismatch samples" if row.samples else "")
        lines.append("| " + " | ".join([label.replace("|", r"\|"), row.limit_text(), *cells, margin,
                                         source(row, configuration), status]) + " |")
    return lines


def check_lines(runs):
    lines = ["| Configuration | Check | Status | Items passed |", "|---|---|---|---|"]
    for run in runs:
        for name, check in run.report["checks"].items():
            items = check.get("items", [])
            passed = sum(item.get("status") == "pass" for item in items)
            lines.append(f"| `{run.configuration.label}` | {name} | {check.get('status', '')} | "
                         f"{passed} of {len(items)} |")
    return lines


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise DatasheetError(f"no .subckt {name}")


def grouped(ports):
    """Ports with numbered bits (b0, b1, ...) as one entry 'b0 to b4'."""
    groups = []
    for port in ports:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        if match and groups and groups[-1][0] == match.group(1):
            groups[-1][2] = port
        else:
            groups.append([match.group(1) if match else None, port, port])
    return [first if first == last else f"{first} to {last}" for _, first, last in groups]


def module_ports(text, name):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    match = re.search(r"\bmodule\s+" + name + r"\s*\((.*?)\)\s*;", text, re.S)
    if not match:
        raise DatasheetError(f"no module {name}")
    ports, direction, width = [], None, ""
    for piece in match.group(1).split(","):
        words = re.match(r"\s*(input|output|inout)?\s*(?:logic|wire|reg)?\s*(\[[^\]]*\])?\s*(\w+)\s*$", piece)
        if not words:
            raise DatasheetError(f"module {name}: cannot read the port '{piece.strip()}'")
        if words.group(1):
            direction, width = words.group(1), words.group(2) or ""
        if direction is None:
            raise DatasheetError(f"module {name}: the port {words.group(3)} has no direction")
        ports.append((words.group(3), direction, width.replace(" ", "")))
    return ports


def pin_lines(root):
    ports = grouped(subckt_ports(text_of(root / "spice" / "sscg_top.sp"), "sscg_top"))
    unknown = [port for port in ports if port not in ANALOG_PINS]
    gone = [port for port in ANALOG_PINS if port not in ports]
    if unknown or gone:
        raise DatasheetError(f"spice/sscg_top.sp and the pin table differ: new {unknown}, gone {gone}")
    analog = ["| Pin | Direction | Rail | Function |", "|---|---|---|---|"]
    analog += [f"| `{port}` | {ANALOG_PINS[port][0]} | {ANALOG_PINS[port][1]} | {ANALOG_PINS[port][2]} |"
               for port in ports]
    logic_ports = module_ports(text_of(root / "rtl" / "sscg_ctrl.sv"), "sscg_ctrl")
    names = [name for name, _, _ in logic_ports]
    unknown = [name for name in names if name not in LOGIC_PINS]
    gone = [name for name in LOGIC_PINS if name not in names]
    if unknown or gone:
        raise DatasheetError(f"rtl/sscg_ctrl.sv and the pin table differ: new {unknown}, gone {gone}")
    logic = ["| Port | Direction | Width | Function |", "|---|---|---|---|"]
    logic += [f"| `{name}` | {direction} | {width or 1} | {LOGIC_PINS[name]} |"
              for name, direction, width in logic_ports]
    return analog, logic


def register_lines(root):
    text = text_of(root / "doc" / "registers.md")
    match = re.search(r"^## Map\n(.*?)(?=^## )", text, re.S | re.M)
    table = [line for line in (match.group(1) if match else "").splitlines() if line.startswith("|")]
    if len(table) < 3:
        raise DatasheetError("doc/registers.md has no register table under '## Map'")
    return table


def diagram(root):
    match = re.search(r"^```\n(.*?)^```", text_of(root / "README.md"), re.S | re.M)
    if not match:
        raise DatasheetError("README.md has no block diagram")
    return match.group(1).rstrip("\n")


def condition_lines(configuration):
    corners = configuration.settings.get("corner", [])
    if not corners:
        raise DatasheetError(f"{configuration.label} has no corners")
    vcc = [corner.get("params", {}).get("vcc") for corner in corners]
    if None in vcc:
        raise DatasheetError(f"{configuration.label}: a corner has no vcc")
    rows = [("vcc", "2.5 V rail", vcc, "V"),
            ("vdd", "1.2 V rail", [corner["vdd"] for corner in corners], "V"),
            ("T", "die temperature", [corner["temp"] for corner in corners], "°C")]
    lines = ["| Symbol | Parameter | Min | Typ | Max | Unit |", "|---|---|---|---|---|---|"]
    for symbol, text, values, unit in rows:
        lines.append(f"| {symbol} | {text} | {number(min(values))} | {number(values[0])} | {number(max(values))} | "
                     f"{unit} |")
    lines += ["| f_ref | reference clock | | 125 | | MHz |", "| f_out | output clock, spread off | | 3.0 | | GHz |"]
    corner_table = ["| Corner | Process | vdd (V) | vcc (V) | Temperature (°C) | Resistors, capacitors, HBT |",
                    "|---|---|---|---|---|---|"]
    for corner, supply in zip(corners, vcc):
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        corner_table.append(f"| {corner['name']} | {corner.get('process', '')} | {number(corner['vdd'])} | "
                            f"{number(supply)} | {number(corner['temp'])} | {passives} |")
    return lines, corner_table


def check_plots(folder):
    for name, _, _ in PLOTS:
        path = folder / name
        try:
            head = path.read_bytes()[:8]
        except OSError:
            raise DatasheetError(f"{path} is missing") from None
        if head != PNG_SIGNATURE:
            raise DatasheetError(f"{path} is not a PNG")


# the document

def main_run(runs):
    """The run of the whole IP: the configuration that holds the random-jitter rows."""
    whole = [run for run in runs if any(row.figure in ESTIMATED_FIGURES for row in run.configuration.rows)]
    if not whole:
        raise DatasheetError("no configuration holds the random-jitter rows")
    return whole[0]


def render(root, runs, pending, plots_folder, out, replotted):
    whole = main_run(runs)
    runs = [whole] + [run for run in runs if run is not whole]
    commits = {run.record["commit"] for run in runs}
    if len(commits) > 1:
        raise DatasheetError(f"the configurations' runs are of different commits: {', '.join(sorted(commits))}")
    record = whole.record
    analog, logic = pin_lines(root)
    conditions, corner_table = condition_lines(whole.configuration)
    plot_path = Path(os.path.relpath(plots_folder.resolve(), out.parent.resolve()))

    changed = int(record["changed_files"])
    verdicts = ", ".join(f"`{run.configuration.label}` SIGNOFF {run.report['verdict']}" for run in runs)
    text = [
        "<!-- Generated by doc/make_datasheet.py (make datasheet) from the sign-off run in build/signoff; "
        "edit the generator, not this file. -->",
        "",
        "# sas-txclock datasheet",
        "",
        f"This datasheet is generated by `make datasheet` from the sign-off of commit {record['commit'][:12]}, "
        f"which `.ci/run` started on {record['started']} with signoff {whole.report.get('version', '')}"
        + (f" and {changed} changed files in the working tree" if changed else "")
        + f". Verdicts: {verdicts}.",
        "",
        "## Description",
        "",
        DESCRIPTION,
        "",
        "```",
        diagram(root),
        "```",
        "",
        "## Pins",
        "",
        "The analog macro (`spice/sscg_top.sp`) has these pins.",
        "",
        *analog,
        "",
        "The control logic (`rtl/sscg_ctrl.sv`) connects to the macro and to the chip.",
        "",
        *logic,
        "",
        "## Registers",
        "",
        "Registers are reached through the APB port on ref_clk. `doc/registers.md` gives the rules for refused "
        "writes, the monitor's arithmetic and the sequencer's states.",
        "",
        *register_lines(root),
        "",
        "## Operating conditions",
        "",
        *conditions,
        "",
        "Every row below is held at each of these corners unless it names fewer.",
        "",
        *corner_table,
        "",
        "## Performance",
        "",
        "Each figure is the worst at its corner in this run, and the margin is the smallest distance to the "
        "limit over every corner and sample (positive inside the limit). The ring is the one drawn block and "
        "is simulated from its extracted layout (capacitance only). The other blocks are schematics with "
        "estimated wire loads. Random jitter and phase noise are estimates from simulated sensitivities and "
        "device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.",
        "",
    ]
    for run in runs:
        text += [f"### `{run.configuration.label}`", "", *spec_lines(run), ""]
        fewer = {}
        for row in run.configuration.rows:
            if row.corners and row.reason:
                fewer.setdefault((", ".join(row.corners), row.reason), []).append(f"`{row.name}`")
        if fewer:
            text += ["Rows held at fewer corners:", ""]
            text += [f"- {', '.join(names)} at {corners}, because {reason}" for (corners, reason), names in fewer.items()]
            text += [""]
    text += ["### Sign-off checks", "", *check_lines(runs), ""]
    text += ["## Open items", "",
             "These rows stood in `signoff/pending` at the run's commit. A key that starts with a configuration's "
             "name covers a sign-off item, and the others are the project's own.", "",
             "| Item | Reason |", "|---|---|"]
    text += [f"| `{key}` | {reason.replace('|', chr(92) + '|')} |" for key, reason in pending]
    text += ["", "## Plots", ""]
    for name, caption, drawn in PLOTS:
        where = ("drawn from this run by `make datasheet`" if replotted and name in REPLOTTED
                 else f"drawn by {drawn}")
        text += [f"![{caption}]({(plot_path / name).as_posix()})", "", f"{caption}, {where}.", ""]
    return "\n".join(text).rstrip("\n") + "\n"


def worst_corner(run, figures):
    """The corner of the worst value of the rows that hold one of figures."""
    rows = [row for row in run.configuration.rows if row.figure in figures and not row.stretch]
    found = [(row.margin(value), corner_of(where)) for row in rows
             for name, where, value in run.values if name == row.name]
    if not found:
        raise DatasheetError(f"the run of {run.configuration.name} holds no value of {', '.join(sorted(figures))}")
    return min(found)[1]


def plot(root, arguments):
    run = subprocess.run([sys.executable, *map(str, arguments)], cwd=root, capture_output=True, text=True)
    if run.returncode:
        raise DatasheetError(f"{arguments[0]} failed: {(run.stderr or run.stdout).strip()}")


def replot(root, run, plots_folder):
    """Tuning curves and phase noise from the run's own bench folders."""
    spec = run.folder / "spec"
    folders = [spec / "ring_bands" / corner for corner in run.configuration.corners]
    for folder in folders:
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing, so the tuning curves can't be drawn from the run")
    plot(root, [root / "benches" / "plot_tuning.py", plots_folder / "ring_tuning.png", *folders,
                "--title", "ring_bands, extracted ring"])
    corner = worst_corner(run, ESTIMATED_FIGURES)
    table = spec / "model" / corner / "budget" / "phase_noise.csv"
    if not table.is_file():
        raise DatasheetError(f"{table} is missing, so the phase noise can't be drawn from the run")
    plot(root, [root / "doc" / "plot_phase_noise.py", table, plots_folder / "phase_noise.png"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--runs", type=Path, help="sign-off output folder (default ROOT/build/signoff)")
    parser.add_argument("--plots", type=Path, help="folder of the plots (default ROOT/doc)")
    parser.add_argument("--out", type=Path, help="default ROOT/doc/datasheet.md")
    parser.add_argument("--replot", action="store_true",
                        help="draw the tuning curves and the phase noise again from the run")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    runs_folder = arguments.runs or root / "build" / "signoff"
    plots = arguments.plots or root / "doc"
    out = arguments.out or root / "doc" / "datasheet.md"
    try:
        runs = [read_run(configuration, runs_folder) for configuration in configurations(root)]
        pending = read_pending(root, main_run(runs).record["commit"])
        if arguments.replot:
            replot(root, main_run(runs), plots)
        check_plots(plots)
        document = render(root, runs, pending, plots, out, arguments.replot)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(document)
    print(f"make_datasheet: wrote {out} from the run of {main_run(runs).record['commit'][:12]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
