"""Seeded train of compound action potentials for the record bench, as an ngspice include.

Run from the project root as `python3 tools/spike_train.py OUT.spice`. The include defines node
train, the differential drive of the leads against ground: the events and a slow electrode drift
as one PWL source in series with a 50 Hz sine. The events and their amplitudes are written to
OUT_events.csv beside it.

Most events are about 10 uV at their peak and a few are near 1 mV, the nerve-signal amplitudes
given in section 2 (design of the detection system) of "A Single-Chip and Low Power CMOS
Amplifier for Neural Signal Detection" (Chinese Journal of Semiconductors 27(8), 2006).
"""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TRAIN_SEED = 1729

SPAN_S = 4.0
STEP_US = 20
DRIFT_STEP_US = 5000
# every PWL point but the first sits 5 us off the 10 us grid of the record bench's trnoise breakpoints,
# because two breakpoints a rounding error apart stall ngspice's time step
OFFSET_US = 5
EDGE_S = 50e-3
GAP_S = 25e-3

SMALL_COUNT = 96
LARGE_COUNT = 8
SMALL_PEAK_V = 10e-6
LARGE_PEAK_V = 1e-3
PEAK_SPREAD = 0.2
DURATION_S = (1e-3, 2e-3)

MAINS_V = 0.2e-3
MAINS_HZ = 50.0
DRIFT_V = 0.1e-3
DRIFT_SMOOTHING_S = 0.2

SHAPES = ("biphasic", "triphasic")
CLASSES = ("small", "large")
SETTINGS = ("seed", "span_s", "step_s", "mains_v", "mains_hz", "drift_v")


@dataclass
class Event:
    index: int
    kind: str
    shape: str
    centre: float
    peak_time: float
    peak: float
    polarity: int
    duration: float


def waveform(shape, duration, time):
    """Unit-peak CAP shape around zero: a Gaussian's derivative or its second derivative."""
    sigma = duration / 6
    x = time / sigma
    if shape == "biphasic":
        wave = -x * np.exp(-x * x / 2)
    else:
        wave = (1 - x * x) * np.exp(-x * x / 2)
    return wave / np.max(np.abs(wave))


def support(duration):
    """Half width beyond which the shape is below 1e-4 of its peak."""
    return 5 * duration / 6


def place_times(rng, count, span=SPAN_S, edge=EDGE_S, gap=GAP_S):
    """Uniform event centres at least gap apart, edge clear of both ends."""
    free = span - 2 * edge - (count - 1) * gap
    if free <= 0:
        raise ValueError(f"{count} events {gap * 1e3:g} ms apart do not fit in {span:g} s")
    offsets = np.sort(rng.uniform(0, free, count))
    return edge + offsets + gap * np.arange(count)


def make_events(seed=TRAIN_SEED, small=SMALL_COUNT, large=LARGE_COUNT, span=SPAN_S):
    rng = np.random.default_rng(seed)
    centres = place_times(rng, small + large, span)
    kinds = np.array(["small"] * small + ["large"] * large)
    rng.shuffle(kinds)
    events = []
    for index, (centre, kind) in enumerate(zip(centres, kinds)):
        nominal = SMALL_PEAK_V if kind == "small" else LARGE_PEAK_V
        peak = nominal * rng.uniform(1 - PEAK_SPREAD, 1 + PEAK_SPREAD)
        shape = SHAPES[rng.integers(len(SHAPES))]
        polarity = int(rng.choice([-1, 1]))
        duration = rng.uniform(*DURATION_S)

        centre = (OFFSET_US + STEP_US * round((centre * 1e6 - OFFSET_US) / STEP_US)) * 1e-6

        # the peak of the rendered shape, on a fine grid
        local = np.linspace(-support(duration), support(duration), 2001)
        wave = waveform(shape, duration, local)
        peak_time = centre + local[np.argmax(np.abs(wave))]
        events.append(Event(index, str(kind), shape, float(centre), float(peak_time), float(peak),
                            polarity, float(duration)))
    return events


def microseconds(seconds):
    return int(round(seconds * 1e6))


def drift(rng, span=SPAN_S, amplitude=DRIFT_V, step=DRIFT_STEP_US):
    """Knots (us) of a smoothed random walk from zero, scaled to amplitude at its largest."""
    end = microseconds(span)
    knots = np.concatenate([[0], np.arange(step, end, step) + OFFSET_US, [end + OFFSET_US]])
    walk = np.cumsum(rng.normal(size=knots.size))
    width = microseconds(DRIFT_SMOOTHING_S) // step
    smooth = np.convolve(walk, np.ones(width) / width, mode="same")
    smooth -= smooth[0]
    largest = np.max(np.abs(smooth))
    if largest > 0:
        smooth *= amplitude / largest
    return knots, smooth


def render(events, knots, levels, step=STEP_US):
    """PWL points (us, V): the drift knots, plus a fine grid across every event."""
    stamps = [knots]
    for event in events:
        reach = int(np.ceil(support(event.duration) * 1e6 / step))
        stamps.append(microseconds(event.centre) + step * np.arange(-reach, reach + 1))
    stamps = np.unique(np.concatenate(stamps))
    stamps = stamps[(stamps >= 0) & (stamps <= knots[-1])]
    time = stamps * 1e-6
    value = np.interp(stamps, knots, levels)
    for event in events:
        half = support(event.duration)
        inside = np.abs(time - event.centre) <= half
        value[inside] += event.polarity * event.peak * waveform(event.shape, event.duration,
                                                                time[inside] - event.centre)
    return stamps, value


def seed_text(seed):
    return f"seed {seed}" + (" (TRAIN_SEED)" if seed == TRAIN_SEED else "")


def write_include(path, stamps, value, settings):
    lines = [f"* generated by tools/spike_train.py with {seed_text(settings['seed'])}, do not edit"]
    lines += [f"* {name} = {settings[name]:.9g}" for name in SETTINGS]

    # the sine is a source of its own, because a sampled sine in a sparse PWL would put
    # interpolation images into the band
    lines.append(f"vmains mains 0 dc 0 sin(0 {settings['mains_v']:.9g} {settings['mains_hz']:.9g})")
    lines.append("vtrain train mains pwl")
    lines += [f"+ {stamp // 1000000}.{stamp % 1000000:06d} {level:.6e}" for stamp, level in zip(stamps, value)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_events(path, events):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "class", "shape", "centre_s", "peak_time_s", "peak_v", "polarity",
                         "duration_s"])
        for event in events:
            writer.writerow([event.index, event.kind, event.shape, f"{event.centre:.9g}",
                             f"{event.peak_time:.9g}", f"{event.peak:.6e}", event.polarity,
                             f"{event.duration:.6e}"])


def events_path(include):
    include = Path(include)
    return include.with_name(include.stem + "_events.csv")


def generate(out, seed=TRAIN_SEED, mains_v=MAINS_V, drift_v=DRIFT_V):
    events = make_events(seed)
    knots, levels = drift(np.random.default_rng([seed, 1]), amplitude=drift_v)
    stamps, value = render(events, knots, levels)
    settings = {"seed": seed, "span_s": SPAN_S, "step_s": STEP_US * 1e-6, "mains_v": mains_v,
                "mains_hz": MAINS_HZ, "drift_v": drift_v}
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    write_include(out, stamps, value, settings)
    write_events(events_path(out), events)
    return events, stamps.size


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 tools/spike_train.py")
    parser.add_argument("out", help="include to write, for example build/record/train.spice")
    parser.add_argument("--seed", type=int, default=TRAIN_SEED)
    parser.add_argument("--mains-v", type=float, default=MAINS_V, help="50 Hz amplitude, differential (V)")
    parser.add_argument("--drift-v", type=float, default=DRIFT_V, help="largest drift, differential (V)")
    options = parser.parse_args(arguments)
    print(f"generated by tools/spike_train.py with {seed_text(options.seed)}")
    events, points = generate(options.out, options.seed, options.mains_v, options.drift_v)
    counts = ", ".join(f"{sum(event.kind == kind for event in events)} {kind}" for kind in CLASSES)
    print(f"wrote {options.out} ({points} PWL points) and {events_path(options.out)} ({counts} events)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
