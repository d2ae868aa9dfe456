import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dublo import fit, trim
from dublo.cases import CORNERS, sweep_frequencies
from dublo.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

DEFAULT_RUN = "make check in this workspace"
START_COMMAND = "make start CORNER=ss TEMP=0 VDDC=0.6"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PINS = ["TP", "TN", "CT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "CLKP", "CLKN", "F8", "VDDC", "VDDB", "VSS"]
BLOCK_MARK = "dublo_core, extracted by Magic"  # how signoff names the extracted core in a bench's cells.spice
PNG_LIMIT = 60 * 1024

# THE ROWS, IN THE ORDER OF THE TABLE
# (group, configuration, row, label). Every row of both values.csv files must be here, so that a
# new row is placed on purpose rather than left out.
ROWS = [
    ("Frequency and trim", "dublo", "typical", "Frequency at code 16 before trim"),
    ("Frequency and trim", "dublo", "trimmed", "Error from the target after the production trim"),
    ("Frequency and trim", "dublo", "untrimmed", "Untrimmed spread, error from the target at code 16"),
    ("Frequency and trim", "dublo", "step", "Largest step between adjacent codes"),
    ("Frequency and trim", "dublo", "monotonic", "Smallest step between adjacent codes"),
    ("Frequency and trim", "dublo", "range", "Fractional code at which the sweep crosses the target"),
    ("Frequency and trim", "dublo", "pushing", "Pushing, largest magnitude of df/dVDDC at code 16"),
    ("Start-up", "dublo", "startup", "Start-up t90, code 31, mismatch samples"),
    ("Start-up", "core", "core_startup", "Start-up t90 of the drawn core alone (`signoff/core.toml`), code 31"),
    ("Start-up", "dublo", "start_vddb_absent", "Start-up t90 with VDDB absent (code 0)"),
    ("Start-up", "dublo", "restart", "Restart t90 after a burst ends and VDDC falls"),
    ("Start-up", "dublo", "restart_gate", "Highest switch gate from the restart on"),
    ("Start-up", "dublo", "start_margin", "Start margin, t90 below the 0.6 V start, code 31"),
    ("Amplitude", "dublo", "amplitude", "Differential peak tank amplitude, code 31"),
    ("Amplitude", "dublo", "sustain_0v5", "Oscillation sustained at 0.5 V, differential peak"),
    ("Power-up sequence", "dublo", "sequence_amplitude", "Smallest amplitude after VDDB and the code come up"),
    ("Power-up sequence", "dublo", "sequence_divider", "Tank cycles per F8 cycle after that sequence"),
    ("Power", "dublo", "core_power", "VDDC power (core)"),
    ("Power", "dublo", "vddb_power", "VDDB power, computed: total minus core at tt"),
    ("Power", "dublo", "total_power", "Total power, VDDC and VDDB"),
    ("Phase noise", "dublo", "phase_noise",
     "Phase noise at 1 MHz offset, Leeson estimate (not a periodic noise analysis)"),
    ("Device stress", "dublo", "stress", "Peak device voltage, codes 0 and 31"),
    ("Device stress", "dublo", "switch_drive", "On-switch gate to channel, code 31"),
    ("Divider", "dublo", "divider", "Tank cycles per F8 cycle, code 0"),
    ("Divider", "dublo", "divider_mismatch", "Tank cycles per F8 cycle, code 0, mismatch samples"),
    ("Buffer", "dublo", "buffer_phase_margin", "Buffer self-bias loop phase margin"),
    ("Buffer", "dublo", "buffer_bias_start", "Buffer bias settling after the VDDB ramp"),
    ("Model", "dublo", "model", "Verilog-A model against the transistors, largest frequency error"),
]
COMPUTED = {"vddb_power"}
OPTIONAL = {"model"}  # printed as "not measured" while the model bench has not run


class DatasheetError(Exception):
    """An input is missing or does not read as expected."""


# SMALL READERS
def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: no file {path}")
    return path


def shown(path):
    """A path as the page names it: from the repository root when it is inside."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def fmt(value):
    """A figure to five significant digits, as the sign-off table gives it."""
    text = f"{value:.5g}"
    return "0" if text in ("-0", "0") else text


def spice_number(text):
    """A SPICE value such as 3n, 6.9, 20f or 1k."""
    try:
        return fit.spice_number(text)
    except fit.FitError as error:
        raise DatasheetError(str(error)) from None


def spice_lines(path):
    """The lines of a SPICE file without comments, continuation lines joined."""
    lines = []
    for raw in need_file(path, "netlist").read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def element(lines, name, path):
    """The words of the element line that starts with `name`."""
    found = [line.split() for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} elements named {name}, one expected")
    return found[0]


# VALUES
@dataclass
class Value:
    corner: str
    value: float
    unit: str
    at: dict = field(default_factory=dict)
    sample: int = 0


def parse_where(text, path, number):
    """'ss_cold vdd=0.6 sample 3' as its corner, its settings and its sample (0 for none)."""
    words = text.split()
    if not words or words[0] not in CORNERS:
        raise DatasheetError(f"{path}:{number}: corner of {text!r} is not one of {', '.join(CORNERS)}")
    at, sample, rest = {}, 0, words[1:]
    while rest:
        word = rest.pop(0)
        setting = re.fullmatch(r"([a-z_]+)=([-+0-9.e]+)", word)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif setting:
            at[setting.group(1)] = float(setting.group(2))
        else:
            raise DatasheetError(f"{path}:{number}: cannot read {word!r} in {text!r}")
    return words[0], at, sample


def read_values(path):
    """Each row of a sign-off values.csv with its figures. Lines starting with # are comments."""
    path = need_file(path, "sign-off values")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or [word.strip() for word in lines[0][1].split(",")] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = {}
    for number, line in lines[1:]:
        words = next(csv.reader([line]))
        if len(words) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(words)} fields, {len(VALUES_HEADER)} expected: {line!r}")
        name, where, value, unit, _ = (word.strip() for word in words)
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} of row {name} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value of row {name} is {value}")
        corner, at, sample = parse_where(where, path, number)
        rows.setdefault(name, []).append(Value(corner, number_value, unit, at, sample))
    for name, values in rows.items():
        if len({value.unit for value in values}) != 1:
            raise DatasheetError(f"{path}: row {name} comes in more than one unit")
    return rows


@dataclass
class Summary:
    least: float
    typical: float  # the tt value, the mean of the tt samples for a sampled row; nan if tt is not measured
    greatest: float
    unit: str
    measured_at: str


def summarize(rows, name, path="values.csv"):
    """Least, typical and greatest of one row over its corners and samples."""
    if name not in rows:
        raise DatasheetError(f"{path}: no row {name}")
    values = rows[name]
    numbers = np.array([value.value for value in values])
    tt = [value.value for value in values if value.corner == "tt"]
    corners = [corner for corner in CORNERS if any(value.corner == corner for value in values)]
    samples = {value.sample for value in values if value.sample}
    where = f"{len(corners)} corners" if len(corners) == 3 else ", ".join(corners)
    if samples:
        where += f", {len(samples)} samples each"
    for key, words in (("vdd", "VDDC {} V"), ("temp", "{} C")):
        settings = sorted({value.at[key] for value in values if key in value.at})
        if settings:
            where += ", " + words.format(" and ".join(fmt(setting) for setting in settings))
    return Summary(float(numbers.min()), float(np.mean(tt)) if tt else math.nan, float(numbers.max()),
                   values[0].unit, where)


def table_line(label, name, summary, limit, netlist, status):
    """One row of the electrical table."""
    typical = "—" if math.isnan(summary.typical) else fmt(summary.typical)
    return (f"| {label} (`{name}`) | {fmt(summary.least)} | {typical} | {fmt(summary.greatest)} | {summary.unit or '—'} "
            f"| {limit} | {summary.measured_at} | {netlist} | {status} |")


# THE SIGN-OFF TABLE, ITS CONFIGURATION AND ITS VERDICT
def split_row(line):
    cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())]
    if len(cells) < 2 or cells[0] or cells[-1]:
        raise DatasheetError(f"not a table row: {line[:60]!r}")
    return cells[1:-1]


def read_table(path):
    """Each row of a sign-off table.md by its description: limit, least, greatest and status."""
    path = need_file(path, "sign-off table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or split_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    table = {}
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(cells)} cells, {len(TABLE_HEADER)} expected: {line[:60]!r}")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return table


def read_specs(config):
    """Each [[spec]] of a sign-off configuration and of the file it includes, by name."""
    path = need_file(ROOT / config, "sign-off configuration")
    data = tomllib.loads(path.read_text())
    specs = {}
    if "include" in data:
        specs.update(read_specs(data["include"]))
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def status_word(text, name):
    """The status of the sign-off table in the datasheet's words."""
    stretch = " (stretch)" if "(stretch)" in text else ""
    for start, word in (("met", "met"), ("missed", "unmet"), ("not measured", "not measured"),
                        ("measured", "reported, no limit")):
        if text.startswith(start):
            return word + stretch
    raise DatasheetError(f"row {name}: cannot read the status {text!r}")


def limit_text(spec):
    words = [f"at least {fmt(spec['min'])}"] * ("min" in spec) + [f"at most {fmt(spec['max'])}"] * ("max" in spec)
    return ", ".join(words) or "no limit"


def close(a, b):
    return abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-12


def bench_netlist(run, bench):
    """'extracted core' or 'schematic', from the cells that the bench's runs simulated."""
    files = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"no cells.spice under {run / 'spec' / bench}: cannot tell the netlist of bench {bench}")
    marked = {BLOCK_MARK in file.read_text(errors="replace") for file in files}
    if len(marked) != 1:
        raise DatasheetError(f"the runs of bench {bench} under {run / 'spec' / bench} disagree on the core's netlist")
    return "extracted core" if marked.pop() else "schematic"


def read_verdict(path):
    path = need_file(path, "sign-off report")
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (ValueError, KeyError):
        raise DatasheetError(f"{path}: no verdict") from None
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: verdict {verdict!r} is not PASS, OPEN or FAIL")
    return verdict


@dataclass
class Line:
    group: str
    name: str
    text: str
    status: str
    summary: object = None
    limit: str = ""
    about: str = ""


def electrical_table(signoff):
    """The electrical table's lines, from both configurations' values, tables and runs."""
    configs = {"dublo": "signoff/dublo.toml", "core": "signoff/core.toml"}
    values, tables, specs = {}, {}, {}
    for config, toml in configs.items():
        values[config] = read_values(signoff / config / "spec" / "values.csv")
        tables[config] = read_table(signoff / config / "spec" / "table.md")
        specs[config] = read_specs(toml)
    placed = {(config, name) for _, config, name, _ in ROWS}
    for config in configs:
        for name in values[config]:
            if (config, name) not in placed:
                raise DatasheetError(f"row {name} of {signoff / config / 'spec' / 'values.csv'} has no place in "
                                     "the datasheet: add it to ROWS in dublo/datasheet.py")
    lines = []
    for group, config, name, label in ROWS:
        if name in COMPUTED:
            continue
        path = signoff / config / "spec" / "values.csv"
        if name not in specs[config]:
            raise DatasheetError(f"row {name} is not a [[spec]] of {configs[config]} or the file it includes")
        spec = specs[config][name]
        row = tables[config].get(spec["about"].strip())
        if name not in values[config] and name in OPTIONAL:
            lines.append(Line(group, name, f"| {label} (`{name}`) | — | — | — | {spec.get('unit', '') or '—'} | "
                                           f"{row['Limit'] if row else limit_text(spec)} | — | model | not measured |",
                              "not measured", None, row["Limit"] if row else limit_text(spec), spec["about"]))
            continue
        summary = summarize(values[config], name, path)
        if row is None:
            raise DatasheetError(f"{signoff / config / 'spec' / 'table.md'}: no row for {name} ({spec['about'][:50]}...)")
        if row["Status"] == "not measured":
            raise DatasheetError(f"row {name}: values.csv holds figures but table.md says not measured; "
                                 "are they from the same run?")
        for column, figure in (("Least", summary.least), ("Greatest", summary.greatest)):
            try:
                listed = float(row[column])
            except ValueError:
                raise DatasheetError(f"{signoff / config / 'spec' / 'table.md'}: {column} of {name} is "
                                     f"{row[column]!r}, not a number") from None
            if not close(listed, figure):
                raise DatasheetError(f"row {name}: values.csv gives {column.lower()} {fmt(figure)}, table.md {row[column]}; "
                                     "are they from the same run?")
        bench = spec["figure"].split(".")[0]
        netlist = "model" if bench == "model" else bench_netlist(signoff / config, bench)
        status = status_word(row["Status"], name)
        lines.append(Line(group, name, table_line(label, name, summary, row["Limit"], netlist, status), status,
                          summary, row["Limit"], spec["about"]))

    # VDDB POWER, COMPUTED
    core, total = (next(line.summary for line in lines if line.name == name) for name in ("core_power", "total_power"))
    if core.unit != total.unit or math.isnan(core.typical) or math.isnan(total.typical):
        raise DatasheetError("core_power and total_power need a tt value in one unit to give the VDDB power")
    vddb = Summary(total.typical - core.typical, total.typical - core.typical, total.typical - core.typical,
                   core.unit, "tt")
    label = next(label for _, _, name, label in ROWS if name == "vddb_power")
    group = next(group for group, _, name, _ in ROWS if name == "vddb_power")
    at = next(index for index, line in enumerate(lines) if line.name == "total_power")
    lines.insert(at, Line(group, "vddb_power", table_line(label, "vddb_power", vddb, "none (computed)",
                                                          bench_netlist(signoff / "dublo", "typ"), "computed"),
                          "computed", vddb, "none (computed)",
                          "VDDB power at tt: total_power minus core_power, computed here, not a measured row"))
    return lines


# CURVES
def start_folder(signoff):
    """The run folder of `make start CORNER=ss TEMP=0 VDDC=0.6`."""
    base = signoff / "dublo.sim.startup" / "spec" / "startup"
    found = []
    for folder in sorted(base.glob("ss_cold*")):
        try:
            corner, settings = folder_settings(folder)
        except DatasheetError:
            continue  # another run's folder, such as one with mismatch samples
        if folder.is_dir() and corner == "ss_cold" and settings.get("vdd") == 0.6:
            found.append(folder)
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} run folders for ss_cold and 0.6 V under {base}, one expected: "
                             f"run {START_COMMAND}")
    return found[0]


def startup_curve(folder):
    """Time and the tank's envelope (least and greatest over 0.5 ns windows), and the run's t90 and amplitude."""
    try:
        time, value = read_wrdata(folder / "startup_tank")
    except MeasurementError as error:
        raise DatasheetError(f"start-up waveform: {error}; run {START_COMMAND}") from None
    log = need_file(folder / "run.log", "start-up run log").read_text(errors="replace")
    t90 = re.findall(r"(?m)^t90_ns\s*=\s*(\S+)", log)
    amp = re.findall(r"(?m)^amp_v\s*=\s*(\S+)", log)
    if len(t90) != 1 or len(amp) != 1:
        raise DatasheetError(f"{folder / 'run.log'}: {len(t90)} t90_ns and {len(amp)} amp_v lines, one each expected")
    edges = np.arange(0, time[-1] + 0.5e-9, 0.5e-9)
    index = np.searchsorted(time, edges)
    windows = [(value[a:b].min(), value[a:b].max(), time[a:b].mean()) for a, b in zip(index[:-1], index[1:]) if b > a]
    return np.array(windows), float(t90[0]), float(amp[0])


def deck_code(deck):
    """The trim code that a deck sets with `.param code=N`."""
    found = re.findall(r"(?m)^\.param\s+code=(\d+)\b", need_file(deck, "bench deck").read_text())
    if len(found) != 1:
        raise DatasheetError(f"{deck}: {len(found)} lines '.param code=N', one expected")
    return int(found[0])


def folder_settings(folder):
    """Corner and settings of a run folder named like ss_cold_temp_0.0_vdd_0.6."""
    match = re.fullmatch(r"(tt|ss_cold|ff_hot)((?:_[a-z]+_[-0-9.]+)*)", folder.name)
    if not match:
        raise DatasheetError(f"cannot read the corner and settings of the run folder {folder}")
    words = match.group(2).split("_")[1:]
    settings = {key: float(value) for key, value in zip(words[::2], words[1::2])}
    if "vdd" not in settings:
        raise DatasheetError(f"the run folder {folder} names no VDDC")
    return match.group(1), settings


def pushing_supplies(deck):
    """The supplies of the pushing loop, read from the deck's `let supply = vector(N) * STEP + START`."""
    text = need_file(deck, "pushing deck").read_text()
    match = re.findall(r"(?m)^let\s+supply\s*=\s*vector\((\d+)\)\s*\*\s*([0-9.e+-]+)\s*\+\s*([0-9.e+-]+)\s*$", text)
    loops = re.findall(r"(?m)^while\s+index\s*<\s*(\d+)\s*$", text)
    if len(match) != 1 or len(loops) != 1 or loops[0] != match[0][0]:
        raise DatasheetError(f"{deck}: cannot read the supply loop (one 'let supply = vector(N) * STEP + START' and "
                             "one 'while index < N' expected)")
    count, step, start = int(match[0][0]), float(match[0][1]), float(match[0][2])
    return start + step * np.arange(count)


def pushing_curve(log, deck):
    supplies = pushing_supplies(deck)
    text = need_file(log, "pushing run log").read_text(errors="replace")
    frequencies = [float(word) for word in re.findall(r"(?m)^freq_now\s*=\s*(\S+)", text)]
    if len(frequencies) != len(supplies):
        raise DatasheetError(f"{log}: {len(frequencies)} frequencies for the {len(supplies)} supplies of {deck}")
    return supplies, np.array(frequencies)


def read_record(path, header):
    """Rows of a record CSV as dicts, after checking its header. Lines starting with # are comments."""
    path = need_file(path, "record")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or [word.strip() for word in lines[0].split(",")] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    rows = []
    for line in lines[1:]:
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(header) or words[0] not in CORNERS:
            raise DatasheetError(f"{path}: cannot read {line!r}")
        try:
            rows.append({"corner": words[0], **{key: float(word) for key, word in zip(header[1:], words[1:])}})
        except ValueError:
            raise DatasheetError(f"{path}: a field of {line!r} is not a number") from None
    return rows


def code_of(row, path):
    code = row["code"]
    if code != int(code) or not 0 <= code <= trim.LAST_CODE:
        raise DatasheetError(f"{path}: code {code} is not one of 0 to {trim.LAST_CODE}")
    return int(code)


def model_sweep(path):
    """Model frequency by corner and code, 32 codes at each corner."""
    rows = read_record(path, ["corner", "code", "transistor_hz", "model_hz"])
    model = {corner: {} for corner in CORNERS}
    for row in rows:
        code = code_of(row, path)
        if code in model[row["corner"]]:
            raise DatasheetError(f"{path}: code {code} at {row['corner']} twice")
        model[row["corner"]][code] = row["model_hz"]
    for corner in CORNERS:
        if sorted(model[corner]) != list(range(trim.LAST_CODE + 1)):
            raise DatasheetError(f"{path}: {corner} does not hold every code from 0 to {trim.LAST_CODE}")
    return {corner: np.array([model[corner][code] for code in range(trim.LAST_CODE + 1)]) for corner in CORNERS}


def sweep_summary(path):
    """Table lines of the model sweep's step and crossing figures, transistors beside the model."""
    path = need_file(path, "record")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = "corner,netlist,code0_ghz,code31_ghz,step_max_pct,step_min_pct,crossing_code"
    if not lines or lines[0].strip() != header or len(lines) != 1 + 3 * len(CORNERS):
        raise DatasheetError(f"{path}: not a summary of {len(CORNERS)} corners under {header}")
    rows = []
    for line in lines[1:]:
        words = [word.strip() for word in line.split(",")]
        if len(words) != 7 or words[0] not in CORNERS:
            raise DatasheetError(f"{path}: cannot read {line!r}")
        rows.append("| " + " | ".join(words) + " |")
    return rows


def trim_yield(path_yield, path_codes):
    """The trim-yield table by corner, and the parts on each code by corner."""
    table = {}
    for row in read_record(path_yield, ["corner", "parts", "passed", "yield_pct", "worst_error_pct"]):
        if row["corner"] in table:
            raise DatasheetError(f"{path_yield}: {row['corner']} twice")
        if not 0 <= row["passed"] <= row["parts"] or row["parts"] < 1:
            raise DatasheetError(f"{path_yield}: {row['corner']} has {row['passed']:g} of {row['parts']:g} parts passed")
        if abs(100 * row["passed"] / row["parts"] - row["yield_pct"]) > 0.5:
            raise DatasheetError(f"{path_yield}: {row['corner']} yield {row['yield_pct']:g}% is not passed/parts")
        table[row["corner"]] = row
    codes = {corner: {} for corner in CORNERS}
    for row in read_record(path_codes, ["corner", "code", "parts"]):
        code = code_of(row, path_codes)
        if code in codes[row["corner"]] or row["parts"] < 0 or row["parts"] != int(row["parts"]):
            raise DatasheetError(f"{path_codes}: code {code} at {row['corner']} twice or with {row['parts']:g} parts")
        codes[row["corner"]][code] = int(row["parts"])
    for corner in CORNERS:
        if corner not in table:
            raise DatasheetError(f"{path_yield}: no row for {corner}")
        if sum(codes[corner].values()) != table[corner]["parts"]:
            raise DatasheetError(f"{path_codes}: {sum(codes[corner].values())} parts at {corner}, "
                                 f"{path_yield} says {table[corner]['parts']:g}")
    return table, codes


# GNUPLOT
def terminal():
    if not shutil.which("gnuplot"):
        raise DatasheetError("gnuplot is not installed")
    listed = subprocess.run(["gnuplot", "-e", "set terminal"], capture_output=True, text=True)
    return "pngcairo size 640,400 font 'sans,10'" if "pngcairo" in listed.stdout + listed.stderr else "png size 640,400"


def plot(work, out, name, data, script):
    """Writes the data files and runs gnuplot on the script; the PNG is out/datasheet_NAME.png."""
    work.mkdir(parents=True, exist_ok=True)
    for suffix, rows in data.items():
        (work / f"{name}_{suffix}.dat").write_text("\n".join(" ".join(f"{word:.9g}" for word in row) for row in rows) + "\n")
    png = out / f"datasheet_{name}.png"
    text = f"set terminal {terminal()}\nset output '{png}'\nset grid\n" + script.replace("DATA", str(work / name)) + "\n"
    (work / f"{name}.gp").write_text(text)
    ran = subprocess.run(["gnuplot", str(work / f"{name}.gp")], capture_output=True, text=True)
    if ran.returncode or not png.is_file():
        raise DatasheetError(f"gnuplot failed on {work / f'{name}.gp'}: {ran.stderr.strip()[-300:]}")
    if png.stat().st_size > PNG_LIMIT:
        raise DatasheetError(f"{png} is {png.stat().st_size // 1024} kB, more than {PNG_LIMIT // 1024} kB")
    return png.name


# THE PAGE
def pin_table(netlist, fixture):
    ports = next((line.split()[2:] for line in spice_lines(netlist) if line.lower().startswith(".subckt dublo ")), None)
    if ports != PINS:
        raise DatasheetError(f"{netlist}: the ports of dublo are {ports}, expected {' '.join(PINS)}")
    lines = spice_lines(fixture)
    load = {name: spice_number(element(lines, name, fixture)[3]) for name in ("cclkp", "cclkn", "cf8")}
    trims = {spice_number(element(lines, f"rtrim{bit}", fixture)[3]) for bit in range(5)}
    if len(trims) != 1:
        raise DatasheetError(f"{fixture}: the trim pins are driven through different resistors")
    ohm = trims.pop()
    rows = [
        ("TP, TN", "analog", "VDDC", "tank ends, swing about CT", "the coil's ends"),
        ("CT", "analog", "VDDC", "coil centre tap, fed from VDDC through the macro's feed resistor",
         "the coil's centre tap"),
        ("TRIM0 to TRIM4", "input, static", "VDDB", "0 or VDDB; TRIM4 is the MSB",
         f"driven through {fmt(ohm / 1e3)} kohm from a source at VDDB or 0"),
        ("CLKP, CLKN", "output", "VDDB", "0 to VDDB carrier at f, in phase with TP and TN",
         f"{fmt(load['cclkp'] * 1e15)} fF and {fmt(load['cclkn'] * 1e15)} fF (transmitter driver)"),
        ("F8", "output", "VDDB", "0 to VDDB at f/8", f"{fmt(load['cf8'] * 1e15)} fF (test route)"),
        ("VDDC", "supply", "VDDC", "core rail, from the harvester", "—"),
        ("VDDB", "supply", "VDDB", "buffer and divider rail, from the regulator", "—"),
        ("VSS", "ground", "both", "0", "—"),
    ]
    return ["| Pin | Direction | Domain | Level | Load in the benches |", "|---|---|---|---|---|"] + [
        "| " + " | ".join(row) + " |" for row in rows]


def coil(path):
    """Differential inductance, series resistance and coupling of the bench coil, and its Q at the target."""
    try:
        inductance, resistance = fit.coil(path)  # the model fit's own reading of the coil
    except fit.FitError as error:
        raise DatasheetError(str(error)) from None
    k = spice_number(element(spice_lines(path), "K1", path)[3])
    return inductance, resistance, k, 2 * math.pi * trim.TARGET_HZ * inductance / resistance


def corner_ranges(specs_path):
    data = tomllib.loads(need_file(ROOT / specs_path, "limits").read_text())
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if sorted(corners) != sorted(CORNERS):
        raise DatasheetError(f"{specs_path}: the corners are {sorted(corners)}, expected {list(CORNERS)}")
    try:
        vdd = [corners[name]["vdd"] for name in CORNERS]
        vddb = [corners[name]["params"]["vddb"] for name in CORNERS]
        temp = [corners[name]["temp"] for name in CORNERS]
    except KeyError as error:
        raise DatasheetError(f"{specs_path}: a corner has no {error}") from None
    return corners, (min(vdd), max(vdd)), (min(vddb), max(vddb)), (min(temp), max(temp))


def read_pending(path):
    rows = []
    for line in need_file(path, "open items").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: cannot read {line!r} (name, two spaces, reason)")
        rows.append(parts)
    return rows


DIAGRAM = """\
 VDDC ---- feed resistor ---- CT ------+
                                       |  coil, off the macro
                              TP ------+------ TN
                               |  cross-coupled pair  |
                               |  5-bit MIM trim bank |  <-- TRIM0..TRIM4 (static, VDDB levels)
                               |  (drawn core)        |      through the trim drivers
                               |                      |
                         AC-coupled              AC-coupled
                         inverter buffer         inverter buffer      (VDDB)
                               |                      |
                             CLKP ----+     +------- CLKN  ---> transmitter
                                      |     |
                                  CML divide-by-2                     (VDDB)
                                         |
                                  CML to CMOS buffer
                                         |
                                  TSPC divide-by-4                    (VDDB)
                                         |
                                         F8 = f/8 ---> tester"""


def build(run_label, signoff, records, out, work):
    """Reads every input, then writes the plots and out/datasheet.md."""
    # EVERY INPUT FIRST, SO THAT A MISSING ONE WRITES NOTHING
    lines = electrical_table(signoff)
    verdicts = {config: read_verdict(signoff / config / "report.json") for config in ("dublo", "core")}
    sweeps = {corner: sweep_frequencies(need_file(signoff / "dublo/spec/sweep" / corner / "run.log", "sweep log"))
              for corner in CORNERS}
    model = model_sweep(records / "model_sweep.csv")
    summary = sweep_summary(records / "model_sweep_summary.csv")
    failures = need_file(records / "trim_yield_failures.csv", "record")
    failed = [line for line in failures.read_text().splitlines()[2:] if line.strip()]
    yields, codes = trim_yield(records / "trim_yield.csv", records / "trim_yield_codes.csv")
    supplies, pushed = pushing_curve(signoff / "dublo/spec/pushing/tt/run.log", ROOT / "tb/pushing.sp")
    folder = start_folder(signoff)
    envelope, t90, amplitude = startup_curve(folder)
    start_corner, start_at = folder_settings(folder)
    start_code, pushing_code = deck_code(ROOT / "tb/startup.sp"), deck_code(ROOT / "tb/pushing.sp")
    pins = pin_table(ROOT / "src/dublo.spice", ROOT / "tb/fixture.spice")
    inductance, resistance, k, q = coil(ROOT / "src/coil.spice")
    corners, vddc, vddb, temp = corner_ranges("signoff/dublo.limits.toml")
    pending = read_pending(ROOT / "signoff/pending")
    layout = need_file(ROOT / "doc/dublo_core_layout.png", "layout picture")
    target = trim.TARGET_HZ / 1e9

    # PLOTS
    out.mkdir(parents=True, exist_ok=True)
    pictures = {}
    pictures["startup"] = plot(work, out, "startup", {"envelope": envelope[:, [2, 0, 1]] * [1e9, 1, 1]}, f"""
set xlabel 'time from the start of the VDDC ramp (ns)'
set ylabel 'v(TP) - v(TN) (V)'
set key bottom right opaque
set yrange [-1.3:1.3]
set arrow from {t90},graph 0 to {t90},graph 1 nohead dt 2 lc rgb 'black'
set label 't90 = {fmt(t90)} ns' at {t90},graph 0.92 offset 1,0
plot 'DATA_envelope.dat' using 1:2:3 with filledcurves lc rgb '#4477aa' title 'tank, least and greatest over 0.5 ns'""")
    sweep_rows = [[code] + [sweeps[corner][code] / 1e9 for corner in CORNERS]
                  + [model[corner][code] / 1e9 for corner in CORNERS]
                  for code in range(trim.LAST_CODE + 1)]
    colours = {"tt": "#228833", "ss_cold": "#4477aa", "ff_hot": "#cc3311"}
    curves = [f"'DATA_codes.dat' using 1:{2 + index} with linespoints pt 7 ps 0.5 lc rgb '{colours[corner]}' "
              f"title '{corner.replace('_', ' ')}, transistors'" for index, corner in enumerate(CORNERS)]
    curves += [f"'DATA_codes.dat' using 1:{5 + index} with lines dt 2 lw 1.5 lc rgb '{colours[corner]}' "
               f"title '{corner.replace('_', ' ')}, model'" for index, corner in enumerate(CORNERS)]
    curves.append(f"{target} with lines lc rgb 'black' title '{fmt(target)} GHz'")
    pictures["sweep"] = plot(work, out, "sweep", {"codes": sweep_rows}, f"""
set xlabel 'trim code'
set ylabel 'frequency (GHz)'
set xrange [0:{trim.LAST_CODE}]
set key top right opaque maxrows 4 font ',9'
set offsets 0, 0, graph 0.3, 0
plot """ + ", \\\n     ".join(curves))
    pictures["pushing"] = plot(work, out, "pushing", {"supply": np.c_[supplies, pushed / 1e9]}, f"""
set xlabel 'VDDC (V)'
set ylabel 'frequency (GHz)'
set key bottom right
set format y '%.4f'
plot 'DATA_supply.dat' using 1:2 with linespoints pt 7 lc rgb '#228833' title 'tt, code {pushing_code}'""")
    yield_rows = [[code] + [codes[corner].get(code, 0) for corner in CORNERS] for code in
                  sorted(set().union(*(codes[corner] for corner in CORNERS)))]
    bars = [f"'DATA_codes.dat' using ($1{offset:+.2f}):{2 + index} with boxes fs solid 0.8 noborder "
            f"lc rgb '{colours[corner]}' title '{corner.replace('_', ' ')}'"
            for index, (corner, offset) in enumerate(zip(CORNERS, (-0.3, 0, 0.3)))]
    pictures["trim_yield"] = plot(work, out, "trim_yield", {"codes": yield_rows}, f"""
set xlabel 'code chosen by the production trim'
set ylabel 'model parts'
set xrange [-1:{trim.LAST_CODE + 1}]
set yrange [0:*]
set boxwidth 0.3
set offsets 0, 0, graph 0.1, 0
set xtics 5
set mxtics 5
set key top right
plot """ + ", \\\n     ".join(bars))

    # THE PAGE
    mid = trim.MID_CODE
    tt = corners["tt"]
    unmet = [line for line in lines if line.status.startswith("unmet")]
    text = [
        "# DUBLO datasheet",
        "",
        f"DUBLO is a trimmed {fmt(target)} GHz LC oscillator hard macro for SKY130. A tail-less cross-coupled "
        "nfet_01v8_lvt pair is fed through the centre tap of an external differential coil, and a 5-bit MIM bank "
        "with NMOS switches, driven by static trim pins, trims the frequency. An AC-coupled inverter buffer on each "
        "side gives the carrier on CLKP and CLKN, and a CML divide-by-2 and a TSPC divide-by-4 give F8 = f/8 for the "
        f"tester. The core starts from a harvester rail, VDDC ({fmt(vddc[0])} to {fmt(vddc[1])} V); the buffers and "
        f"dividers use VDDB ({fmt(vddb[0])} to {fmt(vddb[1])} V), which a regulator brings up later. The temperature "
        f"range is {fmt(temp[0])} to {fmt(temp[1])} C.",
        "",
        "## Block diagram",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "## Pins",
        "",
        *pins,
        "",
        "## Power-up sequence",
        "",
        "1. VDDC comes up first. With VDDB absent every trim switch is off, so the bank sits at code 0 and the core "
        "starts on its own (`start_vddb_absent` below).",
        "2. VDDB comes up, then the trim code is applied while the core runs (`sequence_amplitude` and "
        "`sequence_divider`).",
        "3. When VDDB falls at the end of a burst, the gate keeper of each bit, gated from VDDC, pulls the switch "
        "gate to VSS, so the switches stay off and the next start is again at code 0 (`restart` and `restart_gate`).",
        "",
        "## Electrical characteristics",
        "",
        f"Min and max are over the corners (and the mismatch samples where the row has them); typ is the tt value, "
        "the mean of the tt samples for a sampled row. The corners are "
        + "; ".join(f"{name} (process {corners[name]['process']}, VDDC {fmt(corners[name]['vdd'])} V, "
                    f"{fmt(corners[name]['temp'])} C, "
                    f"VDDB {fmt(corners[name]['params']['vddb'])} V"
                    + (f", resistors and capacitors {corners[name]['res']}" if "res" in corners[name] else "") + ")"
                    for name in CORNERS)
        + ". A row's VDDC setting, where it has one, replaces the corner's. The netlist column says what the row "
        "simulates: \"extracted core\" is the drawn core from its extracted netlist with the other blocks from "
        "their schematics, \"schematic\" is a block bench on the block's schematic, \"model\" is the Verilog-A "
        "model.",
        "",
        "| Figure | Min | Typ | Max | Unit | Limit | Measured at | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    group = None
    for line in lines:
        if line.group != group:
            group = line.group
            text.append(f"| **{group}** | | | | | | | | |")
        text.append(line.text)
    text += [
        "",
        f"Run: {run_label}. Verdicts of that run: `signoff/dublo.toml` SIGNOFF {verdicts['dublo']}, "
        f"`signoff/core.toml` SIGNOFF {verdicts['core']}.",
        "",
    ]
    for line in unmet:
        text += [f"`{line.name}` is unmet: {fmt(line.summary.greatest if 'most' in line.limit else line.summary.least)} "
                 f"{line.summary.unit} ({line.summary.measured_at}) against {line.limit} {line.summary.unit}.", ""]
    text += ["What each row measures:", ""]
    text += [f"- `{line.name}`: {line.about}" for line in lines]
    yield_table = ["| Corner | Parts | Passed | Yield (%) | Worst error (%) |", "|---|---|---|---|---|"] + [
        f"| {corner} | {yields[corner]['parts']:g} | {yields[corner]['passed']:g} | {fmt(yields[corner]['yield_pct'])} "
        f"| {fmt(yields[corner]['worst_error_pct'])} |" for corner in CORNERS]
    layout_link = os.path.relpath(layout, out)
    text += [
        "",
        "## Curves",
        "",
        "### Start-up",
        "",
        f"![Start-up at ss_cold and VDDC 0.6 V]({pictures['startup']})",
        "",
        f"Tank voltage from the start of the VDDC ramp at {start_corner}"
        + (f", {fmt(start_at['temp'])} C" if "temp" in start_at else "")
        + f", VDDC {fmt(start_at['vdd'])} V, code {start_code}, no mismatch: "
        f"t90 {fmt(t90)} ns, amplitude {fmt(amplitude)} V. Run: `{START_COMMAND}` "
        f"(`{shown(folder)}`); table run: {run_label}.",
        "",
        "### Frequency against trim code",
        "",
        f"![Frequency against trim code]({pictures['sweep']})",
        "",
        f"Transistors (solid) from the sweep bench at each corner, model (dashed) from "
        f"`{shown(records / 'model_sweep.csv')}`, "
        f"with the {fmt(target)} GHz target. A higher code adds capacitance and lowers the frequency. Run: {run_label}, "
        "and the model sweep of its fit (`make model-sweep`).",
        "",
        "| Corner | Netlist | Code 0 (GHz) | Code 31 (GHz) | Largest step (%) | Smallest step (%) | Crossing code |",
        "|---|---|---|---|---|---|---|",
        *summary,
        "",
        "### Pushing",
        "",
        f"![Frequency against VDDC]({pictures['pushing']})",
        "",
        f"Frequency against VDDC at tt, code {pushing_code}, from the pushing bench (supplies read from "
        f"`tb/pushing.sp`). Run: {run_label}.",
        "",
        "### Trim yield",
        "",
        f"![Codes chosen by the production trim]({pictures['trim_yield']})",
        "",
        f"Codes that the production trim chose for the model parts at each corner, from "
        f"`{shown(records / 'trim_yield_codes.csv')}`; the yield per corner is from `{shown(records / 'trim_yield.csv')}`. "
        "Run: `make model-fits` (the fit at each corner with 8 fixed-seed mismatch samples) and `make trim-yield` "
        "(the production trim on 1000 model parts a corner); the Recorded runs note says what was sampled. "
        + (f"{len(failed)} parts missed, each listed with its cause in `{shown(failures)}`."
           if failed else f"No part missed (`{shown(failures)}` is empty)."),
        "",
        *yield_table,
        "",
        "### Core layout",
        "",
        f"![Drawn core]({layout_link})",
        "",
        "The drawn core (pair and trim bank), drawn from the GDS by `make picture`.",
        "",
        "## The coil",
        "",
        f"The macro expects a {fmt(inductance * 1e9)} nH differential coil of Q {fmt(round(q, 1))} at {fmt(target)} GHz "
        f"({fmt(resistance)} ohm in series in total), its centre tap on CT, outside the macro. The bench fixture "
        f"`src/coil.spice` models it as two halves with coupling k = {fmt(k)}. The frequency scales as 1/sqrt(L C), "
        f"so another inductance moves every frequency above by sqrt({fmt(inductance * 1e9)} nH / L) before trim; "
        f"the start-up and amplitude figures assume a Q of at least {fmt(round(q))}.",
        "",
        "## Production trim",
        "",
        f"The tester measures F8 at code {mid} and predicts the code that lands on {fmt(target)} GHz from f "
        "proportional to 1/sqrt(C), with C rising linearly with the code. It then measures one code each way and "
        "walks on one code at a time while the error falls, keeping the code of least error (`dublo/trim.py`).",
        "",
        "## Logic",
        "",
        "DUBLO has no synthesizable logic (static trim pins, transistor dividers, the trim runs on the tester), so "
        "there is no logic bench, no Icarus reset test and no OpenROAD flow.",
        "",
        "## Open items",
        "",
        "From `signoff/pending`:",
        "",
        *[f"- `{name}`: {reason}" for name, reason in pending],
        "",
        "---",
        "",
        "This file is generated by `make datasheet` (`python3 -m dublo.datasheet`) from the files named above and is "
        "not to be edited by hand.",
    ]
    (out / "datasheet.md").write_text("\n".join(text) + "\n")
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the sign-off run.")
    parser.add_argument("--run", default=DEFAULT_RUN, help="label of the run that the figures come from")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff", help="sign-off output folder")
    parser.add_argument("--records", type=Path, default=ROOT / "doc/records", help="folder of the model records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of datasheet.md and its plots")
    parser.add_argument("--work", type=Path, default=ROOT / "build/datasheet", help="folder of gnuplot's files")
    options = parser.parse_args(argv)
    if not options.run.strip():
        print("datasheet: error: --run is empty; every figure must name its run", file=sys.stderr)
        return 1
    try:
        written = build(options.run.strip(), options.signoff.resolve(), options.records.resolve(),
                        options.out.resolve(), options.work.resolve())
    except (DatasheetError, ValueError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
