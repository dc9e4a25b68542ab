"""Records written from signoff sim runs: doc/records/mismatch.md and doc/records/recovery.md.

    python3 -m measure.records mismatch OUT --config CONFIG --run FOLDER BENCHES CORNER SAMPLES ...
    python3 -m measure.records recovery OUT --transient FOLDER --dc FOLDER --ac FOLDER

Each writes what it has, marks every missing or unreadable figure as failed, and then exits
non-zero if anything failed.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (.+)$")
NOT_SETTLED = "not settled"


def parse_figures(text, allow_not_settled=False):
    """`name = value` lines of a post.log; any other non-empty line is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"line {number} is not a figure: '{line.strip()}'")
        name, value = match.groups()
        if allow_not_settled and value.startswith(NOT_SETTLED):
            figures[name] = NOT_SETTLED
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"line {number} has no number: '{line.strip()}'") from None
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"line {number} is not finite: '{line.strip()}'")
    return figures


def read_figures(path, allow_not_settled=False):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    figures = parse_figures(path.read_text(errors="replace"), allow_not_settled)
    if not figures:
        raise MeasurementError(f"{path} holds no figure")
    return figures


def read_values(path):
    """Rows of signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path} lacks the columns row, where and value")
        rows = list(reader)
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: row {row['row']} at {row['where']} has no number") from None
    return rows


def number(value, digits=4):
    if value is None:
        return "failed"
    if isinstance(value, str):
        return value
    return f"{value:.{digits}g}"


# mismatch

@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    corners: list | None
    stretch: bool

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts)

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


def locked_rows(config):
    """Spec rows of a configuration and the files it includes."""
    rows = []
    path = Path(config)
    seen = set()
    while path is not None and path not in seen:
        seen.add(path)
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                            spec.get("corners"), bool(spec.get("stretch", False))))
        path = Path(data["include"]) if "include" in data else None
    return rows


def judging_rows(rows, bench, figure, corner):
    """The non-stretch rows on BENCH.FIGURE at this corner, or at any corner if none names it."""
    named = [row for row in rows if row.figure == f"{bench}.{figure}" and not row.stretch]
    here = [row for row in named if row.applies(corner)]
    return here or named


def worst_sample(values, rows):
    """Sample number and value with the least margin to the rows' limits."""
    if not values:
        raise MeasurementError("no sample to compare")
    if not rows:
        raise MeasurementError("no row judges this figure")
    return min(values.items(), key=lambda item: (min(row.margin(item[1]) for row in rows), item[0]))


def statistics(values):
    data = np.array(list(values.values()), dtype=float)
    return {
        "count": data.size,
        "min": float(data.min()),
        "median": float(np.median(data)),
        "sigma": float(data.std(ddof=1)) if data.size > 1 else float("nan"),
        "max": float(data.max()),
    }


SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
LEVELS = [("ina_out_v", "ina_out (V)"), ("out_dc_v", "out (V)")]


@dataclass
class MismatchRun:
    folder: Path
    benches: list
    corner: str
    samples: int
    failures: list = field(default_factory=list)


def sample_figures(run, bench):
    """{sample number: figures} for one bench of a run, every expected sample listed."""
    found = {}
    root = run.folder / "spec" / bench
    if root.is_dir():
        for folder in root.iterdir():
            match = SAMPLE_FOLDER.match(folder.name)
            if match and match.group(1) == run.corner:
                found[int(match.group(2))] = folder
    figures = {}
    for sample in range(1, run.samples + 1):
        if sample not in found:
            run.failures.append(f"{bench} sample {sample}: no run folder")
            continue
        try:
            figures[sample] = read_figures(found[sample] / "post.log")
        except MeasurementError as error:
            run.failures.append(f"{bench} sample {sample}: {error}")
    extra = sorted(set(found) - set(range(1, run.samples + 1)))
    if extra:
        run.failures.append(f"{bench}: samples beyond {run.samples} found ({extra[0]} and on)")
    return figures


def check_against_values(run, values, bench, figure, rows, collected):
    """Every sampled row in values.csv must agree with the post.log figure of its sample."""
    names = {row.name for row in rows}
    for entry in values:
        if entry["row"] not in names:
            continue
        match = re.fullmatch(rf"{re.escape(run.corner)} sample (\d+)", entry["where"])
        if not match:
            continue
        sample = int(match.group(1))
        if sample not in collected:
            run.failures.append(f"{bench}.{figure}: values.csv has sample {sample}, the run folder has no value")
        elif not math.isclose(entry["value"], collected[sample], rel_tol=1e-4, abs_tol=1e-9):
            run.failures.append(f"{bench}.{figure} sample {sample}: values.csv {entry['value']:g} "
                                f"against post.log {collected[sample]:g}")


def mismatch_section(run, rows, config, jobs=2):
    lines = []
    command = (f"signoff sim {config} {' '.join(run.benches)} --corner {run.corner} "
               f"--samples {run.samples} -j {jobs} --out {run.folder}")
    lines += [f"## {', '.join(run.benches)} at {run.corner}, {run.samples} samples", "",
              f"Run: `{command}`", ""]
    try:
        values = read_values(run.folder / "spec" / "values.csv")
    except MeasurementError as error:
        run.failures.append(str(error))
        values = []

    sample_lines = []
    figure_lines = ["| Bench | Figure | Limit | Samples | Min | Median | Sigma | Worst | Worst sample |",
                    "|---|---|---|---|---|---|---|---|---|"]
    level_lines = ["| Bench | Level | Samples | Min | Median | Sigma | Max |", "|---|---|---|---|---|---|---|"]
    shown_levels, same_levels = {}, []
    for bench in run.benches:
        per_sample = sample_figures(run, bench)
        figures = sorted({row.figure.split(".", 1)[1] for row in rows if row.figure.startswith(f"{bench}.")})
        if not figures:
            run.failures.append(f"{bench}: no locked row judges a figure of this bench")
        for figure in figures:
            judging = judging_rows(rows, bench, figure, run.corner)
            collected = {}
            for sample in range(1, run.samples + 1):
                if sample in per_sample:
                    if figure in per_sample[sample]:
                        collected[sample] = per_sample[sample][figure]
                    else:
                        run.failures.append(f"{bench} sample {sample}: no value for {figure}")
            check_against_values(run, values, bench, figure, [r for r in rows if r.figure == f"{bench}.{figure}"],
                                 collected)
            limit = "; ".join(row.limit_text() for row in judging)
            if not collected:
                figure_lines.append(f"| {bench} | {figure} | {limit} | 0 | failed | failed | failed | failed | |")
                continue
            sample_lines += sample_listing(bench, figure, collected)
            stats = statistics(collected)
            sample, value = worst_sample(collected, judging)
            figure_lines.append(f"| {bench} | {figure} | {limit} | {stats['count']} | {number(stats['min'])} | "
                                f"{number(stats['median'])} | {number(stats['sigma'], 3)} | {number(value)} | {sample} |")
        levels = {level: {sample: found[level] for sample, found in per_sample.items() if level in found}
                  for level, _ in LEVELS}
        for level, collected in levels.items():
            for sample in sorted(set(per_sample) - set(collected)):
                run.failures.append(f"{bench} sample {sample}: no value for {level}")
        twin = next((other for other, seen in shown_levels.items() if seen == levels and any(seen.values())), None)
        if twin is not None:
            same_levels.append(f"The {bench} samples give exactly the DC levels of the {twin} samples.")
            continue
        shown_levels[bench] = levels
        for level, label in LEVELS:
            collected = levels[level]
            if not collected:
                level_lines.append(f"| {bench} | {label} | 0 | failed | failed | failed | failed |")
                continue
            stats = statistics(collected)
            level_lines.append(f"| {bench} | {label} | {stats['count']} | {stats['min']:.4f} | "
                               f"{stats['median']:.4f} | {stats['sigma'] * 1e3:.2f} mV | {stats['max']:.4f} |")

    lines += figure_lines + [""] + level_lines + [""] + (same_levels + [""] if same_levels else [])
    table = run.folder / "spec" / "table.md"
    if table.is_file():
        verdicts = [line for line in table.read_text().splitlines()
                    if line.startswith("|") and "mismatch" in line.lower()]
        if verdicts:
            lines += ["signoff's own table for the sampled rows of this run:", "",
                      "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                      "|---|---|---|---|---|---|---|---|"] + verdicts + [""]
    if run.failures:
        lines += ["Failed:", ""] + [f"- {failure}" for failure in run.failures] + [""]
    lines += sample_lines
    return lines


def sample_listing(bench, figure, collected, per_line=10):
    """Every sample's value, ten to a line, for plots made from the record."""
    lines = [f"Samples of {bench}.{figure} (seed: value):", "", "```"]
    ordered = sorted(collected.items())
    for start in range(0, len(ordered), per_line):
        lines.append("  ".join(f"{sample}: {value:.6g}" for sample, value in ordered[start:start + per_line]))
    return lines + ["```", ""]


def read_sample_listing(text, bench, figure):
    """{seed: value} from the listing of BENCH.FIGURE in a mismatch record."""
    match = re.search(rf"Samples of {re.escape(bench)}\.{re.escape(figure)} \(seed: value\):\n\n```\n(.*?)```",
                      text, re.S)
    if match is None:
        raise MeasurementError(f"the record lists no samples of {bench}.{figure}")
    found = {}
    pairs = re.findall(r"(\d+): (\S+)", match.group(1))
    if not pairs:
        raise MeasurementError(f"the listing of {bench}.{figure} is empty")
    for sample, value in pairs:
        try:
            found[int(sample)] = float(value)
        except ValueError:
            raise MeasurementError(f"{bench}.{figure} sample {sample}: '{value}' is not a number") from None
    return found


def drawn_cells(config):
    """Names of the [[cell]] entries with a layout, taken through the configuration's includes."""
    path, seen, names = Path(config), set(), []
    while path not in seen:
        seen.add(path)
        data = tomllib.loads(path.read_text())
        names += [entry["name"] for entry in data.get("cell", []) if "layout" in entry]
        if "include" not in data:
            break
        path = Path(data["include"])
    return names


def source_sentence(config, folders, failures):
    """What the record's figures were simulated from, read off each run's cell netlist."""
    drawn = drawn_cells(config)
    decks = sorted(deck for folder in folders for deck in Path(folder).glob("**/cells.spice"))
    if not decks:
        failures.append(f"source: no cells.spice under {', '.join(str(folder) for folder in folders)}")
        return "The runs left no cell netlist, so the source of the figures is unknown."
    missing = [name for name in drawn if not all(f"* {name}, extracted" in deck.read_text() for deck in decks)]
    if missing:
        failures.append(f"source: the runs do not all carry the extraction of {', '.join(missing)}")
        return (f"The cell netlists of the runs do not all carry the extraction of {', '.join(missing)}, "
                "so the source of the figures is mixed.")
    if not drawn:
        return "Every figure comes from the schematic with wire loads."
    return (f"Every figure comes from the extracted layout of {' and '.join(drawn)} (its wiring capacitance "
            f"included) with every other cell from its schematic with wire loads: the cell netlist of each of "
            f"the {len(decks)} runs carries that extraction.")


def write_mismatch(out, config, runs, jobs=2):
    rows = locked_rows(config)
    lines = ["# Mismatch samples", "",
             "Generated by `make mismatch` (measure/records.py) from signoff's output, through `signoff sim` "
             "with fixed seeds, where sample N is drawn "
             "with seed N. The worst sample is the one with the least margin to the limits of the locked rows "
             "that judge the figure at that corner (the typical-only rows where no other row names the figure). "
             "Sigma is the sample standard deviation.", ""]
    source_failures = []
    lines += [source_sentence(config, [run.folder for run in runs], source_failures), ""]
    for run in runs:
        lines += mismatch_section(run, rows, config, jobs)
    failures = source_failures + [f"{run.corner}: {failure}" for run in runs for failure in run.failures]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")
    return failures


# recovery

CORNERS = ["tt", "slow_cold", "fast_hot"]
POWER_NODES = ["out", "lead_p", "lead_n", "ina_out", "sum"]


def run_figures(folder, bench, corner, failures, allow_not_settled=True):
    path = Path(folder) / "spec" / bench / corner / "post.log"
    try:
        return read_figures(path, allow_not_settled)
    except MeasurementError as error:
        failures.append(f"{bench} at {corner}: {error}")
        return None


def pick(figures, name, failures, where):
    if figures is None:
        return None
    if name not in figures:
        failures.append(f"{where}: no value for {name}")
        return None
    return figures[name]


def seconds(value):
    if value is None or isinstance(value, str):
        return number(value)
    if value >= 3.156e7:
        return f"{value / 3.156e7:.3g} years"
    if value >= 2 * 86400:
        return f"{value / 86400:.3g} days"
    if value >= 2 * 3600:
        return f"{value / 3600:.3g} h"
    if value < 1e-3:
        return f"{value * 1e6:.3g} us"
    if value < 1:
        return f"{value * 1e3:.3g} ms"
    if value >= 600:
        return f"{value / 60:.3g} min"
    return f"{value:.3g} s"


def settle_cell(figures, name, failures, where):
    time = pick(figures, f"t_{name}_s", failures, where)
    error = pick(figures, f"{name}_error_end_mv", failures, where)
    if time == NOT_SETTLED:
        return f"not settled, {number(error, 3)} mV left"
    return seconds(time)


RECOVERY_CONFIG = Path("benches/recovery/recovery.toml")


def spice_options(config, failures):
    """[spice] options of a configuration, taken through its includes."""
    path, seen = Path(config), set()
    while path not in seen:
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            failures.append(f"configuration: {error}")
            return None
        if "spice" in data:
            return data["spice"].get("options")
        if "include" not in data:
            break
        path = Path(data["include"])
    failures.append(f"configuration: {config} and its includes set no spice options")
    return None


def write_recovery(out, transient, dc, ac, commands, corners_transient, tails=None):
    from measure.recovery import (BAND_V, RESISTANCE_POINTS_V, lead_sweeps, point_label, recovery_time,
                                  time_to_difference)
    failures = []
    options = spice_options(RECOVERY_CONFIG, failures)
    project_gmin = re.search(r"gmin=(\S+)", options or "")
    project_gmin = project_gmin.group(1) if project_gmin else "the default"
    lines = ["# Recovery", "",
             "Each lead reaches the INA through the electrode's 1 kOhm and 100 nF and is biased at vcm05 by one "
             "lead_bias element, and the gain stage's high-pass corner comes from C_f and the fb_pseudo stack. "
             "Power-up and electrode steps therefore recover through pseudo-resistors, whose resistance near "
             "zero bias is teraohms.", "",
             "Generated by `make recovery` (measure/records.py), with the sign-off configuration's cells, corners "
             f"and spice options (`{options}`), through `signoff sim` on benches/recovery/ and the channel's ac "
             "bench, run by these commands:", ""]
    lines += [f"    {command}" for command in commands] + [""]
    lines += [source_sentence(RECOVERY_CONFIG, [transient, Path(dc) / "spec" / "range", ac], failures)
              + " The lead_bias sweep (bench pseudo) runs the element alone, from its schematic netlist.", ""]
    lines += ["The settling band is 10 mV around the level that the same run's operating point gives. "
              "A node still outside the band at the end of the run is written as not settled, with the error "
              "left at that time.", ""]

    # power-up
    lines += ["## Power-up from 0 V", "",
              "The supply ramps from 0 to vdd in 10 us with every node at 0 V (uic) and no input signal. "
              "Times run from the start of the ramp.", "",
              "| Corner | " + " | ".join(POWER_NODES) + " |", "|---|" + "---|" * len(POWER_NODES)]
    power = {}
    for corner in corners_transient:
        figures = run_figures(transient, "power", corner, failures)
        power[corner] = figures
        cells = [settle_cell(figures, node, failures, f"power at {corner}") for node in POWER_NODES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "| Corner | " + " | ".join(f"{node} final (V)" for node in POWER_NODES) + " |",
              "|---|" + "---|" * len(POWER_NODES)]
    for corner in corners_transient:
        cells = [number(pick(power[corner], f"{node}_final_v", failures, f"power at {corner}")) for node in POWER_NODES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")

    # electrode steps
    lines += ["## Electrode steps", "",
              "A differential step with a 1 us edge is applied at 1 ms to the sources behind the 1 kOhm resistors, "
              "starting from the operating point. A stage counts as saturated when its peak excursion falls 1 dB or more short of "
              "its small-signal gain at 1 kHz times its input step (for the gain stage, its gain times the INA's "
              "own excursion). Recovery is the time from the step until out is back within 10 mV of its "
              "resting level.", "",
              "| Corner | Step (mV) | ina_out peak (V) | out peak (V) | INA saturated | Gain stage saturated | "
              "Recovery of out | ina_out shift at the end (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    steps = {}
    for corner in corners_transient:
        figures = run_figures(transient, "steps", corner, failures)
        steps[corner] = figures
        labels = sorted({name[len("step_"):-len("_mv")] for name in (figures or {}) if re.fullmatch(r"step_\w+_mv", name)},
                        key=lambda label: float(label.rstrip("mv")))
        if figures is not None and not labels:
            failures.append(f"steps at {corner}: no step figure")
        where = f"steps at {corner}"
        for label in labels:
            flags = [pick(figures, f"{stage}_saturated_{label}", failures, where) for stage in ("ina", "gain")]
            cells = [number(pick(figures, f"step_{label}_mv", failures, where)),
                     number(pick(figures, f"peak_ina_{label}_v", failures, where)),
                     number(pick(figures, f"peak_out_{label}_v", failures, where))]
            cells += ["failed" if flag is None else ("yes" if flag else "no") for flag in flags]
            cells += [settle_cell(figures, f"recover_{label}", failures, where),
                      number(pick(figures, f"ina_shift_end_{label}_mv", failures, where))]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")

    # input range
    lines += ["## DC differential input range", "",
              "The leads are driven through 1 kOhm from DC sources at vcm05 plus and minus half the offset, "
              "from -100 mV to +100 mV in 2 mV steps, with the 1 kHz small-signal gain at each point. "
              "The edges are the offsets at which the gain has fallen 1 dB below its value at zero.", "",
              "| Corner | Gain at zero (dB) | Negative edge (mV) | Positive edge (mV) | Points used |",
              "|---|---|---|---|---|"]
    edges = {}
    for corner in CORNERS:
        figures = run_figures(dc, "range", corner, failures)
        where = f"range at {corner}"
        cells = [pick(figures, name, failures, where) for name in ("gain_zero_db", "range_neg_mv", "range_pos_mv", "points_used")]
        edges[corner] = cells[1:3]
        lines.append(f"| {corner} | " + " | ".join(number(cell) for cell in cells) + " |")
    lines.append("")

    # lead_bias
    lines += ["## lead_bias element against voltage", "",
              "One lead_bias element with the voltage V = V(lead) - V(vcm05) swept from -0.6 V to +0.6 V in "
              "1 mV steps. The incremental resistance is dV/dI. The time constant is that resistance times "
              "the electrode network's series capacitor (read from the channel fixture). The sweep is repeated "
              "with gmin 1e-16 and 1e-17, because ngspice places gmin across the element's drain junction. "
              "Where the resistance grows as gmin falls, the figure at the project's gmin is set by gmin, "
              "and the element itself is higher still.", ""]
    header = "| Corner | gmin | " + " | ".join(f"{round(point * 1e3):+d} mV" for point in RESISTANCE_POINTS_V) + \
             " | I at -0.6 V (A) | I at +0.6 V (A) |"
    lines += [header, "|---|---|" + "---|" * (len(RESISTANCE_POINTS_V) + 2)]
    capacitance = {}
    pseudo = {}
    limited = []
    for corner in CORNERS:
        figures = run_figures(dc, "pseudo", corner, failures)
        pseudo[corner] = figures
        where = f"pseudo at {corner}"
        capacitance[corner] = pick(figures, "electrode_capacitance_nf", failures, where)
        for suffix, gmin_label in (("", project_gmin), ("_gmin_1em16", "1e-16"), ("_gmin_1em17", "1e-17")):
            cells = []
            for point in RESISTANCE_POINTS_V:
                value = pick(figures, f"r_lead_{point_label(point)}{suffix}_ohm", failures, where)
                lowest = (figures or {}).get(f"r_lead_{point_label(point)}_gmin_1em17_ohm")
                marked = suffix == "" and value is not None and isinstance(lowest, float) and lowest > 1.5 * value
                if marked:
                    limited.append(f"{corner} at {round(point * 1e3):+d} mV")
                cells.append(number(value, 3) + (" (g)" if marked else ""))
            cells += [number(pick(figures, f"i_lead_neg_end{suffix}_a", failures, where), 3),
                      number(pick(figures, f"i_lead_pos_end{suffix}_a", failures, where), 3)]
            lines.append(f"| {corner} | {gmin_label} | " + " | ".join(cells) + " |")
    lines += ["", "A figure marked (g) is set by gmin: at gmin 1e-17 the same point reads more than 1.5 times "
              "higher, so the element alone is higher still. Above about 1e17 Ohm the swept current is a few "
              "attoamperes and the derivative is no longer resolved."]
    lines += ["", "Resistances in Ohm. Time constants with the electrode capacitor at the project's gmin:", "",
              "| Corner | " + " | ".join(f"{round(point * 1e3):+d} mV" for point in RESISTANCE_POINTS_V) + " |",
              "|---|" + "---|" * len(RESISTANCE_POINTS_V)]
    for corner in CORNERS:
        cells = [seconds(pick(pseudo[corner], f"tau_lead_{point_label(point)}_s", failures, f"pseudo at {corner}"))
                 for point in RESISTANCE_POINTS_V]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")

    # estimates
    try:
        values = read_values(Path(ac) / "spec" / "values.csv")
    except MeasurementError as error:
        failures.append(str(error))
        values = []
    f_hp = {entry["where"]: entry["value"] for entry in values if entry["row"] == "f_hp"}
    lines += ["## Recovery too long to simulate", "",
              "A lead returns to vcm05 only through its lead_bias element, which discharges the electrode "
              "capacitor C. With I(V) the element's current at V across it, a lead that starts V0 from vcm05 "
              "reaches the 10 mV band after", "",
              "    t = C * integral from 10 mV to V0 of dV / I(V)",
              "",
              "taken on the swept curve. At power-up every lead starts at 0 V, so V0 = -vcm05 (vcm05 from the "
              "power-up run, or the range run at a corner without one). A differential step moves the leads "
              "by plus and minus half the step (the largest step of the step runs below). The gain stage output returns through fb_pseudo and C_f, whose time "
              "constant tau_hp = 1 / (2 pi f_hp) is taken from the channel's ac bench at the same corner "
              f"(f_hp at gmin {project_gmin}), so an error E at out needs about tau_hp * ln(E / 10 mV) when the stack "
              "stays linear.", "",
              "| Corner | Leads after power-up | Same at gmin 1e-17 | Lead from +step/2 | Lead from -step/2 | "
              "INA linear again after the largest step | f_hp (Hz) | tau_hp | out from 0.5 V |",
              "|---|---|---|---|---|---|---|---|---|"]
    paragraphs = []
    for corner in CORNERS:
        where = f"estimate at {corner}"
        level = None
        for source in (power.get(corner), run_figures(dc, "range", corner, [])):
            if source is not None and "vcm05_v" in source:
                level = source["vcm05_v"]
                break
        if level is None:
            failures.append(f"{where}: no vcm05 level")
        try:
            sweeps = {gmin: (voltage, current) for gmin, voltage, current in lead_sweeps(Path(dc) / "spec" / "pseudo" / corner)}
        except Exception as error:
            failures.append(f"{where}: {error}")
            sweeps = {}
        farad = None if capacitance[corner] is None else capacitance[corner] * 1e-9

        def estimate(gmin, start, how=recovery_time, *extra):
            if gmin not in sweeps or farad is None or start is None:
                return None
            voltage, current = sweeps[gmin]
            try:
                if how is recovery_time:
                    return recovery_time(voltage, current, start, math.copysign(BAND_V, start), farad)
                return how(voltage, current, *start, *extra, farad)
            except MeasurementError as error:
                failures.append(f"{where}: {error}")
                return None

        lowest = min((gmin for gmin in sweeps if gmin is not None), default=None)
        start = None if level is None else -level
        power_up, power_up_low = estimate(None, start), estimate(lowest, start)
        step_figures = steps.get(corner) or {}
        sizes = sorted(value for name, value in step_figures.items()
                       if re.fullmatch(r"step_\w+_mv", name) and isinstance(value, float))
        largest = sizes[-1] if sizes else None
        positive_edge = edges.get(corner, [None, None])[1]
        dead = None
        if largest is not None and positive_edge is not None and largest > positive_edge:
            dead = estimate(None, (largest / 2e3, -largest / 2e3), time_to_difference, positive_edge / 1e3)
        half = None if largest is None else largest / 2e3
        cells = [seconds(power_up), seconds(power_up_low), seconds(estimate(None, half)),
                 seconds(estimate(None, None if half is None else -half)),
                 "failed" if dead is None else f"{seconds(dead)} ({number(largest)} mV step)"]
        corner_f_hp = f_hp.get(corner)
        tau = None
        if corner_f_hp is None:
            failures.append(f"{where}: values.csv of the ac run has no f_hp")
            cells += ["failed", "failed", "failed"]
        else:
            tau = 1 / (2 * math.pi * corner_f_hp)
            cells += [number(corner_f_hp), seconds(tau), seconds(tau * math.log(0.5 / BAND_V))]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

        sentences = []
        span = (power.get(corner) or {}).get("span_s")
        if power.get(corner) and power[corner].get("t_lead_p_s") == NOT_SETTLED and power_up is not None:
            sentences.append(f"the leads reach the 10 mV band {seconds(power_up)} after power-up "
                             f"({seconds(power_up_low)} at gmin 1e-17)")
        if dead is not None:
            sentences.append(f"after a {number(largest)} mV step the INA stays saturated for {seconds(dead)}, "
                             f"until the lead difference is back inside its {number(positive_edge, 3)} mV range")
        for name, value in step_figures.items():
            match = re.fullmatch(r"t_recover_(\w+)_s", name)
            if not match or value != NOT_SETTLED or tau is None:
                continue
            label = match.group(1)
            left = step_figures.get(f"recover_{label}_error_end_mv")
            if step_figures.get(f"ina_saturated_{label}") == 0 and isinstance(left, float):
                sentences.append(f"after the {number(step_figures.get(f'step_{label}_mv'))} mV step, which leaves "
                                 f"the INA linear, out is still {number(abs(left), 3)} mV from rest at the end of "
                                 f"the run and needs about {seconds(tau * math.log(abs(left) / (BAND_V * 1e3)))} more")
        error = (power.get(corner) or {}).get("out_error_end_mv")
        if power.get(corner) and power[corner].get("t_out_s") == NOT_SETTLED and tau is not None and isinstance(error, float):
            sentences.append(f"out, still {number(abs(error), 3)} mV from its level at the end of the power-up run, "
                             f"needs about {seconds(tau * math.log(abs(error) / (BAND_V * 1e3)))} more")
        if sentences:
            paragraphs.append(" ".join([f"At {corner}, {sentences[0]}."]
                                       + [sentence[0].upper() + sentence[1:] + "." for sentence in sentences[1:]]))
    lines.append("")
    if paragraphs:
        span_text = f" ({seconds(span)})" if isinstance(span, float) else ""
        lines += [f"Beyond the simulated span{span_text} these estimates stand in for the runs. "
                  + " ".join(paragraphs), ""]
    if limited:
        lines += ["The lead_bias element conducts only while the lead is above vcm05 (its source side then, with "
                  "V_SG equal to the voltage across it and its drain junction forward). Below vcm05 its V_GS is "
                  "zero and the junction is reversed, so the leads of a power-up, which start at 0 V, and the lead "
                  "that a step moves down return only through leakage. Where that leakage is set by gmin "
                  f"({', '.join(limited)}), every figure that rests on it is a lower bound.", ""]
    if tails is not None:
        lines += tails_section(tails, corners_transient, failures)
    lines += ["## Not run", "",
              "No mismatch sample and no crossing of the three corners was run on these benches. The estimates "
              "above and the model's tails rest on the same lead_bias element, so they are not independent checks "
              "of each other.", ""]
    if failures:
        lines += ["## Failed", ""] + [f"- {failure}" for failure in failures] + [""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")
    return failures


TAIL_COLUMNS = (("t_power_leads_s", "Leads after power-up"), ("t_step_50mv_leads_s", "Leads after a 50 mV step"),
                ("t_step_50mv_in_range_s", "INA input range after a 50 mV step"))


def tails_section(folder, corners, failures):
    """The power-up and step tails that measure.tails ran through the model."""
    lines = ["## Tails through the model", "",
             "The behavioural model (doc/notes/model.md) with the parameters of its bench at the same corner, "
             "including each lead's pseudo-resistor fitted to a sweep of one lead_bias element, runs the power-up "
             "and a 50 mV step for up to a century on a time axis scaled by 1e5 (`python3 -m measure.tails`). The "
             "leads start at 0 V for the power-up and from the operating point for the step, and a figure is the "
             "time until the node stays within 10 mV of its level, or the lead difference within the channel's DC "
             "input range. The model's output follows the lead difference alone, with no limit at the INA, so the "
             "output's own tail is left to the estimates above.", "",
             "| Corner | " + " | ".join(label for _, label in TAIL_COLUMNS) + " |",
             "|---|" + "---|" * len(TAIL_COLUMNS)]
    for corner in corners:
        path = Path(folder) / corner / "figures.txt"
        try:
            figures = read_figures(path, allow_not_settled=True)
        except MeasurementError as error:
            failures.append(f"tails at {corner}: {error}")
            lines.append(f"| {corner} | " + " | ".join("failed" for _ in TAIL_COLUMNS) + " |")
            continue
        cells = []
        for name, _ in TAIL_COLUMNS:
            value = figures.get(name)
            if value is None:
                failures.append(f"tails at {corner}: no value of {name}")
                cells.append("failed")
            elif value == NOT_SETTLED:
                left = figures.get(name.removeprefix("t_").removesuffix("_s") + "_error_end_mv")
                cells.append("not settled in a century" + (f", {number(left, 3)} mV left" if left is not None else ""))
            else:
                cells.append(seconds(value))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines + [""]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records")
    commands = parser.add_subparsers(dest="record", required=True)
    mismatch = commands.add_parser("mismatch")
    mismatch.add_argument("out")
    mismatch.add_argument("--config", required=True)
    mismatch.add_argument("--jobs", type=int, default=2, help="the -j that the signoff sim runs were given")
    mismatch.add_argument("--run", nargs=4, action="append", required=True,
                          metavar=("FOLDER", "BENCHES", "CORNER", "SAMPLES"))
    recovery = commands.add_parser("recovery")
    recovery.add_argument("out")
    recovery.add_argument("--transient", required=True)
    recovery.add_argument("--transient-corners", required=True)
    recovery.add_argument("--dc", required=True)
    recovery.add_argument("--ac", required=True)
    recovery.add_argument("--command", action="append", default=[])
    recovery.add_argument("--tails", help="the folder that python3 -m measure.tails wrote")
    options = parser.parse_args(arguments)

    try:
        if options.record == "mismatch":
            runs = [MismatchRun(Path(folder), benches.split(","), corner, int(samples))
                    for folder, benches, corner, samples in options.run]
            failures = write_mismatch(options.out, options.config, runs, options.jobs)
        else:
            failures = write_recovery(options.out, options.transient, options.dc, options.ac, options.command,
                                      options.transient_corners.split(","), options.tails)
    except (MeasurementError, OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"wrote {options.out}" + (f" with {len(failures)} failures" if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
