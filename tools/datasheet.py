"""Writes doc/datasheet.md and its plots from the last sign-off runs and the committed records.

Run from the project root as `python3 tools/datasheet.py` (make datasheet). A missing or unreadable input
stops the script with exit status 1. Only the model bench and the record of make record may be absent, and
the datasheet then says that they have not run.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
from scipy.integrate import trapezoid  # noqa: E402

from measure import design  # noqa: E402
from measure.frequency import gain_db  # noqa: E402
from measure.rawfile import RawFileError, read_plot  # noqa: E402
from measure import records  # noqa: E402
from measure.records import read_sample_listing  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

CHANNEL_CONFIG = "signoff/kapcuffamp.toml"
INA_CONFIG = "signoff/ina.toml"
CHANNEL_RUN = "build/signoff/kapcuffamp"
INA_RUN = "build/signoff/ina"
CORNERS_RECORD = "doc/records/corners.md"
RECOVERY_RECORD = "doc/records/recovery.md"
MISMATCH_RECORD = "doc/records/mismatch.md"
RECORD_RECORD = "doc/records/record.md"
RECORD_IMAGE = "doc/images/record.png"
LAYOUT_IMAGE = "doc/images/ina_layout.png"
PENDING = "signoff/pending"
DATASHEET = "doc/datasheet.md"
IMAGES = "doc/images"
PLOT_CORNERS = ["tt", "slow_cold", "fast_hot"]
MODEL_FIGURES = ["gain_db", "f_hp_hz", "f_lp_hz", "vn_in_uvrms", "psrr_db", "gain_error_db"]
MODEL_LABELS = {"gain_db": "Midband gain (dB)", "f_hp_hz": "High-pass corner (Hz)", "f_lp_hz": "Low-pass corner (Hz)",
                "vn_in_uvrms": "Input noise, 100 Hz to 10 kHz (uVrms)", "psrr_db": "PSRR at 1 kHz (dB)",
                "gain_error_db": "Gain against the transistors (dB)"}
NOISE_BAND_HZ = (100.0, 10e3)
ORIGINAL = 'the paper "A Single-Chip and Low Power CMOS Amplifier for Neural Signal Detection" (section 3)'

# raw files and the run's table must agree this closely, or they are not of one run
GAIN_MATCH_DB = 0.01
NOISE_MATCH = 0.005

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
EXTRACTED = "extracted INA core, other blocks from schematics"
SCHEMATIC = "schematic"
MODEL = "model"

DIAGRAM = """\
            vcm05                                        vref06 -------+--------------+
              |                                            |           |              |
 inp --1k--100n--+-[lead_bias, S_L]-- ota_p -- x_p --+     R_F         |         gain_ota (+)
                                                     R_G   |           |              |
 inn --1k--100n--+-[lead_bias, S_L]-- ota_n -- x_n --+  ina_mirror -- ina_out --C_in-- sum --(-) gain_ota -- gain_out -- buffer -- out (5 pF)
   (electrode networks in the benches)         |     |                 |              +----C_f, fb_pseudo, S_G-----+
                                               servo_out <-- servo_int +   offset servo, band high only
 S_L: inp and inn to vcm05 while settle is high; S_G: sum to gain_out until about 5 ms after settle falls
 gain_track: while S_G is closed, gain_ota's (+) follows a high-passed copy of ina_out instead of vref06
 bias: constant-gm core, start-up, vcm05 through vcm_ota, vref06 through ref_ota, ib_ina 2 uA, ib_gain 1 uA, ib_buf 1 uA, ib_servo 1 uA
 control: inverters for settle and band, and the release delay of S_G"""


class DatasheetError(Exception):
    pass


# inputs

def require(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing input {path}")
    return path


def read_text(path):
    return require(path).read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None


def figure_log(path):
    """`name = number` lines of a post.log, and its other lines as notes."""
    figures, notes = {}, []
    for line in read_text(path).splitlines():
        line = line.strip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: '{line}' has no number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: '{line}' is not finite")
            figures[match.group(1)] = value
        else:
            notes.append(line)
    return figures, notes


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"'{text}' is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# configuration

import corners  # noqa: E402


class Row(corners.Row):
    def margin(self, value):
        try:
            return corners.limit_margin(self, value)
        except corners.RecordError as error:
            raise DatasheetError(str(error)) from None


@dataclass
class Config:
    path: str
    corners: list = field(default_factory=list)
    specified: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    drawn: list = field(default_factory=list)
    options: str = ""

    def corner_names(self):
        return [corner["name"] for corner in self.corners]


def read_config(path, root):
    require(Path(root) / path)
    try:
        loaded = corners.load_config(path, root)
    except corners.RecordError as error:
        raise DatasheetError(str(error)) from None
    if not loaded.corners:
        raise DatasheetError(f"{path} and its includes define no corner")
    drawn = [cell["name"] for cell in loaded.cells if "layout" in cell]
    if "layout" in loaded.library:
        drawn += loaded.library.get("cells", [])
    return Config(str(path), loaded.corners, loaded.project_corners,
                  [Row(**vars(row)) for row in loaded.rows], drawn, loaded.options)


# results of a sign-off run

@dataclass
class Result:
    row: Row
    values: dict                  # corner -> value
    samples: dict                 # corner -> {sample: value}, sampled rows only
    status: str                   # met, unmet, not measured or not run
    detail: str = ""
    source: str = ""
    from_logs: bool = False

    def worst(self):
        return worst_case(self.row, self.values)


def read_values(path):
    require(path)
    try:
        entries = records.read_values(path)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    for entry in entries:
        if not {"unit", "netlist"} <= set(entry):
            raise DatasheetError(f"{path} lacks the columns unit and netlist")
        if not math.isfinite(entry["value"]):
            raise DatasheetError(f"{path}: row {entry['row']} at {entry['where']} is not finite")
    return entries


def worst_case(row, values):
    """(corner, value, margin) with the least margin to the row's limits; ties go to the first corner name."""
    if not values:
        return None
    corner, value = min(values.items(), key=lambda item: (row.margin(item[1]), item[0]))
    return corner, value, row.margin(value)


def worst_text(result):
    """A row's worst figure with its corner, or what kept it from being measured."""
    worst = worst_case(result.row, result.values)
    if worst is None:
        return "not measured"
    corner, value, _ = worst
    return f"{number(value)} {result.row.unit} at {corner}"


def spec_verdicts(report, path):
    """{row: (status, text)} from the spec check of a report.json, stretch rows from its notes."""
    try:
        spec = report["checks"]["spec"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{path} has no spec check") from None
    verdicts = {}
    for item in spec.get("items", []):
        verdicts[item["name"]] = (item["status"], item.get("pending") or item.get("text", ""))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed|not measured)[^:]*: (.*)$", note)
        if match:
            status = "pass" if match.group(2) == "met" else "fail"
            verdicts[match.group(1)] = (status, match.group(3))
    return verdicts


def run_source(folder, drawn):
    """What the runs of one bench simulated, read from their cell netlists."""
    decks = sorted(Path(folder).glob("*/cells.spice"))
    if not decks:
        return None
    extracted = [all(f"* {cell}, extracted" in deck.read_text(errors="replace") for cell in drawn) and bool(drawn)
                 for deck in decks]
    if all(extracted):
        return EXTRACTED
    if not any(extracted):
        return SCHEMATIC
    raise DatasheetError(f"the runs under {folder} do not all carry the same netlists")


def read_results(config, values_path, report_path, run_folder):
    entries = read_values(values_path)
    report = read_json(report_path)
    verdicts = spec_verdicts(report, report_path)
    corners = config.corner_names()
    names = {row.name for row in config.rows}
    strays = sorted({entry["row"] for entry in entries} - names)
    if strays:
        raise DatasheetError(f"{values_path} has rows that {config.path} does not define: {', '.join(strays)}")

    results = []
    for row in config.rows:
        if row.name in verdicts:
            status, detail = verdicts[row.name]
        elif row.bench == "model":
            # a run made before the model bench existed knows nothing of its rows
            status, detail = "not run", "the run predates the model bench"
        else:
            raise DatasheetError(f"{report_path} does not judge row {row.name}")
        values, samples = {}, {}
        for entry in entries:
            if entry["row"] != row.name:
                continue
            if entry["unit"] != row.unit:
                raise DatasheetError(f"{values_path}: row {row.name} is in {entry['unit']}, {config.path} says "
                                     f"{row.unit}")
            # a row with parameters of its own (band high) names them after the corner
            where = re.fullmatch(r"(\S+)(?: \w+=\S+)*(?: sample (\d+))?", entry["where"])
            corner, sample = (where.group(1), where.group(2)) if where else (entry["where"], None)
            if sample:
                samples.setdefault(corner, {})[int(sample)] = entry["value"]
            elif corner in corners:
                # a row run at several parameter points keeps the worst of them at each corner
                if corner not in values or row.margin(entry["value"]) < row.margin(values[corner]):
                    values[corner] = entry["value"]
            else:
                raise DatasheetError(f"{values_path}: row {row.name} at unknown corner '{entry['where']}'")
        for corner, found in samples.items():
            if row.samples and len(found) != row.samples:
                raise DatasheetError(f"{values_path}: row {row.name} has {len(found)} samples at {corner}, "
                                     f"not {row.samples}")
            values[corner] = min(found.values(), key=row.margin)

        # signoff draws a sampled row's samples at the first corner only
        if row.samples:
            expected = list(samples) or corners[:1]
        else:
            expected = [corner for corner in corners if row.applies(corner)]
        from_logs = False
        if status == "pass":
            missing = [corner for corner in expected if corner not in values]
            if missing:
                raise DatasheetError(f"{values_path} has no value of row {row.name} at {', '.join(missing)}, "
                                     f"which {report_path} counts as met")
            beyond = [corner for corner, value in values.items() if row.margin(value) < 0]
            if beyond:
                raise DatasheetError(f"row {row.name} is met in {report_path} but beyond its limit at "
                                     f"{', '.join(beyond)} in {values_path}")
        elif not values:
            values = figures_from_logs(Path(run_folder) / "spec" / row.bench, row.quantity, expected, row.at)
            from_logs = bool(values)

        ran = (Path(run_folder) / "spec" / row.bench).is_dir()
        if row.bench == "model":
            source = MODEL
        else:
            source = run_source(Path(run_folder) / "spec" / row.bench, config.drawn)
        if status == "pass":
            state = "met"
        elif status == "not run" or not ran or source is None:
            state = "not run"
        elif values:
            state = "unmet"
        else:
            state = "not measured"
        results.append(Result(row, values, samples, state, detail, source or "not run", from_logs))
    return results, report


def figures_from_logs(folder, quantity, corners, at=None):
    """A row's figure read from each corner's post.log, for rows that signoff left out of values.csv."""
    values = {}
    suffix = "".join(f"_{name}_{value}" for name, value in (at or {}).items())
    for corner in corners:
        log = Path(folder) / f"{corner}{suffix}" / "post.log"
        if not log.is_file():
            continue
        figures, _ = figure_log(log)
        if quantity in figures:
            values[corner] = figures[quantity]
    return values


def corner_logs(run_folder, bench, corners):
    found = {}
    for corner in corners:
        found[corner], _ = figure_log(Path(run_folder) / "spec" / bench / corner / "post.log")
    return found


def verdict_line(report, path):
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path} has no verdict")
    return f"SIGNOFF {verdict}"


def check_seconds(report):
    seconds = [check.get("seconds") for check in report.get("checks", {}).values()]
    seconds = [value for value in seconds if isinstance(value, (int, float))]
    return sum(seconds) if seconds else None


# records

def sections(text):
    """{heading: body} for the '## ' and '### ' sections of a markdown record."""
    found, heading, body = {}, "", []
    for line in text.splitlines():
        match = re.match(r"^#{2,3} (.+)$", line)
        if match:
            found[heading] = "\n".join(body)
            heading, body = match.group(1).strip(), []
        else:
            body.append(line)
    found[heading] = "\n".join(body)
    return found


def tables(body):
    """Every markdown table of a section, as lists of {column: cell}."""
    found, block = [], []
    for line in body.splitlines() + [""]:
        if line.startswith("|"):
            block.append(line)
            continue
        if len(block) >= 2:
            header = [cell.strip() for cell in block[0].strip().strip("|").split("|")]
            rows = []
            for line_text in block[2:]:
                cells = [cell.strip() for cell in line_text.strip().strip("|").split("|")]
                rows.append(dict(zip(header, cells)))
            found.append(rows)
        block = []
    return found


class Record:
    def __init__(self, path):
        self.path = str(path)
        self.text = read_text(path)
        first = self.text.splitlines()[0] if self.text else ""
        if not first.startswith("# "):
            raise DatasheetError(f"{path} has no title line")
        self.title = first[2:].strip()
        self.sections = sections(self.text)
        command = re.search(r"`(make [\w-]+)`", self.text)
        self.command = command.group(1) if command else None

    def table(self, heading, columns, index=None):
        if heading not in self.sections:
            raise DatasheetError(f"{self.path} has no section '{heading}'")
        candidates = [rows for rows in tables(self.sections[heading]) if rows and set(columns) <= set(rows[0])]
        if index is not None:
            candidates = candidates[index:index + 1]
        if not candidates:
            raise DatasheetError(f"{self.path}, section '{heading}', has no table with {', '.join(columns)}")
        return candidates[0]

    def cite(self):
        how = f" of `{self.command}`" if self.command else ""
        return f'the record "{self.title}"{how}'


def document_titles(root):
    titles = {}
    for folder, kind in (("doc/notes", "design note"), ("doc/records", "record")):
        for path in sorted((Path(root) / folder).glob("*.md")):
            first = path.read_text(errors="replace").splitlines()[:1]
            if first and first[0].startswith("# "):
                titles[f"{folder}/{path.name}"] = f'the {kind} "{first[0][2:].strip()}"'
    return titles


def cite_documents(text, titles):
    for name, title in titles.items():
        text = text.replace(name, title)
    return text


# formatting

def number(value, digits=4):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(digits - 1 - magnitude, 0)
    text = f"{value:,.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    text = " and ".join(parts)
    if row.corners is not None:
        text += " at " + ", ".join(row.corners)
    return text


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def sentence(text):
    text = text.strip()
    if not text:
        return text
    return text[0].upper() + text[1:] + ("" if text.endswith(".") else ".")


def figure_value(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} prints no {name}")
    return figures[name]


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise DatasheetError(f"{path} is {size} bytes, over 100 kB")
    return size


def differential_response(plot):
    return np.asarray(plot["v(out)"]) / (np.asarray(plot["v(sp)"]) - np.asarray(plot["v(sn)"]))


def drive_is_differential(deck):
    """The ac deck must drive sp and sn with equal magnitudes in antiphase, so v(sp) - v(sn) is the input."""
    text = read_text(deck)
    plus = re.search(r"^vsp\s+sp\s+0\s+.*\bac\s+(\S+)\s*$", text, re.M | re.I)
    minus = re.search(r"^vsn\s+sn\s+0\s+.*\bac\s+(\S+)\s+180\s*$", text, re.M | re.I)
    if not plus or not minus or spice_number(plus.group(1)) != spice_number(minus.group(1)):
        raise DatasheetError(f"{deck} does not drive sp and sn with equal magnitudes in antiphase")


def plot_gain_phase(run, corners, gain_values, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in corners:
        folder = Path(run) / "spec" / "ac" / corner
        drive_is_differential(folder / "run.sp")
        plot = read_plot(require(folder / "ac.raw"))
        frequency = np.asarray(plot["frequency"]).real
        response = differential_response(plot)
        at_1k = gain_db(frequency, response, 1e3)
        if abs(at_1k - gain_values[corner]) > GAIN_MATCH_DB:
            raise DatasheetError(f"{folder}/ac.raw gives {at_1k:.3f} dB at 1 kHz, the run's table "
                                 f"{gain_values[corner]:.3f} dB: the raw file is not of that run")
        upper.semilogx(frequency, 20 * np.log10(np.abs(response)), label=corner)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), label=corner)
    for axis in (upper, lower):
        axis.axvspan(250, 10e3, color="0.9", zorder=0)
        axis.grid(True, which="major", color="0.8", linewidth=0.5)
    upper.set_ylabel("gain (dB)")
    upper.set_ylim(0, 70)
    upper.legend(loc="lower center", fontsize=8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_xlim(1e-4, 1e7)
    return save(figure, out)


def plot_noise(run, noise_value, out):
    folder = Path(run) / "spec" / "noise" / "tt"
    plot = read_plot(require(folder / "noise.raw"))
    frequency = np.asarray(plot["frequency"]).real
    density = np.asarray(plot["inoise_spectrum"]).real
    band = (frequency >= NOISE_BAND_HZ[0] * 0.999) & (frequency <= NOISE_BAND_HZ[1] * 1.001)
    total = math.sqrt(trapezoid(density[band] ** 2, frequency[band])) * 1e6
    if abs(total - noise_value) > NOISE_MATCH * noise_value:
        raise DatasheetError(f"{folder}/noise.raw integrates to {total:.4f} uVrms, the run's table "
                             f"{noise_value:.4f} uVrms: the raw file is not of that run")
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.loglog(frequency, density * 1e9, label=f"tt, {total:.2f} uVrms from 100 Hz to 10 kHz")
    axis.grid(True, which="both", color="0.85", linewidth=0.5)
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([20, 30, 40, 60, 100, 150])
    axis.set_ylim(density.min() * 1e9 * 0.8, density.max() * 1e9 * 1.2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.legend(fontsize=8)
    return save(figure, out), total


def plot_cmrr(samples, limits, out):
    values = np.array(list(samples.values()))
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    bins = np.arange(math.floor(min(values.min(), min(limits.values()))) - 2, values.max() + 2, 1.0)
    axis.hist(values, bins=bins, color="0.45")
    for label, limit in limits.items():
        axis.axvline(limit, color="black", linestyle="--" if "stretch" in label else "-", linewidth=1)
        axis.annotate(label, (limit, axis.get_ylim()[1] * 0.92), xytext=(3, 0), textcoords="offset points",
                      fontsize=8)
    axis.set_xlabel("CMRR at 1 kHz (dB)")
    axis.set_ylabel("samples")
    return save(figure, out)


def plot_startup(run, corners, starts, rs_ohms, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in corners:
        folder = Path(run) / "spec" / "startup" / corner
        plot = read_plot(require(folder / "startup.raw"))
        figures, _ = figure_log(folder / "post.log")
        operating = figure_value(figures, "ibias_ua", folder / "post.log") * 1e-6
        time = np.asarray(plot["time"]).real * 1e6
        upper.plot(time, np.asarray(plot["v(vdd)"]).real, label=corner)
        current = np.asarray(plot["v(xdut.xch.xbias.xcore.rs_hi)"]).real / rs_ohms / operating
        line, = lower.plot(time, current, label=corner)
        if corner in starts:
            lower.axvline(starts[corner], color=line.get_color(), linestyle=":", linewidth=1)
    lower.axhspan(0.95, 1.05, color="0.9", zorder=0)
    upper.set_ylabel("vdd (V)")
    upper.legend(fontsize=7, ncol=2)
    lower.set_ylabel("core current / op")
    lower.set_xlabel("time from the start of the ramp (us)")
    lower.set_xlim(0, 30)
    for axis in (upper, lower):
        axis.grid(True, color="0.85", linewidth=0.5)
    return save(figure, out)


# the datasheet

def corner_kind(corner):
    res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
    return res if res == cap else f"R {res}, C {cap}"


def fixture(deck):
    text = read_text(deck)
    found = {}
    for name, pattern in (("r_series", r"^rsp\s+sp\s+\S+\s+(\S+)"), ("c_series", r"^csp\s+\S+\s+inp\s+(\S+)"),
                          ("c_load", r"^cload\s+out\s+0\s+(\S+)")):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise DatasheetError(f"{deck} has no line matching '{pattern}'")
        found[name] = spice_number(match.group(1))
    return found


def gain_stage_units(cells):
    """Counts of the C_in and C_f units in the gain_caps subcircuit of a run's cell netlist."""
    text = read_text(cells)
    body = re.search(r"^\.subckt gain_caps (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise DatasheetError(f"{cells} has no subcircuit gain_caps")
    units = {"c_in": 0, "c_f": 0}
    for line in body.group(2).splitlines():
        fields = line.split()
        if len(fields) < 4 or "cap_mim" not in fields[3]:
            continue
        pins = {fields[1].lower(), fields[2].lower()}
        if pins == {"in", "sum"}:
            units["c_in"] += 1
        elif pins == {"out", "sum"}:
            units["c_f"] += 1
    if not units["c_in"] or not units["c_f"]:
        raise DatasheetError(f"{cells}: gain_caps has no C_in or no C_f unit")
    return units


@dataclass
class Inputs:
    channel: Config
    ina: Config
    results: list
    report: dict
    ina_results: list
    ina_report: dict
    dc: dict
    tran: dict
    noise_log: dict
    corners_record: Record
    recovery_record: Record
    mismatch_record: Record
    cmrr_samples: dict
    pending: list
    titles: dict
    fixture: dict
    units: dict
    model: dict = None
    record: Record = None


def read_model(config, results, run):
    """Figures of the model bench per corner, or None when the bench has not run."""
    folder = Path(run) / "spec" / "model"
    model_rows = [result for result in results if result.row.bench == "model"]
    values = {result.row.name: result.values for result in model_rows if result.values}
    if not folder.is_dir():
        if values:
            raise DatasheetError(f"the run has model values but no folder {folder}")
        return None
    figures = {}
    for corner in config.corner_names():
        if not (folder / corner).is_dir():
            continue
        # a command bench leaves what it printed in command.log, a deck's post script in post.log
        log = next((folder / corner / name for name in ("command.log", "post.log")
                    if (folder / corner / name).is_file()), folder / corner / "command.log")
        found, _ = figure_log(log)
        missing = [name for name in MODEL_FIGURES if name not in found]
        if missing:
            raise DatasheetError(f"{log} prints no {', '.join(missing)}")
        figures[corner] = found
    if not figures:
        raise DatasheetError(f"{folder} holds no corner of the model bench")
    return figures


def read_pending(path):
    items = []
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: '{line}' has no item and text")
        items.append(tuple(parts))
    return items


def gather(root):
    root = Path(root)
    channel = read_config(CHANNEL_CONFIG, root)
    ina = read_config(INA_CONFIG, root)
    run, ina_run = root / CHANNEL_RUN, root / INA_RUN
    require(run / "spec" / "table.md")
    results, report = read_results(channel, run / "spec" / "values.csv", run / "report.json", run)
    ina_results, ina_report = read_results(ina, ina_run / "spec" / "values.csv", ina_run / "report.json", ina_run)
    corners = channel.corner_names()
    mismatch = Record(root / MISMATCH_RECORD)
    try:
        samples = read_sample_listing(mismatch.text, "cmrr", "cmrr_db")
    except MeasurementError as error:
        raise DatasheetError(f"{MISMATCH_RECORD}: {error}") from None
    record = None
    if (root / RECORD_RECORD).is_file():
        record = Record(root / RECORD_RECORD)
        require(root / RECORD_IMAGE)
    require(root / LAYOUT_IMAGE)
    noise_log, _ = figure_log(run / "spec" / "noise" / "tt" / "post.log")
    inputs = Inputs(channel, ina, results, report, ina_results, ina_report,
                    corner_logs(run, "ac", corners), corner_logs(run, "tran", corners), noise_log,
                    Record(root / CORNERS_RECORD), Record(root / RECOVERY_RECORD), mismatch, samples,
                    read_pending(root / PENDING), document_titles(root),
                    fixture(run / "spec" / "ac" / "tt" / "run.sp"),
                    gain_stage_units(run / "spec" / "ac" / "tt" / "cells.spice"), record=record)
    inputs.model = read_model(channel, results, run)
    return inputs


def result_of(inputs, name, ina=False):
    for result in inputs.ina_results if ina else inputs.results:
        if result.row.name == name:
            return result
    raise DatasheetError(f"no row {name} in {'the INA' if ina else 'the channel'} configuration")


def source_label(source):
    return {EXTRACTED: "extracted core", SCHEMATIC: "schematic", MODEL: "model"}.get(source, source)


def write(inputs, root, images):
    root = Path(root)
    channel_run = "`signoff run signoff/kapcuffamp.toml`"
    ina_run = "`signoff run signoff/ina.toml`"
    verdict = verdict_line(inputs.report, CHANNEL_RUN + "/report.json")
    ina_verdict = verdict_line(inputs.ina_report, INA_RUN + "/report.json")
    seconds = check_seconds(inputs.report)
    corners = inputs.channel.corner_names()
    corner_data = {corner["name"]: corner for corner in inputs.channel.corners}
    dc, tran = inputs.dc, inputs.tran
    records = [inputs.corners_record, inputs.recovery_record, inputs.mismatch_record]
    ac_where = lambda corner: f"{CHANNEL_RUN}/spec/ac/{corner}/post.log"
    tran_where = lambda corner: f"{CHANNEL_RUN}/spec/tran/{corner}/post.log"
    lines = []
    out = lines.append

    # title
    record_titles = words([f'"{record.title}"' for record in records + ([inputs.record] if inputs.record else [])])
    out("# kapcuffamp")
    out("")
    out(f"Generated by tools/datasheet.py (`make datasheet`) from the last {channel_run} ({verdict}), the last "
        f"{ina_run} ({ina_verdict}) and the records {record_titles}. Do not edit it by hand.")
    out("")

    # description
    gain_stage = inputs.units["c_in"] / inputs.units["c_f"]
    out("kapcuffamp is a recording channel for nerve cuff electrodes on SKY130 (sky130A, 1.8 V devices), with "
        "60 dB of gain from 250 Hz to 10 kHz and no trim. MOS-bipolar pseudo-resistors (lead_bias) bias both "
        "leads at vcm05. A DC-coupled current-mode instrumentation amplifier (INA, -20 V/V) forces the lead "
        "difference across R_G with one two-stage Miller OTA per lead and subtracts the two OTA currents into "
        "R_F through cascoded mirrors, so its common-mode rejection rests on matched mirrors rather than matched "
        f"resistors. A capacitive-feedback gain stage (C_in of {inputs.units['c_in']} units over C_f of "
        f"{inputs.units['c_f']}, -{gain_stage:g} V/V) blocks the INA offset and sets both band corners, and a "
        "unity-gain buffer drives the load at vref06. A constant-gm bias with start-up feeds every block and "
        "makes vcm05 and vref06. In band high an offset servo integrates ina_out against vref06 and feeds a "
        "correction current into x_p and x_n, which sets the high-pass corner and widens the DC input range; in "
        "band low it is off. A settle pin ties both leads to vcm05 and shorts C_f for a power-up or an artefact.")
    out("")
    out("```")
    out(DIAGRAM)
    out("```")
    out("")

    # ports
    tt = dc["tt"]
    thd_pp = corner_logs(root / CHANNEL_RUN, "thd", ["tt"])["tt"]
    swing = figure_value(thd_pp, "vout_pp", f"{CHANNEL_RUN}/spec/thd/tt/post.log") / 2
    supply = [corner["vdd"] for corner in inputs.channel.corners]
    out("## Ports")
    out("")
    lines += table(["Port", "Direction", "Level"], [
        ["inp, inn", "in", f"leads through the electrode, biased at vcm05 "
                           f"({figure_value(tt, 'vcm05_v', ac_where('tt')):.3f} V at tt)"],
        ["out", "out", f"near vref06 ({figure_value(tt, 'out_dc_v', ac_where('tt')):.3f} V at tt), "
                       f"+/-{swing:.2f} V of swing into {inputs.fixture['c_load'] * 1e12:g} pF"],
        ["vdd", "supply", f"{min(supply):.1f} V to {max(supply):.1f} V"],
        ["vss", "ground", ""],
        ["settle", "in, 1.8 V CMOS", "high: both leads tied to vcm05 through S_L, C_f shorted by S_G and the servo "
                                     "fast; S_G opens after the falling edge, about 5 ms at tt, longer at slow_cold "
                                     "and shorter at fast_hot"],
        ["band", "in, 1.8 V CMOS", "high: the offset servo sets the high-pass corner and widens the DC input "
                                   "range; low: the servo is off"],
    ])
    out("")
    out("The host holds settle high for 10 ms after power-up, pulses it for about 2 ms after a stimulus or an "
        "artefact, and holds it high around any change of band, because the servo moves ina_out by the INA "
        "offset when it turns on or off. Both pins drive the switches through inverters inside the channel, and "
        "nothing in the channel is clocked.")
    out("")

    # operating conditions
    temperatures = [corner["temp"] for corner in inputs.channel.corners]
    out("## Operating conditions")
    out("")
    out(f"The channel works from {min(supply):.1f} V to {max(supply):.1f} V and from {min(temperatures):g} C to "
        f"{max(temperatures):g} C. Every bench drives each lead through the electrode's "
        f"{inputs.fixture['r_series'] / 1e3:g} kOhm and {inputs.fixture['c_series'] * 1e9:g} nF in series "
        f"and loads out with {inputs.fixture['c_load'] * 1e12:g} pF.")
    out("")
    out("The first three corners are those of the specification. The other two are crossings of process, supply, "
        "temperature and passives that the project added to the sign-off, because they set a row's worst case or "
        f"the INA's least headroom in {inputs.corners_record.cite()}.")
    out("")
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "R and C", "Set by"], [
        [corner, corner_data[corner]["process"], f"{corner_data[corner]['vdd']:.1f}",
         f"{corner_data[corner]['temp']:g}", corner_kind(corner_data[corner]),
         "specification" if corner in inputs.channel.specified else "project"] for corner in corners])
    out("")
    out(f"DC levels at the operating point of the ac bench of {channel_run}:")
    out("")
    lines += table(["Level (V)"] + corners, [
        [label] + [f"{figure_value(dc[corner], name, ac_where(corner)):.3f}" for corner in corners]
        for label, name in (("leads", "lead_p_v"), ("vcm05", "vcm05_v"), ("vref06", "vref06_v"),
                            ("ina_out", "ina_out_v"), ("out", "out_dc_v"))])
    out("")
    out("These levels, and the power-up and settle-step times, come from netlists without the floating n-wells' "
        "junctions to the substrate; with them, out rests higher than vref06 when hot and settles more slowly after "
        "S_G opens.")
    out("")

    # results
    out("## Results")
    out("")
    duration = f", {seconds:.0f} s of checks" if seconds is not None else ""
    out(f"From the last {channel_run} ({verdict}{duration}). A row marked extracted core simulates the drawn INA "
        "core from its extracted layout (ina_open with its wiring capacitance) and the bias, gain stage and "
        "buffer from their schematics, with junction areas and estimated wire loads, as the cell netlists of its "
        "runs show. signoff labels such figures \"on the schematic\", its word for a run that is not wholly "
        "extracted. Rows judged on the behavioural model are marked model. The margin is the distance to the "
        "nearest limit at the worst corner, negative beyond it.")
    out("")
    body = []
    for result in inputs.results:
        row = result.row
        cells = []
        for corner in corners:
            if corner in result.values:
                cells.append(number(result.values[corner]))
            elif row.applies(corner) and not row.samples and result.status != "not run":
                cells.append("not measured")
            else:
                cells.append("")
        worst = result.worst()
        label = row.about
        if row.stretch and "stretch" not in label:
            label += ", stretch"
        if row.samples and "worst of" not in label:
            label += f", worst of {row.samples} samples"
        body.append([label, row.unit, limit_text(row)] + cells +
                    [worst[0] if worst else "", number(worst[2], 3) if worst else "", result.status,
                     source_label(result.source)])
    lines += table(["Row", "Unit", "Limit"] + corners + ["Worst", "Margin", "Status", "From"], body)
    out("")
    cmrr = result_of(inputs, "cmrr")
    for corner, found in cmrr.samples.items():
        sample = min(found, key=lambda key: (cmrr.row.margin(found[key]), key))
        out(f"The CMRR rows take the worst of {len(found)} fixed-seed mismatch samples at {corner} "
            f"(sample {sample}). The 300 samples of {inputs.mismatch_record.cite()} are summarised under Mismatch.")
    unmet = [result for result in inputs.results if result.status != "met"]
    if unmet:
        out("")
        out("The rows that the run did not meet, with signoff's account of each:")
        out("")
        lines += table(["Row", "Status", "Account"], [
            [result.row.name, result.status, sentence(cite_documents(result.detail, inputs.titles))]
            for result in unmet])
    logged = [result.row.name for result in inputs.results if result.from_logs]
    if logged:
        out("")
        out(f"signoff leaves a row out of its table of values when one of its runs gives no value, so the figures "
            f"of {', '.join(logged)} are read from the logs of the same run.")
    out("")

    # current and area
    current = result_of(inputs, "supply_current")
    area = inputs.ina_report.get("figures", {}).get("ina_open.area_um2")
    wiring = inputs.ina_report.get("figures", {}).get("ina_open.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError(f"{INA_RUN}/report.json lacks ina_open.area_um2 or ina_open.wiring_fF")
    out("## Supply current and area")
    out("")
    out(f"The channel draws {number(current.values['tt'])} uA at tt against a limit of "
        f"{current.row.maximum:g} uA ({channel_run}, tran bench). The same bench gives at each corner:")
    out("")
    lines += table(["Corner"] + corners, [["Supply current (uA)"] + [
        number(figure_value(tran[corner], "idd_ua", tran_where(corner))) for corner in corners]])
    out("")
    checks = inputs.ina_report["checks"]
    physical = []
    for check in ("drc", "lvs", "pex"):
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{INA_RUN}/report.json has no {check} check")
        physical.append([check.upper() if check != "pex" else "Extraction", checks[check]["status"],
                         "; ".join(re.sub(r" in build/\S+", "", item["text"]) for item in items)])
    pm_dm = result_of(inputs, "pm_ina_dm", ina=True)
    out(f"The drawn INA core (ina_open) covers {number(area, 5)} um2 (bounding box) with {number(wiring, 4)} fF "
        f"of extracted wiring, from the last {ina_run} ({ina_verdict}). The other blocks are not drawn.")
    out("")
    lines += table(["Check", "Status", "Result"], physical)
    out("")
    ina_corners = inputs.ina.corner_names()
    lines += table(["Row", "Unit", "Limit"] + ina_corners + ["Worst", "From"], [
        [pm_dm.row.about, pm_dm.row.unit, limit_text(pm_dm.row)] +
        [number(pm_dm.values.get(corner)) for corner in ina_corners] +
        [pm_dm.worst()[0] if pm_dm.worst() else "", "extracted core (ina_open alone)"]])
    out("")

    # plots
    out("## Plots")
    out("")
    gain_values = result_of(inputs, "gain_corners").values
    noise = result_of(inputs, "noise")
    startup = result_of(inputs, "startup")
    written = {}
    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    plot_corners = [corner for corner in PLOT_CORNERS if corner in corners]
    written["gain_phase.png"] = plot_gain_phase(root / CHANNEL_RUN, plot_corners, gain_values,
                                                images / "gain_phase.png")
    written["noise_density.png"], _ = plot_noise(root / CHANNEL_RUN, noise.values["tt"],
                                                 images / "noise_density.png")
    limits = {"limit": cmrr.row.minimum}
    stretch = result_of(inputs, "cmrr_stretch").row
    if stretch.minimum is not None:
        limits["stretch"] = stretch.minimum
    written["cmrr_histogram.png"] = plot_cmrr(inputs.cmrr_samples, limits, images / "cmrr_histogram.png")
    written["startup.png"] = plot_startup(root / CHANNEL_RUN, corners, startup.values, design.RS_OHMS,
                                          images / "startup.png")
    mismatch_source = record_source(inputs.mismatch_record)
    figures = [
        ("gain_phase.png", "Gain and phase",
         f"Differential gain v(out)/(v(sp) - v(sn)) and its phase at {words(plot_corners)}, from the ac bench "
         f"of {channel_run} ({result_of(inputs, 'gain_corners').source}). The shaded band is the passband of "
         "250 Hz to 10 kHz."),
        ("noise_density.png", "Input-referred noise density",
         f"Input-referred noise density (inoise_spectrum) at tt, from the noise bench of {channel_run} "
         f"({noise.source}). It integrates to {number(noise.values['tt'])} uVrms from 100 Hz to 10 kHz."),
        ("cmrr_histogram.png", "CMRR under mismatch",
         f"CMRR at 1 kHz of the {len(inputs.cmrr_samples)} fixed-seed samples at tt listed in "
         f"{inputs.mismatch_record.cite()} ({mismatch_source}), against the limit of {cmrr.row.minimum:g} dB and the "
         f"stretch of {stretch.minimum:g} dB."),
        ("startup.png", "Start-up",
         f"Supply ramp and bias core current, as a fraction of its operating-point value, at every corner, from "
         f"the startup bench of {channel_run} ({startup.source}). The dotted lines mark the start time, the last entry "
         "into the shaded band of +/-5 %."),
    ]
    for number_, (name, title, caption) in enumerate(figures, 1):
        out(f"![{title}](images/{name})")
        out("")
        out(f"Figure {number_}. {caption}")
        out("")
    count = len(figures)
    if inputs.record:
        count += 1
        recording_source = ("model" if re.search(r"\bmodel\b", inputs.record.text) else
                         "extracted core" if "extracted" in inputs.record.text else
                         "schematic" if "schematic" in inputs.record.text else None)
        if recording_source is None or inputs.record.command is None:
            raise DatasheetError(f"{RECORD_RECORD} names no make target or no netlist behind its figures")
        out("![Recording](images/record.png)")
        out("")
        out(f"Figure {count}. {inputs.record.title}, from `{inputs.record.command}` ({recording_source}). "
            f"{sentence(inputs.record.cite())[:-1]} gives its figures.")
        out("")
    count += 1
    out("![INA core layout](images/ina_layout.png)")
    out("")
    out(f"Figure {count}. The drawn INA core, ina_open, rendered from its GDS (`make layout`). Its DRC, LVS and "
        f"extraction pass in {ina_run}.")
    out("")
    if not inputs.record:
        out("The record of a spike train through the model (`make record`) was not run, so this datasheet has no "
            "recording plot.")
        out("")

    # recording
    if inputs.record:
        columns = ["Class", "Placed", "Found", "Missed", "False detections", "SNR (dB)"]
        rows = inputs.record.table("Results", columns)
        out("## Recording")
        out("")
        out(f"From {inputs.record.cite()}, on the behavioural model with the model bench's parameters at tt: a "
            "seeded train of compound action potentials of about 10 uV and near 1 mV through the electrode "
            "networks, with the model's input noise added by a trnoise source, which cannot be seeded.")
        out("")
        out("| " + " | ".join(columns) + " |")
        out("|" + "---|" * len(columns))
        for row in rows:
            out("| " + " | ".join(row[column] for column in columns) + " |")
        out("")

    # mismatch
    out("## Mismatch")
    out("")
    mismatch = inputs.mismatch_record
    out(f"From {mismatch.cite()} ({record_source(mismatch)}). Sample N is drawn with seed N.")
    out("")
    mismatch_lines = []
    failed = []
    for heading, body_text in mismatch.sections.items():
        run = re.fullmatch(r"(.+) at (\S+), (\d+) samples", heading)
        if not run:
            continue
        for rows in tables(body_text):
            if rows and "Worst sample" in rows[0]:
                for entry in rows:
                    mismatch_lines.append([run.group(2), entry["Bench"], entry["Figure"], entry["Limit"],
                                           f"{entry['Samples']} of {run.group(3)}", entry["Min"], entry["Median"],
                                           entry["Sigma"], f"{entry['Worst']} (sample {entry['Worst sample']})"])
        if "Failed:" in body_text:
            failed.append((run.group(2), re.findall(r"^- (.+)$", body_text.split("Failed:", 1)[1], re.M)))
    if not mismatch_lines:
        raise DatasheetError(f"{MISMATCH_RECORD} has no table of sampled figures")
    lines += table(["Corner", "Bench", "Figure", "Limit", "Samples", "Min", "Median", "Sigma", "Worst"],
                   mismatch_lines)
    out("")
    cmrr_entry = next((line for line in mismatch_lines if line[1] == "cmrr"), None)
    listed = np.array(list(inputs.cmrr_samples.values()))
    if cmrr_entry is None or int(cmrr_entry[4].split()[0]) != listed.size or \
            abs(float(cmrr_entry[5]) - listed.min()) > 0.01:
        raise DatasheetError(f"{MISMATCH_RECORD}: the cmrr listing does not agree with its table")
    for corner, items in failed:
        reasons = {}
        for item in items:
            match = re.match(r"(\w+) sample (\d+): (?:.*error: )?(.*?)'?$", item)
            if not match:
                raise DatasheetError(f"{MISMATCH_RECORD}: unreadable failure '{item}'")
            reasons.setdefault(match.group(3), {}).setdefault(int(match.group(2)), []).append(match.group(1))
        for reason, samples in reasons.items():
            benches = list(dict.fromkeys(bench for names in samples.values() for bench in names))
            out(f"At {corner}, samples {words([str(sample) for sample in sorted(samples)])} of "
                f"{words(benches)} failed ({reason}), and they are left out of the figures above.")
            out("")

    # crossings and headroom
    record = inputs.corners_record
    out("## Corners, crossings and headroom")
    out("")
    out("The records below were made before the settle and servo circuits and before the vcasp diode was widened. "
        "Where a sign-off row gives the same figure (ina_margin, input_range_high and the recovery rows), the row "
        f"of {channel_run} above stands for the present circuit.")
    out("")
    worst_rows = record.table("Worst case of each row", ["Row", "Worst", "At", "Crossing"])
    crossing = [entry for entry in worst_rows if "yes" in entry["Crossing"]]
    record_corners = record.table("Corners", ["Corner", "Kind", "Supply (V)"])
    kinds = {entry["Corner"]: entry for entry in record_corners}
    names = [f"{entry['Row'].split()[0]} ({entry['Worst']} at {entry['At']})" for entry in crossing]
    out(f"{sentence(record.cite())[:-1]} runs the channel benches without mismatch at {len(record_corners)} "
        "corners and crossings. "
        + (f"The worst case of {' and '.join(names)} lies at a crossing outside the sign-off corners."
           if crossing else "No row finds its worst case outside the sign-off corners."))
    out("")
    headroom = record.table("Least margin of each block, ina_out at its own level", ["Corner", "INA signal path"])
    under = record.table("INA signal-path devices under 100 mV", ["Corner", "Device", "own level (mV)"])
    out("The saturation margin is V_DS - V_DSAT from the kit's model, on the channel's schematic operating point "
        "with ina_out at its own level. The least margin of the INA signal path at each corner:")
    out("")
    lines += table(["Corner", "Kind", "Supply (V)", "Least margin, INA signal path"], [
        [entry["Corner"], kinds.get(entry["Corner"], {}).get("Kind", ""),
         kinds.get(entry["Corner"], {}).get("Supply (V)", ""), margin_text(entry["INA signal path"])]
        for entry in headroom])
    out("")
    if under:
        out("Devices under 100 mV: " + ", ".join(
            f"{entry['Device']} at {entry['Corner']} ({entry['own level (mV)'].replace('**under** ', '')} mV)"
            for entry in under) + ". " + "The tail and its cascode share what is left above the common source, "
            "which rises with the leads, and the design note \"Instrumentation amplifier\", section \"Headroom at "
            "the crossings\", gives the reason and the cost of a fix.")
        out("")

    # recovery
    recovery = inputs.recovery_record
    out("## Input range and recovery")
    out("")
    out(f"From {recovery.cite()} ({record_source(recovery)}). The figures are outside the sign-off, and no row "
        "judges them.")
    out("")
    span = recovery.table("DC differential input range", ["Corner", "Negative edge (mV)", "Positive edge (mV)"])
    out("The DC differential input range is where the 1 kHz gain stays within 1 dB of its value at zero offset:")
    out("")
    lines += table(["Corner", "Gain at zero (dB)", "Negative edge (mV)", "Positive edge (mV)"],
                   [[entry["Corner"], entry["Gain at zero (dB)"], entry["Negative edge (mV)"],
                     entry["Positive edge (mV)"]] for entry in span])
    out("")
    power = recovery.table("Power-up from 0 V", ["Corner", "out", "lead_p"], index=0)
    steps = recovery.table("Electrode steps", ["Corner", "Step (mV)", "Recovery of out"])
    long = recovery.table("Recovery too long to simulate",
                          ["Corner", "Leads after power-up", "INA linear again after the largest step"])
    long_by = {entry["Corner"]: entry for entry in long}
    span_text = re.search(r"simulated span \(([^)]+)\)", recovery.text)
    out("Power-up from 0 V and electrode steps recover through the pseudo-resistors. Times run from the start of "
        "the supply ramp or from the step, and a node counts as settled within 10 mV of its resting level. A node "
        "marked not settled was still outside that band at the end of the run"
        + (f" ({span_text.group(1)})" if span_text else "") + ", with the error left then. The leads and the "
        "return of the INA to its linear range take longer than any run, and their figures are the record's "
        "estimates from the lead_bias sweeps and f_hp.")
    out("")
    recovery_rows = []
    for entry in power:
        corner = entry["Corner"]
        step_cells = {step["Step (mV)"]: step["Recovery of out"] for step in steps if step["Corner"] == corner}
        recovery_rows.append([corner, entry["out"], long_by[corner]["Leads after power-up"]] +
                             [step_cells.get(size, "") for size in sorted(step_cells, key=float)] +
                             [long_by[corner]["INA linear again after the largest step"]])
    sizes = sorted({step["Step (mV)"] for step in steps}, key=float)
    lines += table(["Corner", "out after power-up", "Leads after power-up"] +
                   [f"out after a {size} mV step" for size in sizes] + ["INA linear again after the largest step"],
                   recovery_rows)
    out("")
    constants = recovery.table("lead_bias element against voltage", ["Corner", "-100 mV", "+0 mV", "+100 mV"],
                               index=1)
    out("Each lead_bias element conducts only while its lead is above vcm05. Below vcm05 its V_GS is zero and its "
        "drain junction is reversed, so the leads of a power-up, which start at 0 V, and a lead that a step moves "
        "down return only through leakage. The time constant of one element with the electrode capacitor, at the "
        f"project's {gmin_text(inputs.channel)}:")
    out("")
    lines += table(["Corner", "lead 100 mV below vcm05", "at vcm05", "lead 100 mV above vcm05"],
                   [[entry["Corner"], entry["-100 mV"], entry["+0 mV"], entry["+100 mV"]] for entry in constants])
    out("")
    out("Where the element's leakage is set by gmin, the record marks it, and every figure that rests on it is a "
        "lower bound.")
    out("")

    # model
    out("## Behavioural model")
    out("")
    model_rows = [result for result in inputs.results if result.row.bench == "model"]
    if inputs.model is None:
        print("model: the model bench has not run")
        out("The model bench has not run, so this datasheet gives no figure of the behavioural model. "
            f"Its rows ({words([result.row.name for result in model_rows])}) have no value in {channel_run}."
            if model_rows else "The model bench has not run, so this datasheet gives no figure of the "
            "behavioural model.")
        out("")
    else:
        model_corners = list(inputs.model)
        transistors = {"gain_db": "gain_corners", "f_hp_hz": "f_hp", "f_lp_hz": "f_lp",
                       "vn_in_uvrms": "noise_corners", "psrr_db": "psrr"}
        out(f"Figures of the behavioural model from the model bench of {channel_run}, with the transistor "
            "figures of the same run beside them, at each corner that the bench ran.")
        out("")
        body = []
        for name in MODEL_FIGURES:
            body.append([MODEL_LABELS[name], "model"] +
                        [number(inputs.model[corner][name]) for corner in model_corners])
            if name in transistors:
                values = result_of(inputs, transistors[name]).values
                body.append(["", "transistors"] + [number(values.get(corner)) for corner in model_corners])
        lines += table(["Figure", "From"] + model_corners, body)
        out("")
        lines += table(["Row", "Limit", "Worst", "At", "Status"], [
            [result.row.name, f"{limit_text(result.row)} {result.row.unit}",
             number(result.worst()[1]) if result.worst() else "", result.worst()[0] if result.worst() else "",
             result.status] for result in model_rows])
        out("")

    # changes from the original
    write_changes(lines, inputs, channel_run, corners)

    # open items
    out("## Open items")
    out("")
    out("The items still unmet or not built, as signoff/pending lists them:")
    out("")
    lines += table(["Item", "State"], [[item, cite_documents(text, inputs.titles)] for item, text in inputs.pending])
    out("")

    if not inputs.record:
        print("record: make record was not run, so the datasheet has no record section")
    path = root / DATASHEET
    path.write_text("\n".join(lines).rstrip() + "\n")
    return written


def write_changes(lines, inputs, channel_run, corners):
    out = lines.append
    dc = inputs.dc
    recovery = inputs.recovery_record
    record = inputs.corners_record
    ac_where = lambda corner: f"{CHANNEL_RUN}/spec/ac/{corner}/post.log"
    level = lambda corner, name: figure_value(dc[corner], name, ac_where(corner))

    span = {entry["Corner"]: entry for entry in recovery.table(
        "DC differential input range", ["Corner", "Negative edge (mV)", "Positive edge (mV)"])}
    steps = recovery.table("Electrode steps", ["Corner", "Step (mV)", "Recovery of out"])
    long = {entry["Corner"]: entry for entry in recovery.table(
        "Recovery too long to simulate", ["Corner", "INA linear again after the largest step"])}
    headroom = {entry["Corner"]: entry["INA signal path"] for entry in record.table(
        "Least margin of each block, ina_out at its own level", ["Corner", "INA signal path"])}
    under = record.table("INA signal-path devices under 100 mV", ["Corner", "Device", "own level (mV)"])
    supplies = {entry["Corner"]: entry["Supply (V)"] for entry in record.table("Corners", ["Corner", "Supply (V)"])}
    f_hp = result_of(inputs, "f_hp")
    current = result_of(inputs, "supply_current")
    margin = result_of(inputs, "ina_margin")
    constants = {entry["Corner"]: entry for entry in recovery.table(
        "lead_bias element against voltage", ["Corner", "+0 mV"], index=1)}
    fast_levels = recovery_levels(inputs.mismatch_record, "fast_hot")
    noise = inputs.noise_log
    noise_where = f"{CHANNEL_RUN}/spec/noise/tt/post.log"
    under_corners = list(dict.fromkeys(entry["Corner"] for entry in under))
    step_tt = next((entry for entry in steps if entry["Corner"] == "tt" and float(entry["Step (mV)"]) ==
                    min(float(step["Step (mV)"]) for step in steps)), None)
    if step_tt is None:
        raise DatasheetError(f"{RECOVERY_RECORD} has no step run at tt")
    gain_stage = inputs.units["c_in"] / inputs.units["c_f"]
    tran_where = f"{CHANNEL_RUN}/spec/tran"
    idd = {corner: figure_value(inputs.tran[corner], "idd_ua", f"{tran_where}/{corner}/post.log")
           for corner in corners}
    highest = max(idd, key=idd.get)

    out("## Changes from the original design")
    out("")
    out(f"The INA follows the current-mode instrumentation amplifier of {ORIGINAL}, which is built in a 0.6 um "
        "process at 2.5 V. The changes below were made for the kit, the supply range and the electrode, and each "
        "names the figure that it costs and the run that gave it.")
    out("")
    changes = [
        ("Amplifier ahead of the AC coupling",
         "The INA is DC-coupled to the leads and the gain stage's C_in blocks the INA offset, so both band corners "
         "are set in the gain stage alone, by C_f with fb_pseudo and by the gain stage's loop.",
         f"The INA now sees the DC difference between the leads. Its linear DC differential input range is "
         + words([f"{span[corner]['Negative edge (mV)']} to +{span[corner]['Positive edge (mV)']} mV at {corner}"
                  for corner in span])
         + f". A {step_tt['Step (mV)']} mV electrode step takes {step_tt['Recovery of out']} to bring out back at tt, "
         f"and after the largest step the INA is linear again only after "
         f"{long['tt']['INA linear again after the largest step']} at tt ({recovery.cite()}, extracted core)."),
        ("Input level of 0.5 V",
         "The leads sit at vcm05, about 0.5 V, so that the INA's subtraction mirror keeps its headroom at "
         "slow_cold.",
         f"The leads sit at {level('tt', 'lead_p_v'):.3f} V at tt, {level('slow_cold', 'lead_p_v'):.3f} V at "
         f"slow_cold and {level('ss_85c_1v6', 'lead_p_v'):.3f} V at ss_85c_1v6 ({channel_run}), since vcm05 rises "
         f"with temperature. The least INA signal-path margin is {number(margin.values['tt'], 3)} mV at tt and "
         f"{worst_text(margin)}, against the row's {margin.row.minimum:g} mV, after the vcasp diode was widened for "
         f"it ({channel_run}, row ina_margin)."),
        ("Pseudo-resistors that leak when hot",
         "The leads and the gain stage's feedback are biased through MOS-bipolar pseudo-resistors, whose "
         "resistance at 85 C is set by junction leakage and falls by orders of magnitude.",
         f"f_hp rises from {number(f_hp.values['tt'])} Hz at tt to {number(f_hp.values['fast_hot'])} Hz at "
         f"fast_hot, against a limit of {f_hp.row.maximum:g} Hz, and out settles at "
         f"{level('fast_hot', 'out_dc_v'):.3f} V at fast_hot against vref06 at {level('fast_hot', 'vref06_v'):.3f} V "
         f"({channel_run}). Over 30 mismatch samples at fast_hot out sits between {fast_levels[0]} V and "
         f"{fast_levels[1]} V ({inputs.mismatch_record.cite()}). One lead_bias element with the electrode "
         f"capacitor has a time constant of {constants['fast_hot']['+0 mV']} at fast_hot against "
         f"{constants['tt']['+0 mV']} at tt ({recovery.cite()}). The netlists leave out the junctions of the "
         "floating n-wells to the substrate, which lift out above vref06 when hot, so this level holds without them."),
        ("1.8 V devices",
         "The kit's 1.8 V devices replace the original's 2.5 V process, and the channel must work from 1.6 V.",
         f"The least INA signal-path margin is {worst_text(margin)} ({channel_run}, row ina_margin), where the tail "
         "and its cascode share what is left above the leads at 1.6 V."),
        ("Low-threshold input pairs",
         "The INA's input pairs are pfet_01v8_lvt, whose lower V_SG leaves room above the leads for the tail and "
         "its cascode at 1.6 V.",
         f"The pairs are large and carry most of the noise, {number(figure_value(noise, 'share_input_pairs_uvrms', noise_where), 3)} "
         f"of the {number(figure_value(noise, 'vn_in_uvrms', noise_where), 3)} uVrms at tt ({channel_run}, noise "
         "bench), and the tail cascodes set the least margin at the 1.6 V corners above."),
        ("Gain split",
         f"The INA has a gain of -20 V/V and the gain stage -{gain_stage:g} V/V (C_in of {inputs.units['c_in']} "
         f"units over C_f of {inputs.units['c_f']}). The DC-coupled INA must keep its output in range with the "
         "lead offset at its input, and the gain stage, behind C_in, supplies the rest.",
         f"The INA's gain carries the lead offset onto ina_out, which bounds the DC input range above, and the "
         f"gain stage adds "
         f"{number(figure_value(noise, 'share_gain_stage_uvrms', noise_where), 2)} uVrms to the input noise at tt "
         f"({channel_run})."),
        ("Supply current",
         "The INA tails run at 10 uA a side to bring the input noise under the stretch row of 4 uVrms.",
         f"The channel draws {number(current.values['tt'])} uA at tt against a limit of {current.row.maximum:g} uA, "
         f"and {number(idd[highest])} uA at {highest}, the highest of the sign-off corners ({channel_run}, tran "
         "bench)."),
        ("Settle pin",
         "A power-up or an artefact leaves the electrode capacitors and C_f charged, and through the "
         "pseudo-resistors alone the channel took seconds to years to recover. S_L ties both leads to vcm05, a "
         "class AB vcm_ota charges the electrodes, and S_G shorts C_f until about 5 ms after settle falls.",
         "A host pin and its sequence. The output stays near its rest level, and carries the signal at unity gain at "
         "most, while settle is high and after it falls, about 5 ms at tt, longer at slow_cold and shorter at "
         "fast_hot. The worst powerup_low "
         f"is {worst_text(result_of(inputs, 'powerup_low'))} and the worst step_settle_low "
         f"{worst_text(result_of(inputs, 'step_settle_low'))} ({channel_run})."),
        ("Reference tracking while settling",
         "With vref06 as the gain OTA's reference while S_G is closed, C_in kept the value of ina_out at the "
         "release, signal included, and out then sat up to 0.25 V from rest for the seconds that fb_pseudo takes. "
         "While S_G is closed the OTA now follows a copy of ina_out whose DC a resistor fading with the release ramp "
         "returns to vref06, so C_in keeps only the DC of ina_out.",
         f"The worst THD after the release with the signal on the leads is "
         f"{worst_text(result_of(inputs, 'thd_release'))} ({channel_run}, row thd_release). The cell adds 31 nA, "
         "about 9 pF of MIM capacitors (schematic estimate, not drawn) and 300 kOhm of res_high_po, and the "
         f"follower's margin with S_G closed is {worst_text(result_of(inputs, 'pm_gain_settle'))} "
         f"({channel_run}, row pm_gain_settle)."),
        ("Offset servo and band pin",
         "With band high a Gm-C integrator on ina_out and a transconductor into x_p and x_n set a band edge "
         "between 100 and 250 Hz, so mains and electrode drift no longer pass at the full gain, and widen the DC "
         "input range.",
         f"The supply current at tt rises from {number(current.values['tt'])} uA to "
         f"{number(result_of(inputs, 'supply_current_high').values['tt'])} uA and the input noise from "
         f"{number(result_of(inputs, 'noise').values['tt'], 3)} to "
         f"{number(result_of(inputs, 'noise_high').values['tt'], 3)} uVrms in band high ({channel_run}). The "
         "integrating capacitor takes about 28,000 um2 (schematic estimate, not drawn)."),
        ("Anti-series lead elements with S_L in an isolated p-well",
         "One pseudo-resistor element per lead conducted only while its lead was above vcm05, and an NMOS switch "
         "on the substrate would have pulled the leads by its junction leakage.",
         "Each lead's DC path is now set by the drain junction of S_L at zero bias, and the two floating n-wells "
         "of each pair leak into the substrate by an amount that no model carries. The drawn INA core grows to "
         f"{inputs.ina_report['figures']['ina_open.area_um2']:,.0f} um2 (`signoff run signoff/ina.toml`)."),
    ]
    lines += table(["Change", "Why", "What it costs"], [list(change) for change in changes])
    out("")


def gmin_text(config):
    match = re.search(r"\bgmin=(\S+)", config.options)
    if not match:
        raise DatasheetError(f"{config.path} sets no gmin in its spice options")
    return f"gmin of {match.group(1)} S"


def record_source(record):
    """What a record's runs simulated, as the record states it."""
    if "extracted layout of ina_open" in record.text:
        return EXTRACTED
    raise DatasheetError(f"{record.path} does not say that its runs carry the extracted INA core")


def margin_text(cell):
    """'99.8 mV, xina.xota_n.xmtc' as '99.8 mV (xina.xota_n.xmtc)'."""
    value, _, device = cell.partition(", ")
    return f"{value} ({device})" if device else value


def recovery_levels(record, corner):
    """Least and greatest out level over the mismatch samples at a corner."""
    for heading, body in record.sections.items():
        if not heading.endswith(f"at {corner}, 30 samples") and f" at {corner}," not in heading:
            continue
        for rows in tables(body):
            for entry in rows:
                if entry.get("Level") == "out (V)":
                    return entry["Min"], entry["Max"]
    raise DatasheetError(f"{record.path} gives no out level over the samples at {corner}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    options = parser.parse_args(arguments)
    root = Path(options.root)
    try:
        inputs = gather(root)
        written = write(inputs, root, root / IMAGES)
    except (DatasheetError, RawFileError, MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DATASHEET}")
    for name, size in written.items():
        print(f"wrote {IMAGES}/{name} ({size / 1000:.1f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
