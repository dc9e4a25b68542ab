"""The spike-train record: the channel's behavioural model on a seeded CAP train, doc/records/record.md.

Run as `python3 -m measure.record` in the project root (make record). A parameter file, compiled
model or deck that is missing or incomplete stops it before anything is written. Once the run has
started, the record and its plot are written whatever fails, with every failure listed, and the
exit status is then 1.
"""

import argparse
import csv
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.signal import butter, sosfiltfilt, welch

from measure.rawfile import RawFileError, read_plot
from measure.waveform import MeasurementError, gain_phase

PARAMETERS = Path("build/model/run/spec/model/tt/parameters.json")
OSDI = Path("build/model/kapcuffamp.osdi")
RUN = Path("build/record")
DECK = Path("benches/record/record.sp")
RECORD = Path("doc/records/record.md")
IMAGE = Path("doc/images/record.png")
TRAIN_TOOL = "tools/spike_train.py"
TRAIN_NAME = "train.spice"
RAW_NAME = "record.raw"
PAPER = ('"A Single-Chip and Low Power CMOS Amplifier for Neural Signal Detection" '
         "(Chinese Journal of Semiconductors 27(8), 2006)")

REQUIRED = ("gain", "f_hp", "f_lp", "lp_order", "vn_white", "f_corner", "psrr_db", "vdd_nominal", "vout",
            "v_high", "v_low")
OPTIONAL = ("sharpness", "v_lead", "lead_is", "lead_slope", "lead_g")
SETTINGS = ("seed", "span_s", "step_s", "mains_v", "mains_hz", "drift_v")
CLASSES = ("small", "large")

VDD_V = 1.8
STEP_S = 10e-6
NOISE_STEP_S = 10e-6
DETECT_BAND_HZ = (300.0, 2000.0)
FILTER_ORDER = 4
THRESHOLD_SIGMA = 4.5
MAD_SCALE = 0.6745
MERGE_S = 2e-3
MATCH_S = 1e-3
DELAY_LIMIT_S = 0.5e-3
QUIET_S = 5e-3
EDGE_S = 20e-3
DENSITY_HZ = 1e3
COMPRESSION_DB = 1.0
LIMIT_BAND_V = 20e-3
HIT_FLOOR = {"small": 0.75, "large": 1.0}


class RecordError(Exception):
    pass


# inputs

def read_parameters(path):
    """Model parameters from the model bench's JSON file, checked against the model's names."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"parameter file {path} does not exist (make model writes it)")
    try:
        values = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"parameter file {path} is not JSON: {error}") from None
    if not isinstance(values, dict):
        raise RecordError(f"parameter file {path} holds no JSON object")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise RecordError(f"parameter file {path} lacks {', '.join(missing)}")
    unknown = [name for name in values if name not in REQUIRED + OPTIONAL + ("corner",)]
    if unknown:
        raise RecordError(f"parameter file {path} has keys that the model does not take: {', '.join(unknown)}")

    parameters = {}
    for name in REQUIRED + OPTIONAL:
        if name not in values:
            continue
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"parameter {name} in {path} is not a finite number: {value!r}")
        parameters[name] = float(value)
    if parameters["lp_order"] not in (1.0, 2.0, 3.0):
        raise RecordError(f"lp_order in {path} is {parameters['lp_order']:g}, not 1, 2 or 3")
    parameters["lp_order"] = int(parameters["lp_order"])
    for name in ("gain", "f_hp", "f_lp", "vn_white"):
        if parameters[name] <= 0:
            raise RecordError(f"parameter {name} in {path} must be positive")
    if parameters["f_corner"] < 0:
        raise RecordError(f"parameter f_corner in {path} is negative")
    return parameters


@dataclass
class Placed:
    index: int
    kind: str
    shape: str
    peak_time: float
    peak: float
    polarity: int
    duration: float


def read_events(path):
    """Events that tools/spike_train.py placed, from its CSV."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"event list {path} does not exist")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        events = [Placed(int(row["index"]), row["class"], row["shape"], float(row["peak_time_s"]),
                         float(row["peak_v"]), int(row["polarity"]), float(row["duration_s"])) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"event list {path} is garbled") from None
    if not events:
        raise RecordError(f"event list {path} holds no event")
    strange = sorted({event.kind for event in events} - set(CLASSES))
    if strange:
        raise RecordError(f"event list {path} has unknown classes {', '.join(strange)}")
    return events


def read_settings(path):
    """The `* name = value` lines at the head of the train's include."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"train {path} does not exist")
    settings = {}
    with path.open() as handle:
        if "tools/spike_train.py" not in handle.readline():
            raise RecordError(f"{path} was not written by tools/spike_train.py")
        for line in handle:
            if not line.startswith("*"):
                break
            name, _, value = line[1:].partition("=")
            try:
                settings[name.strip()] = float(value)
            except ValueError:
                raise RecordError(f"{path}: garbled setting line '{line.strip()}'") from None
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise RecordError(f"{path} lacks the settings {', '.join(missing)}")
    return settings


def events_path(train):
    train = Path(train)
    return train.with_name(train.stem + "_events.csv")


# run folder

def noise_amplitudes(vn_white, f_corner, step=NOISE_STEP_S):
    """trnoise's NA and NAMP (NALPHA = 1) for a density of vn_white * sqrt(1 + f_corner / f)."""
    return vn_white / math.sqrt(2 * step), vn_white * math.sqrt(math.pi * f_corner)


def parameters_include(parameters, source, span):
    white, flicker = noise_amplitudes(parameters["vn_white"], parameters["f_corner"])
    lines = [f"* generated by measure/record.py from {source}, do not edit", ".model kamp kapcuffamp"]
    for name in REQUIRED + OPTIONAL:
        if name in parameters:
            value = parameters[name]
            lines.append(f"+ {name}={value:d}" if isinstance(value, int) else f"+ {name}={value:.9g}")
    lines.append(f".param vdd={VDD_V:g} span={span:.9g} max_step={STEP_S:.9g}")
    lines.append(f".param noise_nt={NOISE_STEP_S:.9g} noise_na={white:.9g} noise_namp={flicker:.9g}")
    return "\n".join(lines) + "\n"


def spiceinit(osdi):
    return "\n".join(["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck",
                      f"osdi {Path(osdi).resolve()}"]) + "\n"


def run_ngspice(folder):
    """ngspice on record.sp in the run folder, with the folder's .spiceinit; return code and wall time."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(folder).resolve()))
    start = clock.monotonic()
    with (Path(folder) / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    return result.returncode, clock.monotonic() - start


def first_error(log):
    for line in Path(log).read_text(errors="replace").splitlines():
        if "error" in line.lower():
            return f": {line.strip()}"
    return ""


@dataclass
class Traces:
    time: np.ndarray
    train: np.ndarray
    noise: np.ndarray
    out: np.ndarray

    @property
    def rate(self):
        return 1.0 / (self.time[1] - self.time[0])


def load_traces(raw, span, step=STEP_S):
    """The run's waveforms on a uniform grid; a run that stopped short fails."""
    plot = read_plot(raw)
    time = np.asarray(plot["time"]).real
    if time.size < 2 or time[-1] < span - step / 2:
        end = time[-1] if time.size else 0.0
        raise RecordError(f"{raw} ends at {end:.6g} s, before the end of the {span:.6g} s train")
    grid = np.arange(int(round(span / step)) + 1) * step

    def resample(name):
        return np.interp(grid, time, np.asarray(plot[name]).real)

    train = resample("v(train)")
    return Traces(grid, train, resample("v(sp)") - 0.5 * train, resample("v(out)"))


# detection

def robust_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no samples to take a noise level from")
    return float(np.median(np.abs(values - np.median(values))) / MAD_SCALE)


def bandpass(values, rate, band=DETECT_BAND_HZ, order=FILTER_ORDER):
    """Zero-phase Butterworth band-pass, run forwards and backwards."""
    sections = butter(order, band, btype="bandpass", fs=rate, output="sos")
    return sosfiltfilt(sections, np.asarray(values, dtype=float))


@dataclass
class Detection:
    time: float
    peak: float


def detect(time, filtered, threshold, merge=MERGE_S):
    """One detection per group of samples beyond +/- threshold, groups closer than merge joined."""
    time = np.asarray(time, dtype=float)
    filtered = np.asarray(filtered, dtype=float)
    if time.shape != filtered.shape:
        raise MeasurementError("time and trace differ in length")
    if not threshold > 0:
        raise MeasurementError("detection threshold must be positive")
    above = np.flatnonzero(np.abs(filtered) > threshold)
    if above.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(time[above]) > merge)
    firsts = np.concatenate([[0], breaks + 1])
    lasts = np.concatenate([breaks, [above.size - 1]])
    detections = []
    for first, last in zip(firsts, lasts):
        group = np.arange(above[first], above[last] + 1)
        top = group[np.argmax(np.abs(filtered[group]))]
        detections.append(Detection(float(time[top]), float(abs(filtered[top]))))
    return detections


@dataclass
class Matching:
    pairs: list
    missed: list
    false: list


def match(event_times, detection_times, window=MATCH_S):
    """Pairs of (event, detection) indices within window, closest pairs first, each used once."""
    events = np.asarray(event_times, dtype=float)
    found = np.asarray(detection_times, dtype=float)
    order = np.argsort(found, kind="stable")
    ordered = found[order]
    candidates = []
    for index, moment in enumerate(events):
        low = np.searchsorted(ordered, moment - window, "left")
        high = np.searchsorted(ordered, moment + window, "right")
        candidates += [(abs(ordered[k] - moment), index, int(order[k])) for k in range(low, high)]
    candidates.sort()
    taken_events, taken_found, pairs = set(), set(), []
    for _, event, detection in candidates:
        if event in taken_events or detection in taken_found:
            continue
        taken_events.add(event)
        taken_found.add(detection)
        pairs.append((event, detection))
    return Matching(sorted(pairs),
                    [index for index in range(events.size) if index not in taken_events],
                    [index for index in range(found.size) if index not in taken_found])


def channel_delay(reference, response, rate, limit=DELAY_LIMIT_S):
    """Lag of response behind reference at their largest cross-correlation within +/- limit."""
    reference = np.asarray(reference, dtype=float)
    response = np.asarray(response, dtype=float)
    size = reference.size
    lags = np.arange(-int(limit * rate), int(limit * rate) + 1)
    scores = [np.dot(reference[max(0, -lag):size - max(0, lag)], response[max(0, lag):size - max(0, -lag)])
              for lag in lags]
    return float(lags[int(np.argmax(scores))] / rate)


def near(time, moments, half):
    """Samples within half of any of the moments."""
    mask = np.zeros(time.size, dtype=bool)
    step = time[1] - time[0]
    for moment in moments:
        low = max(0, int(np.floor((moment - half - time[0]) / step)))
        high = min(time.size, int(np.ceil((moment + half - time[0]) / step)) + 1)
        mask[low:high] = True
    return mask


# analysis

@dataclass
class ClassResult:
    kind: str
    placed: int
    hits: int
    false: int
    input_peak: float
    output_peak: float
    snr_db: float

    @property
    def misses(self):
        return self.placed - self.hits

    @property
    def passed(self):
        return self.placed > 0 and self.hits >= HIT_FLOOR[self.kind] * self.placed


@dataclass
class Analysis:
    classes: list
    sigma: float
    threshold: float
    noise_rms: float
    delay: float
    detections: list
    matching: Matching
    output_peaks: np.ndarray
    filtered: np.ndarray
    reference: np.ndarray
    density: float = None
    density_model: float = None
    event_gain_db: float = None
    mains_gain_db: float = None
    out_low: float = None
    out_high: float = None
    limited_share: float = None
    compression_db: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def excursion(values):
    """Largest deviation from the straight line through the first and last sample."""
    line = np.linspace(values[0], values[-1], values.size)
    return float(np.max(np.abs(values - line)))


def analyse(traces, events, parameters, settings):
    time, rate, gain = traces.time, traces.rate, parameters["gain"]
    span = time[-1]
    filtered = bandpass(traces.out, rate)
    reference = bandpass(traces.train, rate) * gain
    delay = channel_delay(reference, filtered, rate)

    # threshold from the whole output, blind to where the events are
    inside = (time >= EDGE_S) & (time <= span - EDGE_S)
    sigma = robust_sigma(filtered[inside])
    threshold = THRESHOLD_SIGMA * sigma
    detections = [found for found in detect(time, filtered, threshold)
                  if EDGE_S <= found.time <= span - EDGE_S]
    peaks = np.array([event.peak_time for event in events]) + delay
    matching = match(peaks, [found.time for found in detections])

    quiet = inside & ~near(time, peaks, QUIET_S)
    if np.count_nonzero(quiet) < 1000:
        raise MeasurementError("too few noise-only samples between the events")
    noise_rms = float(np.sqrt(np.mean(filtered[quiet] ** 2)))
    if not noise_rms > 0:
        raise MeasurementError("the output holds no noise between the events")
    output_peaks = np.array([np.max(np.abs(filtered[near(time, [moment], MATCH_S)])) for moment in peaks])

    # a false detection takes the class whose median event peak is nearer in log
    medians = {kind: float(np.median([output_peaks[i] for i, event in enumerate(events) if event.kind == kind]))
               for kind in CLASSES if any(event.kind == kind for event in events)}
    boundary = math.sqrt(medians["small"] * medians["large"]) if len(medians) == 2 else None
    hit_events = {event for event, _ in matching.pairs}
    classes = []
    for kind in CLASSES:
        members = [i for i, event in enumerate(events) if event.kind == kind]
        if not members:
            continue
        false = sum(1 for j in matching.false
                    if boundary is None or (detections[j].peak >= boundary) == (kind == "large"))
        peak = medians[kind]
        classes.append(ClassResult(kind, len(members), sum(1 for i in members if i in hit_events), false,
                                   float(np.median([events[i].peak for i in members])), peak,
                                   20 * math.log10(peak / noise_rms)))

    result = Analysis(classes, sigma, threshold, noise_rms, delay, detections, matching, output_peaks,
                      filtered, reference)
    for row in classes:
        if not row.passed:
            result.failures.append(f"{row.kind} events: {row.hits} of {row.placed} found, "
                                   f"fewer than {HIT_FLOOR[row.kind]:.0%}")

    frequency, spectrum = welch(traces.noise, fs=rate, nperseg=2 ** 14)
    band = (frequency > DENSITY_HZ / 1.25) & (frequency < DENSITY_HZ * 1.25)
    result.density = float(np.sqrt(np.mean(spectrum[band])))
    result.density_model = parameters["vn_white"] * math.sqrt(1 + parameters["f_corner"] / DENSITY_HZ)

    small = near(time, [moment for moment, event in zip(peaks, events) if event.kind == "small"], 2 * MATCH_S)
    shift = int(round(delay * rate))
    response = np.roll(filtered, -shift)
    power = np.sum(reference[small] ** 2)
    if power > 0:
        result.event_gain_db = 20 * math.log10(abs(np.sum(reference[small] * response[small]) / power) * gain)

    if settings["mains_v"] > 0:
        cycles = int(0.75 * span * settings["mains_hz"])
        try:
            result.mains_gain_db, _ = gain_phase(time, traces.out, traces.train, settings["mains_hz"], cycles)
        except MeasurementError as error:
            result.failures.append(f"50 Hz gain: {error}")
    result.out_low = float(np.min(traces.out))
    result.out_high = float(np.max(traces.out))
    limited = (traces.out >= parameters["v_high"] - LIMIT_BAND_V) | (traces.out <= parameters["v_low"] + LIMIT_BAND_V)
    result.limited_share = float(np.mean(limited))

    for moment, event in zip(peaks, events):
        if event.kind != "large":
            continue
        window = near(time, [moment], 2 * MATCH_S)
        linear = excursion(gain * traces.train[window])
        result.compression_db.append(20 * math.log10(excursion(traces.out[window]) / linear))
    return result


# plot

def envelope(time, values, bins=1200):
    usable = values.size // bins * bins
    blocks = values[:usable].reshape(bins, -1)
    centres = time[:usable].reshape(bins, -1).mean(axis=1)
    return centres, blocks.min(axis=1), blocks.max(axis=1)


def plot_record(path, traces, events, analysis, parameters):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(7.5, 7.0), dpi=90)
    centres, low, high = envelope(traces.time, traces.train * 1e3)
    axes[0].fill_between(centres, low, high, color="tab:blue", linewidth=0.6)
    axes[0].set_ylabel("input (mV)")
    axes[0].set_title("Differential input, with noise left out")

    centres, low, high = envelope(traces.time, traces.out)
    axes[1].fill_between(centres, low, high, color="tab:green", linewidth=0.6)
    for level in (parameters["v_high"], parameters["v_low"]):
        axes[1].axhline(level, color="grey", linestyle="--", linewidth=0.8)
    hits = {event for event, _ in analysis.matching.pairs}
    for index, event in enumerate(events):
        axes[1].plot(event.peak_time, parameters["v_high"] + 0.08, "v" if index in hits else "x",
                     color="black" if index in hits else "red", markersize=3)
    axes[1].set_ylabel("out (V)")
    axes[1].set_xlabel("time (s)")
    axes[1].set_title("Output, events found (black) and missed (red)")

    small = [index for index, event in enumerate(events) if event.kind == "small"]
    chosen = next((index for index in small if index in hits), small[0] if small else 0)
    moment = events[chosen].peak_time + analysis.delay
    window = near(traces.time, [moment], 4e-3)
    offset = (traces.time[window] - moment) * 1e3
    axes[2].plot(offset, analysis.filtered[window] * 1e3, color="tab:green", linewidth=0.9,
                 label="out, band-passed")
    axes[2].plot(offset, analysis.reference[window] * 1e3, color="tab:blue", linewidth=0.9,
                 label="input x gain, band-passed")
    for level in (analysis.threshold, -analysis.threshold):
        axes[2].axhline(level * 1e3, color="grey", linestyle=":", linewidth=0.8)
    axes[2].set_xlabel("time from the event's peak (ms)")
    axes[2].set_ylabel("mV")
    axes[2].set_title(f"Event {events[chosen].index}: {events[chosen].peak * 1e6:.1f} uV {events[chosen].shape}, "
                      "threshold dotted")
    axes[2].legend(loc="upper right", fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# record

def number(value, digits=4):
    return "failed" if value is None else f"{value:.{digits}g}"


def volts(value):
    return f"{value * 1e6:.3g} uV" if abs(value) < 1e-3 else f"{value * 1e3:.3g} mV"


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except OSError:
        return None
    match = re.search(r"ngspice-\S+", result.stdout)
    return match.group(0) if match else None


def write_record(out, image, parameters_file, parameters, commands, train, settings, events, analysis,
                 seconds, failures, version=None):
    span = settings.get("span_s") if settings else None
    lines = ["# Spike-train record", "",
             "The channel's behavioural model (model/kapcuffamp.va, compiled by OpenVAF and loaded into ngspice "
             "as an OSDI device) records a seeded train of compound action potentials (CAPs). The train drives "
             "the electrode networks of the channel benches (1 kOhm and 100 nF on each lead), the supply is "
             f"{VDD_V:g} V and the output is loaded with 5 pF. Events are detected in the band-passed output and "
             "matched to the events that were placed.", "",
             "Generated by measure/record.py, which `make record` runs, from the behavioural model and not "
             f"from the transistors, with the model parameters of {parameters_file}. These commands ran:", ""]
    lines += [f"    {command}" for command in commands] + [""]
    if seconds is not None:
        lines += [f"The transient took {seconds:.1f} s of wall time on one thread.", ""]

    lines += ["## Model parameters", "", "| Parameter | Value |", "|---|---|"]
    for name in REQUIRED + OPTIONAL:
        value = parameters.get(name)
        lines.append(f"| {name} | {'model default' if value is None else f'{value:.6g}'} |")
    lines.append("")

    lines += ["## Stimulus", ""]
    if settings and events:
        counts = {kind: [event for event in events if event.kind == kind] for kind in CLASSES}
        ranges = {kind: (min(e.peak for e in group), max(e.peak for e in group)) for kind, group in counts.items()
                  if group}
        sizes = " and ".join(f"{len(counts[kind])} {kind} ones of {volts(ranges[kind][0])} to "
                             f"{volts(ranges[kind][1])} peak" for kind in CLASSES if counts[kind])
        durations = [event.duration for event in events]
        peaks = np.sort([event.peak_time for event in events])
        spacing = float(np.min(np.diff(peaks))) if len(events) > 1 else span
        white, flicker = noise_amplitudes(parameters["vn_white"], parameters["f_corner"])
        lines += [f"The train from tools/spike_train.py (seed {settings['seed']:.0f}) lasts {span:g} s and "
                  f"holds {len(events)} events at least {spacing * 1e3:.3g} ms apart: {sizes}. These follow the "
                  f"nerve-signal amplitudes of about 10 uV, sometimes near 1 mV, that section 2 of {PAPER}, on the design of the detection system, gives. "
                  "Each event is a biphasic or triphasic wave (the first or second derivative of a Gaussian) of "
                  f"{min(durations) * 1e3:.2g} to {max(durations) * 1e3:.2g} ms with either polarity. The train is "
                  "applied between the leads, half on each with opposite signs, together with a "
                  f"{settings['mains_hz']:g} Hz sine of {settings['mains_v'] * 1e3:g} mV peak and a slow drift of "
                  f"at most {settings['drift_v'] * 1e3:g} mV. Its events are listed in "
                  f"{events_path(train)}.", "",
                  "The model's own noise sources are silent in a transient, so the input-referred noise is a "
                  "trnoise source in series with the p lead, with NT = "
                  f"{NOISE_STEP_S * 1e6:g} us, NA = {white * 1e6:.4g} uV for the white part and NALPHA = 1, "
                  f"NAMP = {flicker * 1e9:.4g} nV for the 1/f part. These give vn_white * sqrt(1 + f_corner / f), "
                  "because ngspice's 1/f sequence has the density NAMP^2 / (pi f). trnoise does not repeat under "
                  f"`.options seed` or `setseed` in {version or 'the ngspice that ran'}, so the noise waveform is "
                  "not repeatable and the counts below can move by a few events from run to run.", ""]
    else:
        lines += ["No train was generated.", ""]

    lines += ["## Results", ""]
    if analysis is None:
        lines += ["No results, because the run failed (see Failed).", ""]
    else:
        lines += ["| Class | Placed | Found | Missed | False detections | Floor | Input peak, median (uV) | "
                  "Output peak in the detection band, median (mV) | SNR (dB) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in analysis.classes:
            lines.append(f"| {row.kind} | {row.placed} | {row.hits} | {row.misses} | {row.false} | "
                         f"{HIT_FLOOR[row.kind]:.0%} | {row.input_peak * 1e6:.4g} | {row.output_peak * 1e3:.4g} | "
                         f"{row.snr_db:.1f} |")
        gain = parameters["gain"]
        worst = min(analysis.compression_db) if analysis.compression_db else None
        compressed = sum(1 for value in analysis.compression_db if value <= -COMPRESSION_DB)
        lines += ["", "| Figure | Value |", "|---|---|",
                  f"| Noise in the detection band, output (mV rms) | {analysis.noise_rms * 1e3:.4g} |",
                  f"| Noise in the detection band, input-referred (uV rms) | {analysis.noise_rms / gain * 1e6:.4g} |",
                  f"| Detection threshold, output (mV) | {analysis.threshold * 1e3:.4g} |",
                  f"| Channel delay from the cross-correlation (us) | {analysis.delay * 1e6:.3g} |",
                  f"| Injected noise density at {DENSITY_HZ / 1e3:g} kHz (nV/sqrt(Hz)) | "
                  f"{number(analysis.density and analysis.density * 1e9)} against "
                  f"{analysis.density_model * 1e9:.4g} from the parameters |",
                  f"| Gain on the small events in the detection band (dB) | {number(analysis.event_gain_db)} against "
                  f"{20 * math.log10(gain):.4g} from the parameters |",
                  f"| Gain at {settings['mains_hz']:g} Hz (dB) | {number(analysis.mains_gain_db)} |",
                  f"| Output range (V) | {analysis.out_low:.4g} to {analysis.out_high:.4g}, limits "
                  f"{parameters['v_low']:.4g} and {parameters['v_high']:.4g} |",
                  f"| Time within {LIMIT_BAND_V * 1e3:g} mV of an output limit (%) | "
                  f"{analysis.limited_share * 100:.2g} |",
                  f"| Large events compressed by {COMPRESSION_DB:g} dB or more | {compressed} of "
                  f"{len(analysis.compression_db)}, worst {number(worst, 3)} dB |", ""]

        sentences = []
        if analysis.mains_gain_db is not None:
            shortfall = 20 * math.log10(gain) - analysis.mains_gain_db
            sentences.append(f"The {settings['mains_hz']:g} Hz term reaches the output with "
                             f"{analysis.mains_gain_db:.1f} dB of gain against {20 * math.log10(gain):.1f} dB in "
                             f"the band, with the model's high-pass corner at f_hp = {parameters['f_hp']:.3g} Hz.")
            if shortfall < 3:
                sentences.append("The channel passes the term and the drift, and only the detection filter "
                                 "removes them.")
        if analysis.limited_share > 0.01:
            sentences.append(f"The output lies within {LIMIT_BAND_V * 1e3:g} mV of v_high or v_low for "
                             f"{analysis.limited_share:.0%} of the run, and an event that arrives then is lost.")
        if compressed:
            sentences.append("The large events drive the output into the model's soft limits at v_high and v_low, so "
                             "their output peaks and SNR are compressed. The model's limiter has no memory and "
                             "shows no recovery time after such an event.")
        if sentences:
            lines += [" ".join(sentences), ""]

    lines += ["## Detection", "",
              f"The output is band-passed from {DETECT_BAND_HZ[0]:g} Hz to {DETECT_BAND_HZ[1] / 1e3:g} kHz "
              f"(Butterworth, order {FILTER_ORDER}, run forwards and backwards), the band of a 1 to 2 ms CAP. "
              f"The threshold is {THRESHOLD_SIGMA:g} times the robust sigma (median absolute deviation / "
              f"{MAD_SCALE}) of the whole filtered output, without {EDGE_S * 1e3:g} ms at each end. Samples beyond "
              f"the threshold of either sign form one detection while they are less than {MERGE_S * 1e3:g} ms "
              "apart, at the sample of largest magnitude. A detection matches a placed event when it lies within "
              f"{MATCH_S * 1e3:g} ms of the event's peak plus the channel delay. Closest pairs are matched first, "
              "and every event and detection is used once. A detection left over is false, and it is counted in "
              "the class whose median output peak is nearer to its own on a log scale.", "",
              f"An event's output peak is the largest magnitude of the filtered output within {MATCH_S * 1e3:g} ms "
              "of its delayed peak. The noise is the rms of the filtered output more than "
              f"{QUIET_S * 1e3:g} ms from every event. The SNR of a class is 20 log10 of its median output peak "
              "over that noise. A class passes when the share of its events found reaches its floor.", ""]
    if failures:
        lines += ["## Failed", ""] + [f"- {failure}" for failure in failures] + [""]
    if image is not None:
        link = os.path.relpath(image, Path(out).parent)
        lines += [f"![Input, output and one small event]({link})", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")


# command

def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.record")
    parser.add_argument("--parameters", default=str(PARAMETERS), help="model parameters from the model bench")
    parser.add_argument("--osdi", default=str(OSDI), help="the model compiled by openvaf")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--run", default=str(RUN), help="run folder")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--image", default=str(IMAGE))
    parser.add_argument("--mains-v", type=float,
                        help="50 Hz amplitude of the train (V), tools/spike_train.py's own by default")
    options = parser.parse_args(arguments)

    try:
        parameters = read_parameters(options.parameters)
        for path, what in ((options.osdi, "compiled model"), (options.deck, "deck")):
            if not Path(path).is_file():
                raise RecordError(f"{what} {path} does not exist")
        if shutil.which("ngspice") is None:
            raise RecordError("ngspice is not on PATH")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    run = Path(options.run)
    run.mkdir(parents=True, exist_ok=True)
    train = run / TRAIN_NAME
    for stale in (run / RAW_NAME, run / "run.log", train, events_path(train)):
        stale.unlink(missing_ok=True)
    train_command = [TRAIN_TOOL, str(train)]
    if options.mains_v is not None:
        train_command += ["--mains-v", f"{options.mains_v:g}"]
    commands = [" ".join(["python3 -m measure.record", shlex.join(arguments)]).strip(),
                "python3 " + shlex.join(train_command),
                f"cd {shlex.quote(str(run))} && SPICE_USERINIT_DIR=$PWD ngspice -b record.sp"]

    failures, settings, events, analysis, seconds, image = [], None, None, None, None, None
    try:
        result = subprocess.run([sys.executable] + train_command, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"tools/spike_train.py failed: {result.stderr.strip()}")
        print(result.stdout.strip())
        settings = read_settings(train)
        events = read_events(events_path(train))

        (run / ".spiceinit").write_text(spiceinit(options.osdi))
        (run / "parameters.spice").write_text(parameters_include(parameters, options.parameters,
                                                                 settings["span_s"]))
        shutil.copyfile(options.deck, run / "record.sp")
        code, elapsed = run_ngspice(run)
        if code != 0:
            raise RecordError(f"ngspice exited with status {code}{first_error(run / 'run.log')} "
                              f"(see {run / 'run.log'})")
        seconds = elapsed
        traces = load_traces(run / RAW_NAME, settings["span_s"])
        analysis = analyse(traces, events, parameters, settings)
        failures += analysis.failures
        plot_record(options.image, traces, events, analysis, parameters)
        image = options.image
    except (RecordError, RawFileError, MeasurementError, OSError, ValueError) as error:
        failures.append(str(error))

    write_record(options.record, image, options.parameters, parameters, commands, train, settings,
                 events, analysis, seconds, failures, ngspice_version())
    if analysis is not None:
        for row in analysis.classes:
            print(f"{row.kind}: {row.hits} of {row.placed} found, {row.misses} missed, {row.false} false, "
                  f"SNR {row.snr_db:.1f} dB")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"wrote {options.record}" + (f" with {len(failures)} failures" if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
