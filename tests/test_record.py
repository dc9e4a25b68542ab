import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError
from measure.record import (MATCH_S, RecordError, THRESHOLD_SIGMA, bandpass, channel_delay, detect, events_path,
                            load_traces, match, noise_amplitudes, parameters_include, read_events, read_parameters,
                            read_settings, robust_sigma)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "record"
RATE = 100e3


def load_train_tool():
    spec = importlib.util.spec_from_file_location("spike_train", ROOT / "tools" / "spike_train.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


spike_train = load_train_tool()


def pwl_points(path):
    rows = [line.split()[1:] for line in Path(path).read_text().splitlines() if line.startswith("+")]
    return np.array(rows, dtype=float).T


# train

def test_train_repeats_with_its_seed(tmp_path):
    first, second, other = (tmp_path / name / "train.spice" for name in "abc")
    spike_train.generate(first)
    spike_train.generate(second)
    spike_train.generate(other, seed=spike_train.TRAIN_SEED + 1)
    assert first.read_bytes() == second.read_bytes()
    assert events_path(first).read_bytes() == events_path(second).read_bytes()
    assert first.read_bytes() != other.read_bytes()
    assert f"seed {spike_train.TRAIN_SEED} (TRAIN_SEED)" in first.read_text().splitlines()[0]


def test_train_places_requested_amplitudes(tmp_path):
    train = tmp_path / "train.spice"
    spike_train.generate(train, mains_v=0.0, drift_v=0.0)
    events = read_events(events_path(train))
    small = [event for event in events if event.kind == "small"]
    large = [event for event in events if event.kind == "large"]
    assert len(small) == spike_train.SMALL_COUNT and len(large) == spike_train.LARGE_COUNT
    spread = spike_train.PEAK_SPREAD
    assert all(abs(event.peak / 10e-6 - 1) <= spread for event in small)
    assert all(abs(event.peak / 1e-3 - 1) <= spread for event in large)
    peaks = np.sort([event.peak_time for event in events])
    assert np.min(np.diff(peaks)) > 20e-3

    # the rendered PWL reaches each placed peak with its sign
    time, value = pwl_points(train)
    for event in events:
        window = np.abs(time - event.peak_time) <= 0.2e-3
        reached = value[window][np.argmax(np.abs(value[window]))]
        assert reached == pytest.approx(event.polarity * event.peak, rel=0.05)


def test_train_points_stay_off_the_noise_grid(tmp_path):
    train = tmp_path / "train.spice"
    spike_train.generate(train)
    time, _ = pwl_points(train)
    assert np.all(np.diff(time) > 0)
    stamps = np.round(time[1:] * 1e6).astype(int)
    assert np.all(stamps % 10 == spike_train.OFFSET_US)
    settings = read_settings(train)
    assert settings["seed"] == spike_train.TRAIN_SEED
    assert settings["span_s"] == spike_train.SPAN_S


def test_foreign_train_fails(tmp_path):
    train = tmp_path / "train.spice"
    train.write_text("* some include\nvtrain train 0 pwl\n+ 0 0\n")
    with pytest.raises(RecordError, match="not written by tools/spike_train.py"):
        read_settings(train)


# detection

def cap(time, centre, peak, duration=1.5e-3):
    x = (time - centre) / (duration / 6)
    wave = (1 - x * x) * np.exp(-x * x / 2)
    return peak * wave


def noisy_trace(event_peak, seed=5):
    time = np.arange(int(0.5 * RATE)) / RATE
    noise = np.random.default_rng(seed).normal(scale=1.0, size=time.size)
    return time, noise + cap(time, 0.25, event_peak)


def test_detection_finds_a_known_event():
    time, trace = noisy_trace(event_peak=1.0)
    filtered = bandpass(trace * 10, RATE)
    threshold = THRESHOLD_SIGMA * robust_sigma(filtered)
    found = detect(time, filtered, threshold)
    result = match([0.25], [detection.time for detection in found])
    assert result.pairs and not result.missed
    assert abs(found[result.pairs[0][1]].time - 0.25) < 0.3e-3


def test_detection_misses_a_removed_event():
    time, trace = noisy_trace(event_peak=0.0)
    filtered = bandpass(trace * 10, RATE)
    threshold = THRESHOLD_SIGMA * robust_sigma(filtered)
    found = detect(time, filtered, threshold)
    result = match([0.25], [detection.time for detection in found])
    assert result.missed == [0]
    assert not result.pairs


def test_close_crossings_are_one_detection():
    time = np.arange(2000) / RATE
    trace = np.zeros_like(time)
    trace[[500, 520, 560]] = [3.0, -5.0, 2.5]
    trace[1500] = 4.0
    found = detect(time, trace, 2.0)
    assert [round(detection.time * RATE) for detection in found] == [520, 1500]
    assert found[0].peak == 5.0


def test_matching_in_both_orders():
    events = [0.10, 0.20, 0.30, 0.40]
    detections = [0.2004, 0.0995, 0.35, 0.3008]
    forward = match(events, detections)
    backward = match(events[::-1], detections[::-1])

    def times(result, placed, found):
        return sorted((placed[event], found[detection]) for event, detection in result.pairs)

    assert times(forward, events, detections) == times(backward, events[::-1], detections[::-1])
    assert times(forward, events, detections) == [(0.10, 0.0995), (0.20, 0.2004), (0.30, 0.3008)]
    assert [events[index] for index in forward.missed] == [0.40]
    assert [detections[index] for index in forward.false] == [0.35]


def test_closest_detection_wins():
    result = match([0.100, 0.1015], [0.1012], window=MATCH_S)
    assert result.pairs == [(1, 0)]
    assert result.missed == [0]


def test_delay_is_recovered():
    rng = np.random.default_rng(3)
    reference = bandpass(rng.normal(size=20000), RATE)
    response = np.roll(reference, 3) * 1000
    assert channel_delay(reference, response, RATE) == pytest.approx(3 / RATE)


# parameters

def test_parameters_are_read():
    parameters = read_parameters(CASES / "parameters.json")
    assert parameters["gain"] == 1008 and parameters["lp_order"] == 2
    assert "corner" not in parameters and "v_lead" not in parameters
    include = parameters_include(parameters, CASES / "parameters.json", 4.0)
    assert ".model kamp kapcuffamp" in include
    assert "+ lp_order=2" in include and "+ sharpness=8" in include
    white, flicker = noise_amplitudes(37e-9, 100)
    assert white == pytest.approx(37e-9 * math.sqrt(1 / (2 * 10e-6)))
    assert f"noise_na={white:.9g}" in include and f"noise_namp={flicker:.9g}" in include


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RecordError, match="does not exist"):
        read_parameters(tmp_path / "parameters.json")


@pytest.mark.parametrize("change, message", [({"vn_white": None}, "lacks vn_white"),
                                             ({"gain": "high"}, "not a finite number"),
                                             ({"lp_order": 4}, "not 1, 2 or 3"),
                                             ({"gain_db": 60}, "does not take: gain_db")])
def test_bad_parameter_file_fails(tmp_path, change, message):
    values = json.loads((CASES / "parameters.json").read_text())
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(RecordError, match=message):
        read_parameters(path)


# raw files

def write_raw(path, time, points=None):
    columns = np.column_stack([time, np.zeros_like(time), np.zeros_like(time), 0.6 + np.zeros_like(time)])
    header = ["Title: record test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: 4", f"No. Points: {points or time.size}", "Variables:", "\t0\ttime\ttime",
              "\t1\tv(train)\tvoltage", "\t2\tv(sp)\tvoltage", "\t3\tv(out)\tvoltage", "Binary:", ""]
    path.write_bytes("\n".join(header).encode() + columns.astype("<f8").tobytes())


def test_complete_raw_is_read(tmp_path):
    raw = tmp_path / "record.raw"
    write_raw(raw, np.arange(1001) * 10e-6)
    traces = load_traces(raw, 10e-3)
    assert traces.time.size == 1001 and traces.rate == pytest.approx(RATE)
    assert np.all(traces.out == 0.6)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="does not exist"):
        load_traces(tmp_path / "record.raw", 10e-3)


def test_truncated_raw_fails(tmp_path):
    raw = tmp_path / "record.raw"
    write_raw(raw, np.arange(1001) * 10e-6)
    raw.write_bytes(raw.read_bytes()[:-800])
    with pytest.raises(RawFileError, match="truncated"):
        load_traces(raw, 10e-3)


def test_run_that_stopped_short_fails(tmp_path):
    raw = tmp_path / "record.raw"
    write_raw(raw, np.arange(501) * 10e-6)
    with pytest.raises(RecordError, match="before the end"):
        load_traces(raw, 10e-3)
