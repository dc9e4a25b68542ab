"""Channel benches and the saturation-margin bench at the project's corners and the crossings; writes
doc/records/corners.md.

Run from the project root as `python3 tools/corners.py` (make crossings). The record is written whatever
fails, with each failure marked, and the exit status is 1 when anything failed or could not be read.
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.headroom import BLOCK_TITLES, write_saves  # noqa: E402
from measure.netlist import NetlistError  # noqa: E402

CONFIG = "benches/corners/crossings.toml"
BENCHES = ["tran", "thd", "psrr", "stab", "startup", "ac"]
HEADROOM = "headroom"
HEADROOM_DECK = "benches/corners/headroom.sp"
SAVES = "build/corners/headroom_saves.spice"
OUT = "build/corners"
RECORD = "doc/records/corners.md"
COMMAND = "make crossings"
MARGIN_FLOOR_MV = 100.0


class RecordError(Exception):
    pass


# configuration

@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: list = None
    stretch: bool = False
    samples: int = 0
    locked: bool = False
    at: dict = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        text = " and ".join(parts) + (f" {self.unit}" if self.unit else "")
        if self.corners is not None:
            text += " at " + ", ".join(self.corners)
        if self.stretch:
            text += " (stretch)"
        return text


@dataclass
class Config:
    corners: list = field(default_factory=list)      # dicts in file order, included files first
    project_corners: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    benches: list = field(default_factory=list)
    library: dict = field(default_factory=dict)
    cells: list = field(default_factory=list)        # [[cell]] entries: drawn cells with their schematics
    options: str = ""                                 # [spice] options, the last file that sets them


def load_config(path, root=ROOT):
    config = Config()
    _load(Path(path), Path(root), config, set(), top=True)
    names = [corner["name"] for corner in config.corners]
    if len(set(names)) != len(names):
        raise RecordError(f"{path} defines a corner twice: {', '.join(names)}")
    return config


def _load(path, root, config, seen, top):
    resolved = (root / path).resolve()
    if resolved in seen:
        raise RecordError(f"{path} is included twice")
    seen.add(resolved)
    if not resolved.is_file():
        raise RecordError(f"{path} does not exist")
    try:
        data = tomllib.loads(resolved.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path} is not valid TOML: {error}") from None
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        _load(Path(name), root, config, seen, top=False)
    for corner in data.get("corner", []):
        if "name" not in corner:
            raise RecordError(f"{path} has a corner without a name")
        config.corners.append(corner)
        if not top:
            config.project_corners.append(corner["name"])
    for spec in data.get("spec", []):
        try:
            config.rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                                   spec.get("unit", ""), spec.get("about", ""), spec.get("corners"),
                                   bool(spec.get("stretch", False)), int(spec.get("samples", 0)),
                                   path.name.endswith(".limits.toml"), spec.get("at")))
        except KeyError as missing:
            raise RecordError(f"{path} has a row without {missing}") from None
    config.benches.extend(bench["name"] for bench in data.get("bench", []))
    config.library.update(data.get("library", {}))
    config.cells.extend(data.get("cell", []))
    config.options = data.get("spice", {}).get("options", config.options)


# signoff's printed output

BENCH_LINE = re.compile(r"^(?P<bench>[\w-]+) (?P<corner>[\w-]+): (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
QUIET = ("Not a sign-off.", "note:")


@dataclass
class Run:
    figures: dict = field(default_factory=dict)     # name -> float, or None where the value is garbled
    error: str = None                               # why the run gave no figures


@dataclass
class SimOutput:
    runs: dict = field(default_factory=dict)        # (bench, corner) -> Run
    verdicts: dict = field(default_factory=dict)    # (row, corner) -> (status, detail)
    unparsed: list = field(default_factory=list)


def parse_sim_output(text, benches, corners):
    """Figures and row verdicts from what `signoff sim` prints for one or more corners."""
    output = SimOutput()
    for line in text.splitlines():
        line = line.rstrip()
        if not line or line.startswith(QUIET):
            continue
        row = ROW_LINE.match(line)
        if row:
            found = re.search(r" at ([\w-]+)([;,]|$)", row["detail"])
            where = found.group(1) if found else None
            if where is None and len(corners) == 1:
                where = corners[0]
            if where not in corners:
                output.unparsed.append(line)
                continue
            output.verdicts[(row["row"], where)] = (row["status"].strip(), row["detail"].strip())
            continue
        bench = BENCH_LINE.match(line)
        if bench and bench["bench"] in benches and bench["corner"] in corners:
            key = (bench["bench"], bench["corner"])
            if key in output.runs:
                raise RecordError(f"signoff printed bench {key[0]} at {key[1]} twice")
            output.runs[key] = parse_figures(bench["body"])
            continue
        output.unparsed.append(line)
    return output


def parse_figures(body):
    pieces = body.split(", ")
    matches = [FIGURE.match(piece) for piece in pieces]
    if not all(matches):
        return Run(error=body)
    run = Run()
    for match in matches:
        try:
            value = float(match["value"])
        except ValueError:
            value = None
        run.figures[match["name"]] = value if value is not None and math.isfinite(value) else None
    return run


def netlist_kinds(values_csv):
    """The netlist behind each row figure of a run, from spec/values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path} lacks the columns row, where and netlist")
        return {(entry["row"], entry["where"]): entry["netlist"] for entry in reader}


# worst case of a row

def limit_margin(row, value):
    """Distance of a value inside its limits, negative outside; None for a missing value."""
    if value is None:
        return None
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    if not distances:
        raise RecordError(f"row {row.name} has no limit")
    return min(distances)


def worst_corner(row, values, corners):
    """Corner where a row has its least margin; a corner with no value is worst. Ties keep corner order."""
    applicable = [corner for corner in corners if row.applies(corner)]
    if not applicable:
        raise RecordError(f"row {row.name} applies at none of {', '.join(corners)}")
    worst = None
    worst_margin = None
    for corner in applicable:
        margin = limit_margin(row, values.get(corner))
        if margin is None:
            return corner
        if worst is None or margin < worst_margin:
            worst, worst_margin = corner, margin
    return worst


# saturation margins

def read_margins(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    try:
        report = json.loads(path.read_text())
        cases = report["cases"]
        for case in ("zero", "plus", "minus"):
            entry = cases[case]
            for key in list(BLOCK_TITLES) + ["ina_path"]:
                if case == "zero" or key == "ina_path":
                    float(entry["least"][key]["margin_mv"])
                    str(entry["least"][key]["path"])
            float(entry["shift_mv"])
            for device in entry["devices"]:
                float(device["margin_mv"])
                str(device["path"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{path} is garbled: {error!r}") from None
    return report


def thin_margins(report, floor_mv=MARGIN_FLOOR_MV):
    """INA signal-path devices under the floor in any case, least first, each with its margin in every case."""
    cases = report["cases"]
    by_path = {}
    for case in ("minus", "zero", "plus"):
        for device in cases[case]["devices"]:
            if device.get("group"):
                by_path.setdefault(device["path"], {})[case] = device
    thin = [entries for entries in by_path.values()
            if any(device["margin_mv"] < floor_mv for device in entries.values())]
    return sorted(thin, key=lambda entries: min(device["margin_mv"] for device in entries.values()))


# running

def simulate(arguments, log):
    command = ["signoff", "sim", CONFIG] + arguments
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        Path(log).write_text(f"{error}\n")
        return " ".join(command), 127, ""
    Path(log).write_text(result.stdout + result.stderr)
    return " ".join(command), result.returncode, result.stdout + result.stderr


# record

def short(path):
    return path.removeprefix("xdut.xch.").removeprefix("xdut.")


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def cell(text, failed):
    return f"**FAIL** {text}" if failed else text


class Record:
    def __init__(self, config, jobs=2):
        self.config = config
        self.jobs = str(jobs)
        self.corners = [corner["name"] for corner in config.corners]
        self.failures = []
        self.commands = []
        self.outputs = {}          # corner -> SimOutput of the channel benches
        self.netlists = set()
        self.margins = {}          # corner -> report
        self.margin_errors = {}    # corner -> reason
        self.worst = {}            # row name -> corner

    def fail(self, text):
        if text not in self.failures:
            self.failures.append(text)

    def run_benches(self):
        for corner in self.corners:
            out = f"{OUT}/channel/{corner}"
            command, code, text = simulate(BENCHES + ["--corner", corner, "-j", self.jobs, "--out", out],
                                           f"{OUT}/logs/{corner}.log")
            self.commands.append(command)
            try:
                output = parse_sim_output(text, BENCHES, [corner])
            except RecordError as error:
                output = SimOutput()
                self.fail(f"{corner}: {error}")
            self.outputs[corner] = output
            for line in output.unparsed:
                self.fail(f"{corner}: signoff printed a line that was not read: `{line}`")
            try:
                kinds = netlist_kinds(ROOT / out / "spec" / "values.csv")
                self.netlists.update(kinds.values())
            except RecordError as error:
                self.fail(f"{corner}: {error}")
            if code != 0 and not self.any_failed(corner):
                self.fail(f"{corner}: signoff sim exited with {code} and no failing item was found")

    def any_failed(self, corner):
        output = self.outputs[corner]
        if any(run.error for (bench, where), run in output.runs.items() if where == corner):
            return True
        return any(not status.startswith("met") for (row, where), (status, _) in output.verdicts.items()
                   if where == corner)

    def run_headroom(self):
        try:
            write_saves(ROOT / HEADROOM_DECK, self.cell_netlists(), ROOT / SAVES)
        except (RecordError, NetlistError, OSError) as error:
            for corner in self.corners:
                self.margin_errors[corner] = f"the save list could not be written: {error}"
            self.fail(f"saturation margin: the save list could not be written: {error}")
            return
        out = f"{OUT}/headroom"
        command, code, text = simulate([HEADROOM, "--schematic", "--corner", ",".join(self.corners),
                                        "-j", self.jobs, "--out", out], f"{OUT}/logs/headroom.log")
        self.commands.append(command)
        output = parse_sim_output(text, [HEADROOM], self.corners)
        for line in output.unparsed:
            self.fail(f"headroom: signoff printed a line that was not read: `{line}`")
        for corner in self.corners:
            run = output.runs.get((HEADROOM, corner))
            if run is None:
                self.margin_errors[corner] = "signoff printed no result"
                continue
            if run.error:
                self.margin_errors[corner] = run.error
                continue
            try:
                self.margins[corner] = read_margins(ROOT / out / "spec" / HEADROOM / corner / "margins.json")
            except RecordError as error:
                self.margin_errors[corner] = str(error)
        for corner, reason in self.margin_errors.items():
            self.fail(f"saturation margin at {corner}: {reason}")

    def drawn_cells_sentence(self):
        """Which cells the channel benches ran from their layout, as the configuration lists them."""
        drawn = [entry["name"] for entry in self.config.cells if "layout" in entry]
        if not drawn:
            return ""
        decks = sorted((ROOT / OUT / "channel").glob("*/spec/*/*/cells.spice"))
        extracted = [name for name in drawn
                     if decks and all(f"* {name}, extracted" in deck.read_text() for deck in decks)]
        if extracted != drawn:
            missing = [name for name in drawn if name not in extracted]
            self.fail(f"the channel runs do not all carry the extraction of {', '.join(missing)}")
            return (f"The configuration lists {' and '.join(drawn)} with a layout, but the cell netlists of the "
                    f"channel runs do not all carry the extraction of {', '.join(missing)}. ")
        return (f"That label is signoff's for each run as a whole: the cell netlist of each channel run ({len(decks)} runs) "
                f"carries the extraction of the drawn {' and '.join(drawn)}, and the other cells ran from "
                f"their schematics. ")

    def cell_netlists(self):
        library = self.config.library
        if "cells" not in library or "schematic" not in library:
            raise RecordError(f"{CONFIG} names no cells with their schematic netlists")
        netlists = [ROOT / library["schematic"].format(cell=name) for name in library["cells"]]
        for entry in self.config.cells:
            if "schematic" not in entry:
                raise RecordError(f"{CONFIG} names the cell {entry.get('name', '?')} without its schematic netlist")
            netlists.append(ROOT / entry["schematic"])
        return netlists

    # values

    def run_of(self, bench, corner):
        return self.outputs.get(corner, SimOutput()).runs.get((bench, corner))

    def value(self, bench, quantity, corner):
        run = self.run_of(bench, corner)
        if run is None or run.error:
            return None
        return run.figures.get(quantity)

    def figure_cell(self, bench, quantity, corner, rows):
        run = self.run_of(bench, corner)
        where = f"bench {bench} at {corner}"
        if run is None:
            self.fail(f"{where}: signoff printed no result")
            return cell("(no run)", True)
        if run.error:
            self.fail(f"{where}: the run failed: {run.error}")
            return cell("(run failed)", True)
        if quantity not in run.figures:
            self.fail(f"{where}: no value of {quantity}")
            return cell("(no value)", True)
        value = run.figures[quantity]
        if value is None:
            self.fail(f"{where}: {quantity} is not a number")
            return cell("(garbled)", True)
        failed = False
        for row in rows:
            if row.stretch or not row.applies(corner):
                continue
            status, _ = self.outputs[corner].verdicts.get((row.name, corner), ("no verdict", ""))
            if not status.startswith("met"):
                self.fail(f"row {row.name} at {corner}: {status}")
                failed = True
        return cell(number(value), failed)

    # text

    def write(self, path):
        lines = []
        add = lines.append
        add("# Corners and crossings")
        add("")
        add("Generated by tools/corners.py (`make crossings`); do not edit by hand.")
        add("")
        source = " and ".join(sorted(self.netlists)) if self.netlists else "no netlist (no run was read)"
        crossings = len(self.corners) - len(self.config.project_corners)
        add(f"The channel benches {', '.join(BENCHES[:-1])} and {BENCHES[-1]} were run on the whole channel at the project's "
            f"{len(self.config.project_corners)} corners and at {crossings} crossings of process, supply, "
            f"temperature and passives. "
            f"signoff reports the netlist behind the figures as: {source}. {self.drawn_cells_sentence()}"
            f"Schematic figures include junction areas and the estimated wire loads. The saturation-margin bench "
            f"took the operating point of the channel at every corner on the schematic, with its device names "
            f"(`--schematic`).")
        add("")
        add(f"Command: `{COMMAND}`, which ran:")
        add("")
        for command in self.commands:
            add(f"    {command}")
        add("")
        add("A figure marked **FAIL** missed a row at that corner, gave no value, or came from a run that failed.")
        add("")

        add("## Corners")
        add("")
        add("| Corner | Kind | Process | Supply (V) | Temperature (C) | R and C |")
        add("|---|---|---|---|---|---|")
        for corner in self.config.corners:
            kind = "project" if corner["name"] in self.config.project_corners else "crossing"
            passives = corner.get("res", "nominal") if corner.get("res") == corner.get("cap") else \
                f"R {corner.get('res', 'nominal')}, C {corner.get('cap', 'nominal')}"
            add(f"| {corner['name']} | {kind} | {corner.get('process', '')} | {corner.get('vdd', '')} | "
                f"{corner.get('temp', '')} | {passives} |")
        add("")

        body = []
        self.write_worst(body.append)
        self.write_benches(body.append)
        self.write_margins(body.append)
        self.write_not_run(body.append)
        self.write_summary(add)
        lines.extend(body)

        add("## Failures")
        add("")
        if self.failures:
            for failure in self.failures:
                add(f"- {failure}")
        else:
            add("None.")
        add("")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines))

    def judged_rows(self):
        return [row for row in self.config.rows if row.bench in BENCHES and not row.samples]

    def write_worst(self, add):
        add("## Worst case of each row")
        add("")
        add("The worst case is the corner where a figure lies closest to its limit, or beyond it. Rows from the "
            "locked limits are marked locked, and the others are the project's own. A worst case at a crossing "
            "is flagged, since the three project corners alone would not have found it.")
        add("")
        add("| Row | Figure | Limit | Worst | At | Crossing | signoff at that corner |")
        add("|---|---|---|---|---|---|---|")
        for row in self.judged_rows():
            values = {corner: self.value(row.bench, row.quantity, corner) for corner in self.corners}
            try:
                corner = worst_corner(row, values, self.corners)
            except RecordError as error:
                self.fail(str(error))
                continue
            self.worst[row.name] = corner
            value = values[corner]
            status, _ = self.outputs.get(corner, SimOutput()).verdicts.get((row.name, corner), ("no verdict", ""))
            failed = value is None or not status.startswith("met")
            if failed and not row.stretch:
                self.fail(f"row {row.name} at {corner}: {status if value is not None else 'no value'}")
            crossing = "**yes**" if corner not in self.config.project_corners else "no"
            name = f"{row.name} (locked)" if row.locked else row.name
            shown = number(value) if value is not None else "(no value)"
            add(f"| {name} | {row.figure} | {row.limit_text()} | {cell(shown, failed)} | {corner} | "
                f"{crossing} | {status} |")
        add("")

    def write_benches(self, add):
        for bench in BENCHES:
            rows = [row for row in self.judged_rows() if row.bench == bench]
            names = []
            for corner in self.corners:
                run = self.run_of(bench, corner)
                for name in (run.figures if run and not run.error else {}):
                    if name not in names:
                        names.append(name)
            for row in rows:
                if row.quantity not in names:
                    names.append(row.quantity)
            add(f"## Bench {bench}")
            add("")
            add("| Figure | Rows | " + " | ".join(self.corners) + " |")
            add("|---|---|" + "---|" * len(self.corners))
            for name in names:
                own = [row for row in rows if row.quantity == name]
                limits = "<br>".join(f"{row.name}: {row.limit_text()}" for row in own) or ""
                cells = [self.figure_cell(bench, name, corner, own) for corner in self.corners]
                add(f"| {name} | {limits} | " + " | ".join(cells) + " |")
            errors = [(corner, self.run_of(bench, corner)) for corner in self.corners]
            errors = [(corner, run.error if run else "signoff printed no result") for corner, run in errors
                      if run is None or run.error]
            if errors:
                add("")
                for corner, reason in errors:
                    add(f"At {corner} the run failed: {reason}")
            add("")

    def write_margins(self, add):
        add("## Saturation margin")
        add("")
        add("The margin of a MOS is V_DS - V_DSAT, with V_DS taken as V_SD for a PMOS and V_DSAT as the kit's "
            "model reports it. For a device in weak inversion (V_GS under V_TH, marked in the last table) V_DSAT "
            "is the model's own value and is used as it is. Each block's least margin is taken over the devices "
            "meant to be saturated, so the pseudo-resistor elements of lead_bias and fb_pseudo and the start-up "
            "devices of the bias core (which sit near V_DS = 0 by design) are left out of it. The INA signal path "
            "is every device of both ina_ota (input pairs, first-stage loads, tails and their cascodes, I_B "
            "sources and cascodes, drivers, copies and copy cascodes) and of ina_mirror, the subtraction mirror.")
        add("")
        add("ina_out was moved as an INA offset would move it, by a DC current into ina_out that flows through "
            "R_F into vref06. A 1 uA trial sets the current that moves ina_out by 50 mV at each corner, and the "
            "shift that resulted is printed beside each figure.")
        add("")
        add("### Least margin of each block, ina_out at its own level")
        add("")
        add("| Corner | " + " | ".join(BLOCK_TITLES.values()) + " | INA signal path |")
        add("|---|" + "---|" * (len(BLOCK_TITLES) + 1))
        for corner in self.corners:
            report = self.margins.get(corner)
            if report is None:
                add(f"| {corner} | " + " | ".join(["**FAIL** (no value)"] * (len(BLOCK_TITLES) + 1)) + " |")
                continue
            least = report["cases"]["zero"]["least"]
            cells = [f"{least[key]['margin_mv']:.1f} mV, {short(least[key]['path'])}"
                     for key in list(BLOCK_TITLES) + ["ina_path"]]
            add(f"| {corner} | " + " | ".join(cells) + " |")
        add("")
        add("### Least margin of the INA signal path with ina_out moved")
        add("")
        add("| Corner | shift down (mV) | least margin | at its own level | shift up (mV) | least margin |")
        add("|---|---|---|---|---|---|")
        for corner in self.corners:
            report = self.margins.get(corner)
            if report is None:
                add(f"| {corner} | " + " | ".join(["**FAIL** (no value)"] * 5) + " |")
                continue
            cases = report["cases"]

            def least(case):
                entry = cases[case]["least"]["ina_path"]
                return f"{entry['margin_mv']:.1f} mV, {short(entry['path'])}"

            add(f"| {corner} | {cases['minus']['shift_mv']:.1f} | {least('minus')} | {least('zero')} | "
                f"{cases['plus']['shift_mv']:.1f} | {least('plus')} |")
        add("")
        add(f"### INA signal-path devices under {MARGIN_FLOOR_MV:.0f} mV")
        add("")
        add(f"Every INA signal-path device with less than {MARGIN_FLOOR_MV:.0f} mV of margin at a corner, with "
            f"ina_out moved down, at its own level or moved up, is listed with its margin in all three cases. "
            f"A margin under {MARGIN_FLOOR_MV:.0f} mV is marked **under**.")
        add("")
        add("| Corner | Device | Group | moved down (mV) | own level (mV) | moved up (mV) |")
        add("|---|---|---|---|---|---|")
        count = 0
        for corner in self.corners:
            report = self.margins.get(corner)
            if report is None:
                add(f"| {corner} | **FAIL** (not measured) | | | | |")
                continue
            for entries in thin_margins(report):
                first = next(iter(entries.values()))
                weak = ", weak inversion" if any(device.get("weak") for device in entries.values()) else ""
                cells = []
                for case in ("minus", "zero", "plus"):
                    device = entries.get(case)
                    if device is None:
                        cells.append("**FAIL** (no value)")
                        self.fail(f"saturation margin at {corner}: {first['path']} missing in case {case}")
                        continue
                    margin = device["margin_mv"]
                    cells.append(f"**under** {margin:.1f}" if margin < MARGIN_FLOOR_MV else f"{margin:.1f}")
                add(f"| {corner} | {short(first['path'])} | {first['group']}{weak} | " + " | ".join(cells) + " |")
                count += 1
        if count == 0 and not self.margin_errors:
            add("| none | | | | | |")
        add("")
        if count:
            add("Why the devices listed stay under the floor, and what raising them would take, is written in "
                "doc/notes/ina.md, section Headroom at the crossings.")
            add("")

    def write_not_run(self, add):
        skipped = [row for row in self.config.rows if row not in self.judged_rows()]
        benches = sorted({row.bench for row in skipped})
        absent = [bench for bench in benches if bench not in self.config.benches]
        add("## Not run")
        add("")
        add(f"The rows {', '.join(row.name for row in skipped)} were not judged here, because their benches "
            f"({', '.join(benches)}) are not among those run or need mismatch samples."
            + (f" The configuration has no bench {', '.join(absent)} yet." if absent else ""))
        add("")
        add("No mismatch was applied, so every run is the nominal sample. Power-up from 0 V and recovery from an "
            "electrode step are not part of this record; `make recovery` runs them into doc/records/recovery.md.")
        add("")

    def write_summary(self, add):
        add("## Summary")
        add("")
        rows = self.judged_rows()
        at_crossings = [f"{name} ({corner})" for name, corner in self.worst.items()
                        if corner not in self.config.project_corners]
        add(f"{len(at_crossings)} of {len(rows)} rows have their worst case at a crossing"
            + (f": {', '.join(at_crossings)}." if at_crossings else "."))
        add("")
        missed = [text.removeprefix("row ") for text in self.failures if text.startswith("row ")]
        add(f"{len(missed)} row results failed" + (f" ({'; '.join(missed)})." if missed else "."))
        add("")
        lowest = None
        for corner, report in self.margins.items():
            for case in ("minus", "zero", "plus"):
                entry = report["cases"][case]["least"]["ina_path"]
                if lowest is None or entry["margin_mv"] < lowest[0]["margin_mv"]:
                    lowest = (entry, corner, report["cases"][case]["shift_mv"])
        if lowest is not None:
            entry, corner, shift = lowest
            level = "at its own level" if shift == 0 else f"moved by {shift:+.1f} mV"
            add(f"The least margin on the INA signal path is {entry['margin_mv']:.1f} mV, at "
                f"{short(entry['path'])} at {corner} with ina_out {level}.")
        add("")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs of each signoff sim")
    options = parser.parse_args(arguments)
    try:
        config = load_config(CONFIG)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    record = Record(config, options.jobs)
    record.run_benches()
    record.run_headroom()
    record.write(ROOT / options.record)
    print(f"wrote {options.record}")
    for failure in record.failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if record.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
