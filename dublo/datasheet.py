import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dublo import fit, trim
from dublo.cases import CORNERS, sweep_frequencies
from dublo.waveform import MeasurementError, read_wrdata, read_wrdata_vectors

ROOT = Path(__file__).resolve().parent.parent

DEFAULT_RUN = "make check in this workspace"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PINS = ["TP", "TN", "CT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "CLKP", "CLKN", "F8", "VDDC", "VDDB", "VSS"]
PNG_LIMIT = 60 * 1024
COLOURS = {"tt": "#228833", "ss_cold": "#4477aa", "ff_hot": "#cc3311"}

# THE CONFIGURATIONS AND THEIR DRAWN BLOCKS
CONFIGS = {"dublo": None, "core": "dublo_core", "buffer": "dublo_buffer", "div2": "dublo_div2",
           "div4": "dublo_div4", "feed": "dublo_feed", "trim": "dublo_trim", "macro": "dublo"}
BLOCKS = {
    "dublo_core": "cross-coupled pair and 5-bit MIM bank with its switches and bias resistors",
    "dublo_buffer": "AC-coupled self-biased inverter buffer, three instances",
    "dublo_div2": "resistive-load CML master-slave divide-by-2 with its tail bias",
    "dublo_div4": "two TSPC divide-by-2 flops and the F8 driver",
    "dublo_feed": "feed resistor and centre-tap decoupling",
    "dublo_trim": "five bit drivers with gate keepers and off-state bias, and the channel divider",
    "dublo": "the six blocks assembled, with their routes, straps and pins",
}

# Conditions of a row that its values.csv does not show, added to its "Measured at"
CONDITIONS = {
    "trimmed": "each trimmed at its own VDDC and temperature",
}

# THE ROWS, IN THE ORDER OF THE TABLE
# (group, configuration, row, label). Every row of every values.csv must be here, so that a new
# row is placed on purpose rather than left out.
ROWS = [
    ("Frequency and trim", "dublo", "typical", "Frequency at code 16 before trim"),
    ("Frequency and trim", "dublo", "trimmed", "Error from the target after the production trim"),
    ("Frequency and trim", "dublo", "untrimmed", "Untrimmed spread, error from the target at code 16"),
    ("Frequency and trim", "dublo", "step", "Largest step between adjacent codes"),
    ("Frequency and trim", "dublo", "monotonic", "Smallest step between adjacent codes"),
    ("Frequency and trim", "trim", "carry_step", "Step from code 15 to 16, drawn trim drivers"),
    ("Frequency and trim", "dublo", "range", "Fractional code at which the sweep crosses the target"),
    ("Frequency and trim", "dublo", "pushing", "Pushing, largest magnitude of df/dVDDC at code 16"),
    ("Start-up", "dublo", "startup", "Start-up t90, code 31, mismatch samples"),
    ("Start-up", "core", "core_startup", "Start-up t90 of the drawn core, code 31"),
    ("Start-up", "macro", "macro_startup", "Start-up t90 of the assembled macro, code 31"),
    ("Start-up", "dublo", "start_vddb_absent", "Start-up t90 with VDDB absent (code 0)"),
    ("Start-up", "dublo", "restart", "Restart t90 after a burst ends and VDDC falls"),
    ("Start-up", "dublo", "restart_gate", "Highest switch gate from the restart on"),
    ("Start-up", "dublo", "start_margin", "Start margin, t90 below the 0.6 V start, code 31"),
    ("Start-boost mode", "dublo", "boost_start", "Start-up t90 with VDDB absent at 0.55 V, from the 10 ns ramp"),
    ("Start-boost mode", "dublo", "boost_start_slow", "Start-up t90 with VDDB absent at 0.55 V, from the operating point"),
    ("Start-boost mode", "dublo", "boost_stress", "Peak device voltage with VDDB absent, BODY forward biased"),
    ("Amplitude", "dublo", "amplitude", "Differential peak tank amplitude, code 31"),
    ("Amplitude", "dublo", "sustain_0v5", "Oscillation sustained at 0.5 V, differential peak"),
    ("Power-up sequence", "dublo", "sequence_amplitude", "Smallest amplitude after VDDB and the code come up"),
    ("Power-up sequence", "dublo", "sequence_divider", "Tank cycles per F8 cycle after that sequence"),
    ("Power", "dublo", "core_power", "VDDC power (core)"),
    ("Power", "feed", "core_power", "VDDC power through the drawn feed, from the operating point"),
    ("Power", "dublo", "total_power", "Total power, VDDC and VDDB"),
    ("Phase noise", "dublo", "phase_noise",
     "Phase noise at 1 MHz offset, Leeson estimate (not a periodic noise analysis)"),
    ("Device stress", "dublo", "stress", "Peak device voltage, codes 0 and 31"),
    ("Device stress", "dublo", "switch_drive", "On-switch gate to channel, code 31"),
    ("Divider", "dublo", "divider", "Tank cycles per F8 cycle, code 0"),
    ("Divider", "dublo", "divider_mismatch", "Tank cycles per F8 cycle, code 0, mismatch samples"),
    ("Divider", "div2", "div2_ratio", "Drawn divide-by-2 alone, input cycles per output cycle at 2.6 GHz"),
    ("Divider", "div4", "div4_ratio", "Drawn divide-by-4 alone, input cycles per output cycle at 1.3 GHz"),
    ("Buffer", "dublo", "buffer_phase_margin", "Buffer self-bias loop phase margin"),
    ("Buffer", "buffer", "buffer_phase_margin", "Phase margin of the drawn buffer alone"),
    ("Buffer", "dublo", "buffer_bias_start", "Buffer bias settling after the VDDB ramp"),
    ("Model", "dublo", "model", "Verilog-A model against the transistors, largest frequency error"),
]


class DatasheetError(Exception):
    """An input is missing or does not read as expected."""


# READERS
def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: no file {path}")
    return path


def fmt(value):
    """A figure to five significant digits, as the sign-off table gives it."""
    text = f"{value:.5g}"
    return "0" if text in ("-0", "0") else text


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


def spice_number(text):
    try:
        return fit.spice_number(text)
    except fit.FitError as error:
        raise DatasheetError(str(error)) from None


def read_csv_rows(path, header, what):
    """The rows of a CSV file under its header; lines starting with # are comments."""
    lines = [(number, line) for number, line in enumerate(need_file(path, what).read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or [word.strip() for word in lines[0][1].split(",")] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    rows = []
    for number, line in lines[1:]:
        words = [word.strip() for word in next(csv.reader([line]))]
        if len(words) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(words)} fields, {len(header)} expected: {line!r}")
        rows.append((number, dict(zip(header, words))))
    return rows


def number(text, path, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}:{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{where}: {text}")
    return value


# A ROW'S FIGURES
@dataclass
class Summary:
    typical: float  # the tt value, the mean of the tt samples for a sampled row; nan if tt is not run
    measured_at: str
    netlist: str


def read_values(path):
    """Each row of a sign-off values.csv, as (where, value, unit, netlist) tuples."""
    rows = {}
    for line, row in read_csv_rows(path, VALUES_HEADER, "sign-off values"):
        value = number(row["value"], path, line)
        rows.setdefault(row["row"], []).append((row["where"], value, row["unit"], row["netlist"]))
    return rows


def summarize(rows, name, path="values.csv"):
    """The typical value of one row, where it was measured and on which netlist."""
    if name not in rows:
        raise DatasheetError(f"{path}: no row {name}")
    corners, samples, settings, tt = [], set(), {}, []
    for where, value, _, _ in rows[name]:
        words = where.split()
        if not words or words[0] not in CORNERS:
            raise DatasheetError(f"{path}: corner of {where!r} is not one of {', '.join(CORNERS)}")
        corners.append(words[0])
        if words[0] == "tt":
            tt.append(value)
        for index, word in enumerate(words[1:], 1):
            key, equals, setting = word.partition("=")
            if word == "sample" and index + 1 < len(words):
                samples.add(words[index + 1])
            elif equals:
                settings.setdefault(key, set()).add(float(setting))
            elif not word.isdigit():
                raise DatasheetError(f"{path}: cannot read {word!r} in {where!r}")
    unique = [corner for corner in CORNERS if corner in corners]
    text = f"{len(unique)} corners" if len(unique) == 3 else ", ".join(unique)
    if samples:
        text += f", {len(samples)} samples each"
    for key, words in (("vdd", "VDDC {} V"), ("temp", "{} C")):
        if key in settings:
            text += ", " + words.format(" and ".join(fmt(setting) for setting in sorted(settings[key])))
    netlists = {netlist for _, _, _, netlist in rows[name]}
    if len(netlists) != 1:
        raise DatasheetError(f"{path}: row {name} was simulated on {sorted(netlists)}")
    return Summary(float(np.mean(tt)) if tt else math.nan, text, netlists.pop())


def read_table(path):
    """Each row of a sign-off table.md by its description."""
    lines = [line for line in need_file(path, "sign-off table").read_text().splitlines() if line.strip()]

    def cells(line):
        found = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())]
        if len(found) < 2 or found[0] or found[-1]:
            raise DatasheetError(f"{path}: not a table row: {line[:60]!r}")
        return found[1:-1]

    if not lines or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    table = {}
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(row)} cells, {len(TABLE_HEADER)} expected: {line[:60]!r}")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def read_specs(config):
    """Each [[spec]] of a configuration and of the file it includes, by name."""
    data = tomllib.loads(need_file(ROOT / config, "sign-off configuration").read_text())
    specs = read_specs(data["include"]) if "include" in data else {}
    specs.update({spec["name"]: spec for spec in data.get("spec", [])})
    return specs


def read_report(path):
    """Verdict and figures of a sign-off report.json."""
    try:
        report = json.loads(need_file(path, "sign-off report").read_text())
        verdict, figures = report["verdict"], report["figures"]
    except (ValueError, KeyError):
        raise DatasheetError(f"{path}: no verdict or figures") from None
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: verdict {verdict!r} is not PASS, OPEN or FAIL")
    return verdict, figures


def status_word(text, name):
    """The sign-off table's status in the datasheet's words."""
    stretch = " (stretch)" if "(stretch)" in text else ""
    for start, word in (("met", "met"), ("missed", "unmet"), ("measured", "reported, no limit")):
        if text.startswith(start):
            return word + stretch
    raise DatasheetError(f"row {name}: cannot read the status {text!r}")


NETLISTS = {"configured": "the extracted macro", "layout": "the extracted macro", "schematic": "schematic"}


# The benches of the macro's configuration that simulate one block alone
BLOCK_BENCHES = {"buffer": "dublo_buffer"}


def netlist_words(config, bench, netlist):
    if bench == "model":
        return "model against the extracted macro"
    if config == "dublo" and bench in BLOCK_BENCHES and netlist != "schematic":
        return f"extracted {BLOCK_BENCHES[bench]} alone"
    if config not in ("dublo", "macro"):
        return f"extracted {CONFIGS[config]}, other blocks schematic"
    if netlist not in NETLISTS:
        raise DatasheetError(f"cannot read the netlist {netlist!r} of bench {bench}")
    return NETLISTS[netlist]


# THE MACRO'S LEF
EDGE_TOLERANCE_UM = 0.0005


@dataclass
class Macro:
    path: Path
    name: str
    width: float
    height: float
    pins: dict  # pin name: [(layer, (x1, y1, x2, y2)), ...], the rectangles of its ports


def lef_numbers(words, where, line):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise DatasheetError(f"{where}: cannot read {line.strip()!r}") from None


def read_lef(path):
    """The one MACRO of a LEF file, with its SIZE and the PORT rectangles of each PIN."""
    path = need_file(path, "LEF")
    name, size, pins, pin, layer, in_port = None, None, {}, None, None, False
    for count, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{count}"

        # outside the pins
        if pin is None:
            if words[0] == "MACRO" and len(words) == 2:
                if name is not None:
                    raise DatasheetError(f"{where}: a second MACRO, {words[1]}")
                name = words[1]
            elif words[0] == "SIZE" and name is not None:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise DatasheetError(f"{where}: cannot read {line.strip()!r} (SIZE width BY height ;)")
                size = lef_numbers(words[1:4:2], where, line)
            elif words[0] == "ORIGIN" and name is not None:
                if len(words) != 4 or lef_numbers(words[1:3], where, line) != [0, 0]:
                    raise DatasheetError(f"{where}: {line.strip()!r}, only ORIGIN 0 0 is read")
            elif words[0] == "PIN" and len(words) == 2 and name is not None:
                pin = words[1]
                if pin in pins:
                    raise DatasheetError(f"{where}: a second PIN {pin}")
                pins[pin] = []
            continue

        # inside a port
        if in_port:
            if words[0] == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
            elif words[0] == "RECT" and len(words) == 6 and words[5] == ";" and layer is not None:
                x1, y1, x2, y2 = lef_numbers(words[1:5], where, line)
                pins[pin].append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            elif words == ["END"]:
                in_port, layer = False, None
            else:
                raise DatasheetError(f"{where}: cannot read {line.strip()!r} in a PORT of PIN {pin}")
            continue

        # inside a pin, outside its ports
        if words == ["PORT"]:
            in_port = True
        elif words == ["END", pin]:
            pin = None
        elif not (words[0].isalpha() and words[-1] == ";"):
            raise DatasheetError(f"{where}: cannot read {line.strip()!r} in PIN {pin}")

    if pin is not None:
        raise DatasheetError(f"{path}: the file ends inside PIN {pin}")
    if name is None:
        raise DatasheetError(f"{path}: no MACRO")
    if size is None or min(size) <= 0:
        raise DatasheetError(f"{path}: no SIZE of MACRO {name}")
    return Macro(path, name, size[0], size[1], pins)


def pin_edges(macro, name):
    """Each edge of the outline that a pin's rectangles touch, as (edge, layers, centre along the edge)."""
    if name not in macro.pins:
        raise DatasheetError(f"{macro.path}: no PIN {name}")
    if not macro.pins[name]:
        raise DatasheetError(f"{macro.path}: PIN {name} has no RECT")
    found = {}
    for layer, (x1, y1, x2, y2) in macro.pins[name]:
        inside = min(x1, y1) >= -EDGE_TOLERANCE_UM and x2 <= macro.width + EDGE_TOLERANCE_UM \
            and y2 <= macro.height + EDGE_TOLERANCE_UM
        if not inside:
            raise DatasheetError(f"{macro.path}: a RECT of PIN {name} lies outside the "
                                 f"{macro.width} by {macro.height} um outline")
        touched = {"top": y2 >= macro.height - EDGE_TOLERANCE_UM, "bottom": y1 <= EDGE_TOLERANCE_UM,
                   "left": x1 <= EDGE_TOLERANCE_UM, "right": x2 >= macro.width - EDGE_TOLERANCE_UM}
        for edge, touches in touched.items():
            if touches:
                along = (y1, y2) if edge in ("left", "right") else (x1, x2)
                found.setdefault(edge, []).append((layer, along))
    if not found:
        raise DatasheetError(f"{macro.path}: PIN {name} touches no edge of the outline")
    edges = []
    for edge in ("top", "bottom", "left", "right"):
        if edge in found:
            layers = " and ".join(sorted({layer for layer, _ in found[edge]}))
            low, high = min(low for _, (low, _) in found[edge]), max(high for _, (_, high) in found[edge])
            edges.append((edge, layers, (low + high) / 2))
    return edges


# SECTIONS
def introduction(corners):
    vddc = [corners[name]["vdd"] for name in CORNERS]
    vddb = [corners[name]["params"]["vddb"] for name in CORNERS]
    temp = [corners[name]["temp"] for name in CORNERS]
    return [
        "# DUBLO datasheet",
        "",
        f"DUBLO is a trimmed {fmt(trim.TARGET_HZ / 1e9)} GHz LC oscillator hard macro for SKY130. A tail-less "
        "cross-coupled nfet_01v8_lvt pair is fed through the centre tap of an external differential coil, and a 5-bit "
        "MIM bank with NMOS switches, driven by static trim pins, trims the frequency. An AC-coupled inverter buffer "
        "on each side gives the carrier on CLKP and CLKN, and a CML divide-by-2 and a TSPC divide-by-4 give F8 = f/8 "
        f"for the tester. The core starts from a harvester rail, VDDC ({fmt(min(vddc))} to {fmt(max(vddc))} V). The "
        f"buffers and dividers use VDDB ({fmt(min(vddb))} to {fmt(max(vddb))} V), which a regulator brings up later. "
        f"The temperature range is {fmt(min(temp))} to {fmt(max(temp))} C. The six blocks are drawn and assembled into "
        "one macro, `dublo`. While VDDB is absent the pair's body is forward biased (the start-boost mode), so "
        "every start in the tag, before the regulator is up, has margin below the rail.",
        "",
    ]


DIAGRAM = """\
 VDDC ---- dublo_feed ---- CT ---------+
                                       |  coil, off the macro
                              TP ------+------ TN
                               |     dublo_core       |
                               |  pair and MIM bank   |  <-- TRIM0..TRIM4 (static, VDDB levels)
                               |                      |      through dublo_trim
                         dublo_buffer            dublo_buffer         (VDDB)
                               |                      |
                             CLKP ----+     +------- CLKN  ---> transmitter
                                      |     |
                                    dublo_div2                        (VDDB)
                                         |
                                   dublo_buffer (CML to CMOS)
                                         |
                                    dublo_div4                        (VDDB)
                                         |
                                         F8 = f/8 ---> tester"""


def block_diagram():
    return ["## Block diagram", "", "```", DIAGRAM, "```", ""]


def pins(netlist, fixture):
    ports = next((line.split()[2:] for line in spice_lines(netlist) if line.lower().startswith(".subckt dublo ")), None)
    if ports != PINS:
        raise DatasheetError(f"{netlist}: the ports of dublo are {ports}, expected {' '.join(PINS)}")
    lines = spice_lines(fixture)
    load = {name: spice_number(element(lines, name, fixture)[3]) * 1e15 for name in ("cclkp", "cclkn", "cf8")}
    trims = {spice_number(element(lines, f"rtrim{bit}", fixture)[3]) for bit in range(5)}
    if len(trims) != 1:
        raise DatasheetError(f"{fixture}: the trim pins are driven through different resistors")
    rows = [
        ("TP, TN", "analog", "VDDC", "tank ends, swing about CT", "the coil's ends"),
        ("CT", "analog", "VDDC", "coil centre tap, fed from VDDC through the macro's feed resistor",
         "the coil's centre tap"),
        ("TRIM0 to TRIM4", "input, static", "VDDB", "0 or VDDB; TRIM4 is the MSB",
         f"driven through {fmt(trims.pop() / 1e3)} kohm from a source at VDDB or 0"),
        ("CLKP, CLKN", "output", "VDDB", "0 to VDDB carrier at f: CLKP is TP (CLKN is TN) buffered without "
         "inversion and delayed by the buffer by a large, corner-dependent part of a cycle; CLKN is the complement "
         "of CLKP",
         f"{fmt(load['cclkp'])} fF and {fmt(load['cclkn'])} fF (transmitter driver)"),
        ("F8", "output", "VDDB", "0 to VDDB at f/8", f"{fmt(load['cf8'])} fF (test route)"),
        ("VDDC", "supply", "VDDC", "core rail, from the harvester", "—"),
        ("VDDB", "supply", "VDDB", "buffer and divider rail, from the regulator", "—"),
        ("VSS", "ground", "both", "0", "—"),
    ]
    return ["## Pins", "", "| Pin | Direction | Domain | Level | Load in the benches |", "|---|---|---|---|---|",
            *("| " + " | ".join(row) + " |" for row in rows), ""]


def outline(lef):
    lef = Path(lef)
    macro = read_lef(lef)
    if macro.name != "dublo":
        raise DatasheetError(f"{lef}: the MACRO is {macro.name}, not dublo")
    extra = sorted(set(macro.pins) - set(PINS))
    if extra:
        raise DatasheetError(f"{lef}: PIN {', '.join(extra)} is not a port of dublo")
    rows, several = [], False
    for name in PINS:
        edges = pin_edges(macro, name)
        if len(edges) == 1:
            edge, layer, centre = edges[0]
            rows.append(f"| {name} | {edge} | {layer} | {centre:.3f} |")
            continue
        several = True
        layers = " and ".join(sorted({layer for _, layer, _ in edges}))
        rows.append(f"| {name} | {' and '.join(edge for edge, _, _ in edges)} | {layers} | "
                    + ", ".join(f"{centre:.3f} on the {edge}" for edge, _, centre in edges) + " |")
    shown = lef.relative_to(ROOT) if lef.is_relative_to(ROOT) else lef
    text = ["## Outline and pins", "",
            f"The macro is {macro.width:.3f} um wide and {macro.height:.3f} um high, "
            f"{fmt(macro.width * macro.height / 1e6)} mm2, as its LEF `{shown}` gives it. Each pin is placed by the "
            "edge of the outline that it touches and the centre of its shape along that edge, in um from the "
            "lower-left corner (x on the top and bottom edges, y on the left and right)."]
    if several:
        text[-1] += (" A pin that touches two edges, such as a strap across the macro or a pin in a corner, is given "
                     "on each.")
    return text + ["", "| Pin | Edge | Layer | Centre along the edge (um) |", "|---|---|---|---|", *rows, ""]


def modes():
    return [
        "## Modes",
        "",
        "The pair sits in a p-well of its own (BODY) inside a deep n-well whose ring is on VDDC. VDDB alone sets the "
        "mode: there is no mode pin.",
        "",
        "| VDDB | Mode | Pair body (BODY) | Used for | Rows |",
        "|---|---|---|---|---|",
        "| absent | start boost | forward biased by a divider from VDDC (0.58 of it) with two LVT clamps and two lift "
        "MIMs from VDDC, about 0.26 to 0.34 V | every start and restart, before the regulator is up; no carrier leaves the macro | "
        "`boost_start`, `boost_start_slow`, `boost_stress`, `start_vddb_absent`, `restart` |",
        "| up | normal | VSS, through an nfet gated by VDDB | the trimmed transmit state | every other row |",
        "",
        "The figures of BODY, the network's current and the booked current of the vertical npn (the pair's sources, "
        "the p-well and the deep n-well, which no extracted netlist holds) are in the records (Start-boost mode).",
        "",
    ]


def power_up(records):
    path = records / "hold_summary.csv"
    hold = {row["corner"]: row["lowest_hold_v"] for _, row in read_csv_rows(path, ["corner", "lowest_hold_v"], "hold record")}
    if sorted(hold) != sorted(CORNERS):
        raise DatasheetError(f"{path}: the corners are {sorted(hold)}")
    lowest = ", ".join(f"{fmt(number(hold[corner], path, corner))} V at {corner}" for corner in CORNERS)
    return [
        "## Power-up sequence",
        "",
        "1. VDDC comes up first. With VDDB absent every trim switch is off, so the bank sits at code 0, the pair's "
        "body is forward biased and the core starts on its own (`start_vddb_absent` at 0.6 V, `boost_start` at "
        "0.55 V below).",
        "2. VDDB comes up. Its nfet empties BODY within a few nanoseconds, and the core runs in the normal mode. "
        "Then the trim code is applied while the core runs (`sequence_amplitude` and `sequence_divider`). With "
        "VDDB at 40 ns and the code at 60 ns, the lowest VDDC that keeps 0.4 V of amplitude through both steps is "
        f"{lowest} (`make hold`, `doc/records/hold_summary.csv`): the boosted start must be done before VDDB comes "
        "up. Below it the transmitter waits for the rail.",
        "3. When VDDB falls at the end of a burst, the gate keeper of each bit, gated from VDDC, pulls the switch "
        "gate to VSS, so the switches stay off and the next start is again at code 0 (`restart` and `restart_gate`). "
        "BODY rises again through its network, which only raises the amplitude.",
        "",
    ]


def electrical(signoff, corners, run, verdicts):
    """The table of every row of every configuration, with the run and its verdicts."""
    values = {config: read_values(signoff / config / "spec/values.csv") for config in CONFIGS}
    tables = {config: read_table(signoff / config / "spec/table.md") for config in CONFIGS}
    specs = {config: read_specs(f"signoff/{config}.toml") for config in CONFIGS}
    placed = {(config, name) for _, config, name, _ in ROWS}
    for config in CONFIGS:
        for name in set(values[config]) - {name for con, name in placed if con == config}:
            raise DatasheetError(f"row {name} of signoff/{config}.toml has no place in ROWS of dublo/datasheet.py")

    text = [
        "## Electrical characteristics",
        "",
        "Min and max are over the corners (and the mismatch samples where the row has them), and typ is the tt "
        "value, the mean of the tt samples for a sampled row. The corners are "
        + "; ".join(f"{name} (process {corners[name]['process']}, VDDC {fmt(corners[name]['vdd'])} V, "
                    f"{fmt(corners[name]['temp'])} C, VDDB {fmt(corners[name]['params']['vddb'])} V"
                    + (f", resistors and capacitors {corners[name]['res']}" if "res" in corners[name] else "") + ")"
                    for name in CORNERS)
        + ". A row's VDDC setting, where it has one, replaces the corner's. Whole-circuit rows simulate the extracted "
        "macro, the six drawn blocks assembled and extracted whole with their routes. A drawn block's own row "
        "simulates that block extracted with the others as schematics.",
        "",
        "| Figure | Min | Typ | Max | Unit | Limit | Measured at | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    group, unmet, about = None, [], []
    for row_group, config, name, label in ROWS:
        spec = specs[config].get(name)
        if spec is None:
            raise DatasheetError(f"row {name} is not a [[spec]] of signoff/{config}.toml or the file it includes")
        row = tables[config].get(spec["about"].strip())
        if row is None:
            raise DatasheetError(f"the table.md of signoff/{config}.toml: no row for {name}")
        summary = summarize(values[config], name, f"the values.csv of signoff/{config}.toml")
        status = status_word(row["Status"], name)
        measured_at = summary.measured_at + (f", {CONDITIONS[name]}" if name in CONDITIONS else "")
        typical = "—" if math.isnan(summary.typical) else fmt(summary.typical)
        netlist = netlist_words(config, spec["figure"].split(".")[0], summary.netlist)
        if row_group != group:
            group = row_group
            text.append(f"| **{group}** | | | | | | | | |")
        text.append(f"| {label} (`{name}`) | {row['Least']} | {typical} | {row['Greatest']} | {row['Unit'] or '—'} "
                    f"| {row['Limit']} | {measured_at} | {netlist} | {status} |")
        if status.startswith("unmet"):
            unmet.append(f"`{name}` is unmet: {row['Worst']} {row['Unit']} ({row['Where']}) against {row['Limit']}.")
        about.append(f"- `{name}` (`signoff/{config}.toml`): {spec['about']}")
    text += ["", f"Run: {run}. Verdicts of that run: "
             + ", ".join(f"`signoff/{config}.toml` SIGNOFF {verdict}" for config, verdict in verdicts.items()) + ".", ""]
    for line in unmet:
        text += [line, ""]
    return text + ["What each row measures:", "", *about, ""]


def drawn_blocks(reports, pictures, run):
    text = ["## Drawn blocks", "",
            "Each block is drawn by its own Magic script from the kit's device generators (`layout/`) and signed "
            "off alone in its own configuration, with DRC in KLayout's deck and Magic's full rules, LVS by netgen and "
            "its one row on the extracted netlist. `layout/dublo.tcl` places the six blocks in the macro `dublo` and "
            "draws the routes, straps and pins between them. The macro is signed off the same way in "
            "`signoff/macro.toml`, with its start-up row on the whole extraction.", "",
            "| Block | Contents | Area (um2) | Wiring (fF) | Configuration | Verdict |", "|---|---|---|---|---|---|"]
    for config, block in CONFIGS.items():
        if block is None:
            continue
        verdict, figures = reports[config]
        try:
            area, wiring = figures[f"{block}.area_um2"], figures[f"{block}.wiring_fF"]
        except KeyError as missing:
            raise DatasheetError(f"the report of signoff/{config}.toml has no figure {missing}") from None
        text.append(f"| {block} | {BLOCKS[block]} | {fmt(area)} | {fmt(wiring)} | `signoff/{config}.toml` "
                    f"| SIGNOFF {verdict} |")
    text += ["", f"Run: {run}. Area and wiring capacitance are from each configuration's LVS and extraction.", ""]
    for block, picture in pictures.items():
        text += [f"![{block}]({picture})", ""]
    text += ["Pictures drawn from the GDS by `make picture`.", ""]
    return text


def drift(records):
    rows = read_csv_rows(records / "drift.csv", ["figure", "value"], "drift record")
    figures = {row["figure"]: number(row["value"], records / "drift.csv", line) for line, row in rows}
    try:
        code, trimmed_at, slope = figures["code"], figures["trim_temp_c"], figures["ppm_per_c"]
        ends = [(temp, figures[f"freq_{temp}c_ghz"], figures[f"error_{temp}c_pct"]) for temp in (0, 27, 70)]
    except KeyError as missing:
        raise DatasheetError(f"{records / 'drift.csv'}: no figure {missing}") from None
    return [
        "## Temperature drift",
        "",
        f"A part trimmed at tt and {fmt(trimmed_at)} C (code {fmt(code)}) drifts by {fmt(slope)} ppm/C over the "
        "temperature range, because the pair's and the switches' capacitance, most of the tank, follows "
        "temperature while the kit's MIM does not. A part is trimmed once, so the drift to the ends of the "
        "temperature range, and the pushing to another core supply (VDDC), add to its trim error.",
        "",
        "| Temperature (C) | Frequency (GHz) | Error from the target (%) |", "|---|---|---|",
        *(f"| {temp} | {fmt(frequency)} | {fmt(error)} |" for temp, frequency, error in ends),
        "",
        "Run: `make drift` on the extracted macro, recorded in `doc/records/drift.csv`.",
        "",
    ]


# CURVES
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


def printed(log, name, what):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", need_file(log, what).read_text(errors="replace"))
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} lines of {name}, one expected")
    return number(found[0], log, name)


def envelope(time, value, step=0.5e-9):
    """Least and greatest value over each step of time, at the step's mean time in ns."""
    index = np.searchsorted(time, np.arange(0, time[-1] + step, step))
    return [(time[a:b].mean() * 1e9, value[a:b].min(), value[a:b].max()) for a, b in zip(index[:-1], index[1:]) if b > a]


def startup_curve(signoff, run, work, out):
    folder = signoff / "dublo/spec/startup/ss_cold_vdd_0.6"  # the amplitude row's run, no mismatch
    boosted = signoff / "dublo/spec/boost_start/ss_cold_vdd_0.55"  # the boost_start row's run
    try:
        time, value = read_wrdata(folder / "startup_tank")
        boost_time, boost_value = read_wrdata(boosted / "boost_tank")
    except MeasurementError as error:
        raise DatasheetError(f"start-up waveform: {error}") from None
    t90, amplitude = printed(folder / "run.log", "t90_ns", "start-up log"), printed(folder / "run.log", "amp_v", "start-up log")
    boost_t90 = printed(boosted / "run.log", "t90_ns", "boosted start-up log")
    boost_amplitude = printed(boosted / "run.log", "amp_v", "boosted start-up log")
    picture = plot(work, out, "startup", {"normal": envelope(time, value), "boost": envelope(boost_time, boost_value)}, f"""
set xlabel 'time from the start of the VDDC ramp (ns)'
set ylabel 'v(TP) - v(TN) (V)'
set key bottom right opaque
set yrange [-1.3:1.3]
set xrange [0:80]
set arrow from {t90},graph 0 to {t90},graph 1 nohead dt 2 lc rgb '#4477aa'
set label 't90 = {fmt(t90)} ns' at {t90},graph 0.92 offset 1,0 front
set arrow from {boost_t90},graph 0 to {boost_t90},graph 1 nohead dt 2 lc rgb '#cc6677' front
set label 't90 = {fmt(boost_t90)} ns' at {boost_t90},graph 0.92 right offset -1,0 front
plot 'DATA_normal.dat' using 1:2:3 with filledcurves lc rgb '#4477aa' title 'normal, VDDB up, VDDC 0.6 V, code 31', \
     'DATA_boost.dat' using 1:2:3 with filledcurves fs transparent solid 0.6 lc rgb '#cc6677' title 'start boost, VDDB absent, VDDC 0.55 V, code 0'""")
    return ["### Start-up", "", f"![Start-up at ss_cold, normal and boosted]({picture})", "",
            f"Tank voltage (least and greatest over 0.5 ns) from the start of the VDDC ramp at ss_cold, 0 C, no mismatch. "
            f"Normal mode, VDDB up, VDDC 0.6 V, code 31: t90 {fmt(t90)} ns, amplitude {fmt(amplitude)} V (the start-up "
            f"bench of the amplitude row). Start-boost mode, VDDB absent, VDDC 0.55 V, code 0: t90 {fmt(boost_t90)} ns, "
            f"amplitude {fmt(boost_amplitude)} V (the bench of the boost_start row). Run: {run}.", ""]


def power_up_curve(signoff, run, work, out):
    folder = signoff / "dublo/spec/sequence/ss_cold_vdd_0.6"  # the sequence rows' run
    try:
        time, tank, vddb, body = read_wrdata_vectors(folder / "sequence_wave", 3)
    except MeasurementError as error:
        raise DatasheetError(f"power-up waveform: {error}") from None
    amp_min = printed(folder / "run.log", "amp_min_v", "power-up log")
    index = np.searchsorted(time, np.arange(0, time[-1] + 0.5e-9, 0.5e-9))
    rails = [(time[a:b].mean() * 1e9, vddb[a:b].mean(), body[a:b].mean()) for a, b in zip(index[:-1], index[1:]) if b > a]
    picture = plot(work, out, "power_up", {"tank": envelope(time, tank), "rails": rails}, """
set xlabel 'time from the start of the VDDC ramp (ns)'
set ylabel 'V'
set key top left opaque
set yrange [-1.3:2.0]
set xrange [0:105]
set arrow from 40,graph 0 to 40,graph 1 nohead dt 2 lc rgb 'black'
set label 'VDDB' at 40,graph 0.95 offset 0.5,0
set arrow from 60,graph 0 to 60,graph 1 nohead dt 2 lc rgb 'black'
set label 'code 0 to 31' at 60,graph 0.95 offset 0.5,0
plot 'DATA_tank.dat' using 1:2:3 with filledcurves lc rgb '#4477aa' title 'v(TP) - v(TN)', \
     'DATA_rails.dat' using 1:2 with lines lw 2 lc rgb '#228833' title 'VDDB', \
     'DATA_rails.dat' using 1:3 with lines lw 2 lc rgb '#cc6677' title 'BODY'""")
    return ["### Power-up sequence", "", f"![Power-up sequence at ss_cold with BODY]({picture})", "",
            f"The power-up sequence at ss_cold, 0 C, VDDC 0.6 V from 0 ns: VDDB rises at 40 ns and empties BODY, and "
            f"the code steps from 0 to 31 at 60 ns. Smallest peak after the step {fmt(amp_min)} V. BODY and VDDB are "
            f"averaged over 0.5 ns. Run: {run}, the bench of the sequence rows.", ""]


def model_sweep(path):
    """Model frequency by corner, 32 codes at each corner."""
    model = {corner: {} for corner in CORNERS}
    for line, row in read_csv_rows(path, ["corner", "code", "transistor_hz", "model_hz"], "model sweep"):
        if row["corner"] not in model:
            raise DatasheetError(f"{path}:{line}: corner {row['corner']!r}")
        model[row["corner"]][int(number(row["code"], path, line))] = number(row["model_hz"], path, line)
    for corner in CORNERS:
        if sorted(model[corner]) != list(range(trim.LAST_CODE + 1)):
            raise DatasheetError(f"{path}: {corner} does not hold every code from 0 to {trim.LAST_CODE}")
    return {corner: [model[corner][code] for code in range(trim.LAST_CODE + 1)] for corner in CORNERS}


def sweep_curve(signoff, records, run, work, out):
    sweeps = {corner: sweep_frequencies(need_file(signoff / "dublo/spec/sweep" / corner / "run.log", "sweep log"))
              for corner in CORNERS}
    model = model_sweep(records / "model_sweep.csv")
    header = ["corner", "netlist", "code0_ghz", "code31_ghz", "step_max_pct", "step_min_pct", "crossing_code"]
    summary = read_csv_rows(records / "model_sweep_summary.csv", header, "model sweep summary")
    rows = [[code] + [sweeps[corner][code] / 1e9 for corner in CORNERS] + [model[corner][code] / 1e9 for corner in CORNERS]
            for code in range(trim.LAST_CODE + 1)]
    target = trim.TARGET_HZ / 1e9
    curves = [f"'DATA_codes.dat' using 1:{2 + index} with linespoints pt 7 ps 0.5 lc rgb '{COLOURS[corner]}' "
              f"title '{corner.replace('_', ' ')}, transistors'" for index, corner in enumerate(CORNERS)]
    curves += [f"'DATA_codes.dat' using 1:{5 + index} with lines dt 2 lw 1.5 lc rgb '{COLOURS[corner]}' "
               f"title '{corner.replace('_', ' ')}, model'" for index, corner in enumerate(CORNERS)]
    curves.append(f"{target} with lines lc rgb 'black' title '{fmt(target)} GHz'")
    picture = plot(work, out, "sweep", {"codes": rows}, f"""
set xlabel 'trim code'
set ylabel 'frequency (GHz)'
set xrange [0:{trim.LAST_CODE}]
set key top right opaque maxrows 4 font ',9'
set offsets 0, 0, graph 0.3, 0
plot """ + ", \\\n     ".join(curves))
    return ["### Frequency against trim code", "", f"![Frequency against trim code]({picture})", "",
            f"Transistors (solid) from the sweep bench at each corner, and the model (dashed) from "
            f"`doc/records/model_sweep.csv`, with the {fmt(target)} GHz target. A higher code adds capacitance and "
            f"lowers the frequency. Run: {run}, and the model sweep of its fit (`make model-sweep`).", "",
            "| Corner | Netlist | Code 0 (GHz) | Code 31 (GHz) | Largest step (%) | Smallest step (%) | Crossing code |",
            "|---|---|---|---|---|---|---|",
            *("| " + " | ".join(row[key] for key in header) + " |" for _, row in summary), ""]


def pushing_curve(signoff, run, work, out):
    deck = ROOT / "tb/pushing.sp"
    loop = re.findall(r"(?m)^let\s+supply\s*=\s*vector\((\d+)\)\s*\*\s*([0-9.e+-]+)\s*\+\s*([0-9.e+-]+)\s*$",
                      need_file(deck, "pushing deck").read_text())
    if len(loop) != 1:
        raise DatasheetError(f"{deck}: one 'let supply = vector(N) * STEP + START' expected")
    count, step, start = int(loop[0][0]), float(loop[0][1]), float(loop[0][2])
    log = signoff / "dublo/spec/pushing/tt/run.log"
    frequencies = [float(word) for word in
                   re.findall(r"(?m)^freq_now\s*=\s*(\S+)", need_file(log, "pushing log").read_text(errors="replace"))]
    if len(frequencies) != count:
        raise DatasheetError(f"{log}: {len(frequencies)} frequencies for the {count} supplies of {deck}")
    rows = [(start + step * index, frequency / 1e9) for index, frequency in enumerate(frequencies)]
    picture = plot(work, out, "pushing", {"supply": rows}, """
set xlabel 'VDDC (V)'
set ylabel 'frequency (GHz)'
set key bottom right
set format y '%.4f'
plot 'DATA_supply.dat' using 1:2 with linespoints pt 7 lc rgb '#228833' title 'tt, code 16'""")
    return ["### Pushing", "", f"![Frequency against VDDC]({picture})", "",
            f"Frequency against VDDC at tt, code 16, from the pushing bench. Run: {run}.", ""]


def trim_yield_curve(records, work, out):
    yields = read_csv_rows(records / "trim_yield.csv", ["corner", "parts", "passed", "yield_pct", "worst_error_pct"],
                           "trim yield")
    codes = {corner: {} for corner in CORNERS}
    for line, row in read_csv_rows(records / "trim_yield_codes.csv", ["corner", "code", "parts"], "trim-yield codes"):
        if row["corner"] not in codes:
            raise DatasheetError(f"{records / 'trim_yield_codes.csv'}:{line}: corner {row['corner']!r}")
        codes[row["corner"]][int(row["code"])] = int(row["parts"])
    failures = need_file(records / "trim_yield_failures.csv", "trim-yield failures")
    failed = [line for line in failures.read_text().splitlines()[2:] if line.strip()]
    used = sorted(code for code in range(trim.LAST_CODE + 1) if any(codes[corner].get(code) for corner in CORNERS))
    bars = [f"'DATA_codes.dat' using ($1{offset:+.2f}):{2 + index} with boxes fs solid 0.8 noborder "
            f"lc rgb '{COLOURS[corner]}' title '{corner.replace('_', ' ')}'"
            for index, (corner, offset) in enumerate(zip(CORNERS, (-0.3, 0, 0.3)))]
    picture = plot(work, out, "trim_yield", {"codes": [[code] + [codes[corner].get(code, 0) for corner in CORNERS]
                                                     for code in used]}, f"""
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
    return ["### Trim yield", "", f"![Codes chosen by the production trim]({picture})", "",
            "Codes that the production trim chose for the model parts at each corner. Run: `make model-fits` (the fit "
            "at each corner with 8 fixed-seed mismatch samples) and `make trim-yield` (the production trim on 1000 "
            "model parts a corner), recorded in `doc/records/`. "
            + (f"{len(failed)} parts missed, each listed with its cause in `doc/records/trim_yield_failures.csv`."
               if failed else "No part missed."), "",
            "| Corner | Parts | Passed | Yield (%) | Worst error (%) |", "|---|---|---|---|---|",
            *(f"| {row['corner']} | {row['parts']} | {row['passed']} | {row['yield_pct']} | {row['worst_error_pct']} |"
              for _, row in yields), ""]


def coil(path):
    try:
        inductance, resistance = fit.coil(path)
    except fit.FitError as error:
        raise DatasheetError(str(error)) from None
    k = spice_number(element(spice_lines(path), "K1", path)[3])
    q = 2 * math.pi * trim.TARGET_HZ * inductance / resistance
    return [
        "## The coil",
        "",
        f"The macro expects a {fmt(inductance * 1e9)} nH differential coil of Q {fmt(round(q, 1))} at "
        f"{fmt(trim.TARGET_HZ / 1e9)} GHz ({fmt(resistance)} ohm in series in total), its centre tap on CT, outside "
        f"the macro. The bench fixture `src/coil.spice` models it as two halves with coupling k = {fmt(k)}. The "
        f"frequency scales as 1/sqrt(L C), so another inductance moves every frequency above by "
        f"sqrt({fmt(inductance * 1e9)} nH / L) before trim. The start-up and amplitude figures assume a Q of at least "
        f"{fmt(round(q))}.",
        "",
    ]


def production_trim():
    return [
        "## Production trim",
        "",
        f"The tester measures F8 at code {trim.MID_CODE} and predicts the code that lands on "
        f"{fmt(trim.TARGET_HZ / 1e9)} GHz from f proportional to 1/sqrt(C), with C rising linearly with the code. It "
        "then measures one code each way and walks on one code at a time while the error falls, keeping the code of "
        "least error (`dublo/trim.py`).",
        "",
        f"The {fmt(trim.LIMIT_PCT)}% of the `trimmed` row holds at the VDDC and temperature at which the trim runs. "
        "A code held at another VDDC or temperature adds the temperature drift and the pushing, so a part trimmed "
        f"once at 27 C and 0.7 V fails the {fmt(trim.LIMIT_PCT)}% at ss_cold.",
        "",
        "## Logic",
        "",
        "DUBLO has no synthesizable logic (static trim pins, transistor dividers, the trim runs on the tester), so "
        "there is no logic bench, no Icarus reset test and no OpenROAD flow.",
        "",
    ]


def open_items(path):
    rows = []
    for line in need_file(path, "open items").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
            if len(parts) != 2:
                raise DatasheetError(f"{path}: cannot read {line!r} (name, two spaces, reason)")
            rows.append(f"- `{parts[0]}`: {parts[1]}")
    return ["## Open items", "", "From `signoff/pending`:", "", *(rows or ["- none"]), ""]


def build(run, signoff, records, out, work):
    """Reads every input and writes the plots, then out/datasheet.md."""
    corners = {corner["name"]: corner for corner in
               tomllib.loads(need_file(ROOT / "signoff/dublo.limits.toml", "limits").read_text())["corner"]}
    if sorted(corners) != sorted(CORNERS):
        raise DatasheetError(f"signoff/dublo.limits.toml: the corners are {sorted(corners)}")
    reports = {config: read_report(signoff / config / "report.json") for config in CONFIGS}
    pictures = {block: f"{block}_layout.png" for block in BLOCKS}
    for picture in pictures.values():
        need_file(out / picture, "layout picture (make picture)")
    out.mkdir(parents=True, exist_ok=True)
    page = (introduction(corners) + block_diagram() + pins(ROOT / "src/dublo.spice", ROOT / "tb/fixture.spice")
            + outline(ROOT / "lef/dublo.lef") + modes() + power_up(records)
            + electrical(signoff, corners, run, {config: report[0] for config, report in reports.items()})
            + drift(records) + ["## Curves", ""] + startup_curve(signoff, run, work, out)
            + power_up_curve(signoff, run, work, out)
            + sweep_curve(signoff, records, run, work, out) + pushing_curve(signoff, run, work, out)
            + trim_yield_curve(records, work, out) + drawn_blocks(reports, pictures, run) + coil(ROOT / "src/coil.spice")
            + production_trim() + open_items(ROOT / "signoff/pending")
            + ["---", "", "Generated by `make datasheet` (`python3 -m dublo.datasheet`) from the files named above."])
    (out / "datasheet.md").write_text("\n".join(page) + "\n")
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the sign-off runs.")
    parser.add_argument("--run", default=DEFAULT_RUN, help="label of the run that the figures come from")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff", help="sign-off output folder")
    parser.add_argument("--records", type=Path, default=ROOT / "doc/records", help="folder of the records")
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
