"""Records of the start-boost mode: the lowest start supply with VDDB absent, the lowest supply that
holds the normal mode's amplitude through VDDB's rise and the code step, and BODY's level with the
currents of its network and of the vertical npn, booked from the kit's models."""
import re
import subprocess
from pathlib import Path

LIMIT_NS = 50.0
HOLD_V = 0.4
CORNERS = ("tt", "ss_cold", "ff_hot")
NETWORK = ("XRT", "XRB", "XCL", "XCR", "XOFF")   # the start-boost devices of cells/dublo_core.spice
NPN = "sky130_fd_pr__npn_05v5_W1p00L1p00"        # the kit's npn, 1 um2 of emitter


class RecordError(Exception):
    pass


def printed(log, name):
    """The value of 'name = value' in an ngspice log, or None when it was not printed."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", Path(log).read_text(errors="replace"))
    if len(found) > 1:
        raise RecordError(f"{log}: {len(found)} lines of {name}")
    return float(found[0]) if found else None


def finished(log, always):
    """A run that printed its always-printed figure and no ngspice error finished; a figure it then
    left out means no start (or no hold), not a crash. A measure that found nothing (the divider's
    edges in a core that never started) is not an error of the run."""
    text = Path(log).read_text(errors="replace")
    errors = [line for line in re.findall(r"(?mi)^\s*error.*$", text) if not re.match(r"\s*error: measure\b", line, re.I)]
    if errors or printed(log, always) is None:
        raise RecordError(f"{log}: the run did not finish (no {always}, or an ngspice error)")
    return log


def run_params(folder):
    """Corner of one run folder, from its name (CORNER or CORNER_NAME_VALUE...), and its parameters,
    from the lines signoff wrote into its run.sp."""
    folder = Path(folder)
    corner = max((name for name in CORNERS if folder.name == name or folder.name.startswith(name + "_")),
                 key=len, default=None)
    if corner is None:
        raise RecordError(f"{folder}: not a run of {', '.join(CORNERS)}")
    text = (folder / "run.sp").read_text(errors="replace")
    params = {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)=([-+0-9.eE]+)\s*$", text)}
    if "vdd" not in params:
        raise RecordError(f"{folder}/run.sp: no .param vdd")
    return corner, params


def runs(bench_folder):
    """Every run of a bench: (corner, parameters, log) in a stable order."""
    folders = sorted(path for path in Path(bench_folder).iterdir() if (path / "run.sp").is_file())
    if not folders:
        raise RecordError(f"no runs in {bench_folder}")
    for folder in folders:
        if not (folder / "run.log").is_file():
            raise RecordError(f"{folder}: no run.log")
    return [(*run_params(folder), folder / "run.log") for folder in folders]


def lowest_supply(points, meets):
    """The lowest supply from which every higher supply of the sweep meets, or None."""
    lowest = None
    for supply, value in sorted(points, reverse=True):
        if not meets(value):
            break
        lowest = supply
    return lowest


def start_margin(bench_folder):
    """t90 against VDDC at each corner, and the lowest start supply (t90 within 50 ns)."""
    table = {}
    for corner, params, log in runs(bench_folder):
        if params.get("from_op", 0) > 0.5:
            continue
        table.setdefault(corner, []).append((params["vdd"], printed(finished(log, "amp_v"), "t90_ns")))
    return {corner: (sorted(points), lowest_supply(points, lambda t90: t90 is not None and t90 <= LIMIT_NS))
            for corner, points in table.items()}


def hold_margin(bench_folder):
    """Smallest amplitude after VDDB's rise and the code step against VDDC, and the lowest supply
    that keeps 0.4 V."""
    table = {}
    for corner, params, log in runs(bench_folder):
        table.setdefault(corner, []).append((params["vdd"], printed(finished(log, "last_edge_ns"), "amp_min_v")))
    return {corner: (sorted(points), lowest_supply(points, lambda amp: amp is not None and amp >= HOLD_V))
            for corner, points in table.items()}


def network_lines(cell):
    """The start-boost devices of the core's cell, without their comments."""
    lines = {}
    for line in Path(cell).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in NETWORK:
            lines[words[0]] = words
    missing = [name for name in NETWORK if name not in lines]
    if missing:
        raise RecordError(f"{cell}: no {', '.join(missing)}")
    return lines


def emitter_area(cell):
    """Area (um2) of the pair's sources on VSS, the npn's emitter: the source areas (as) of XM1 and
    XM2 in the core's cell. The four dummy fingers at the row's ends, also on VSS, are left out."""
    area = {}
    for line in Path(cell).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in ("XM1", "XM2"):
            sizes = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if words[3] != "VSS" or "as" not in sizes:
                raise RecordError(f"{cell}: {words[0]} has no source area on VSS")
            area[words[0]] = float(sizes["as"])
    if len(area) != 2:
        raise RecordError(f"{cell}: no XM1 and XM2")
    return sum(area.values())


def header(run_sp):
    """The kit lines signoff wrote for a corner: every line of run.sp before its first .param vdd."""
    lines = []
    for line in Path(run_sp).read_text().splitlines():
        if line.startswith(".param vdd="):
            return lines
        lines.append(line)
    raise RecordError(f"{run_sp}: no .param vdd line")


def booking_deck(kit, devices, vddc, body):
    """One operating point: each network device alone between VDDC, BODY and VSS as biased in the
    start-boost mode (VDDB absent), and one 1 um2 npn of the kit with its collector on VDDC."""
    lines = ["* start-boost booking (written by dublo.boost)", *kit]
    for index, name in enumerate(NETWORK):
        nodes = {"VDDC": f"c{index}", "BODY": f"b{index}", "VSS": "0", "VDDB": "0"}
        lines += [f"vc{index} c{index} 0 dc {vddc}", f"vb{index} b{index} 0 dc {body}",
                  " ".join([devices[name][0]] + [nodes.get(word, word) for word in devices[name][1:]])]
    lines += [f"vcq cq 0 dc {vddc}", f"vbq bq 0 dc {body}", f"Xq cq bq 0 0 {NPN}",
              ".control", "op"]
    for source in [f"v{end}{index}" for index in range(len(NETWORK)) for end in "cb"] + ["vcq", "vbq"]:
        lines.append(f"print -i({source})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def book(work, kit, devices, vddc, body, name):
    """Currents (A) from VDDC and into BODY of each network device and of 1 um2 of npn."""
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(booking_deck(kit, devices, vddc, body))
    ran = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=300)
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)
    values = re.findall(r"(?m)^-i\((v[cb]\w+)\)\s*=\s*(\S+)", ran.stdout)
    if ran.returncode or len(values) != 2 * (len(NETWORK) + 1):
        raise RecordError(f"{work / name}.log: the booking run failed or printed {len(values)} currents")
    currents = {source: float(value) for source, value in values}
    return {"rt_from_vddc": currents["vc0"], "rb_into_body": currents["vb1"],
            "clamps_into_body": currents["vb2"] + currents["vb3"], "off_into_body": currents["vb4"],
            "npn_c_per_um2": currents["vcq"], "npn_b_per_um2": currents["vbq"]}
