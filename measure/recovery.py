"""Figures of the recovery benches: power-up, electrode steps, DC input range and lead_bias sweeps.

Run as `python3 -m measure.recovery BENCH` in the project root with SIGNOFF_DIR set to the run
folder. A node still outside its band at the end of the run is printed as not settled, with
its remaining error, and never with a time.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from measure import design
from measure.post import analysis, emit, operating_point, run_folder, vector
from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, fit_sine, thd_percent

BAND_V = 10e-3
COMPRESSION_DB = 1.0
RELEASE_DELAY_S = 5e-3
SIGNAL_HZ = 1e3
FIXTURE = Path("benches/fixture/channel.sp")
RESISTANCE_POINTS_V = [-0.3, -0.1, -0.05, -0.01, 0.0, 0.01, 0.05, 0.1, 0.3]

POWER_NODES = {
    "out": "v(out)",
    "lead_p": "v(inp)",
    "lead_n": "v(inn)",
    "ina_out": f"v({design.CHANNEL['ina_out']})",
    "sum": "v(xdut.sum)",
}


@dataclass
class Settling:
    time: float | None
    error: float
    entered: bool

    @property
    def settled(self):
        return self.time is not None


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("waveform is empty or its time and value arrays differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    return time, values


def settling(time, values, final, band=BAND_V, start=None):
    """Last entry into final +/- band at or after start; no time when the end lies outside."""
    time, values = _checked(time, values)
    if not np.isfinite(final):
        raise MeasurementError("final level is not finite")
    if not band > 0:
        raise MeasurementError("settling band must be positive")
    if start is not None:
        keep = time >= start
        if np.count_nonzero(keep) < 2:
            raise MeasurementError(f"waveform ends before {start:.3g} s")
        time, values = time[keep], values[keep]
    deviation = values - final
    inside = np.abs(deviation) <= band
    if not inside[-1]:
        return Settling(None, float(deviation[-1]), bool(inside.any()))
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return Settling(float(time[0]), float(deviation[-1]), True)
    last = outside[-1]
    # the crossing of the band edge between the last sample outside and the next one
    edge = final + np.sign(deviation[last]) * band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    crossing = t1 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return Settling(float(crossing), float(deviation[-1]), True)


def print_settling(name, result, span, origin=0.0):
    """`t_NAME_s = value`, or `t_NAME_s = not settled` with the error left at the end of the span."""
    if result.settled:
        emit(f"t_{name}_s", result.time - origin)
    else:
        reach = "never inside the band" if not result.entered else "outside the band at the end"
        print(f"t_{name}_s = not settled ({reach}, {span:.4g} s simulated)")
    emit(f"{name}_error_end_mv", result.error * 1e3)


def peak_excursion(time, values, rest, start):
    """Largest deviation from rest at or after start, with its sign."""
    time, values = _checked(time, values)
    after = values[time >= start] - rest
    if after.size == 0:
        raise MeasurementError(f"waveform ends before {start:.3g} s")
    return float(after[np.argmax(np.abs(after))])


def step_edge(time, drive):
    """Time and size of the one step in a drive waveform."""
    time, drive = _checked(time, drive)
    size = drive[-1] - drive[0]
    if size == 0:
        raise MeasurementError("the drive holds no step")
    moved = np.flatnonzero(np.abs(drive - drive[0]) >= 0.5 * abs(size))
    return float(time[moved[0]]), float(size)


def compressed(measured, expected, limit_db=COMPRESSION_DB):
    """True when an excursion falls short of its linear value by limit_db or more."""
    if expected == 0:
        raise MeasurementError("linear excursion is zero")
    return bool(abs(measured) < abs(expected) * 10 ** (-limit_db / 20))


def range_edges(offset, gain_db, drop_db=COMPRESSION_DB):
    """Offsets below and above zero where the gain has fallen by drop_db from its value at zero."""
    offset = np.asarray(offset, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if offset.ndim != 1 or offset.shape != gain_db.shape or offset.size < 3:
        raise MeasurementError("range sweep is empty or its offset and gain differ in length")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("range sweep holds values that are not finite")
    order = np.argsort(offset)
    offset, gain_db = offset[order], gain_db[order]
    if not offset[0] < 0 < offset[-1]:
        raise MeasurementError("range sweep does not span zero")
    threshold = np.interp(0.0, offset, gain_db) - drop_db
    centre = np.searchsorted(offset, 0.0)

    def crossing(a, b):
        o0, o1, g0, g1 = offset[a], offset[b], gain_db[a], gain_db[b]
        return float(o0 + (threshold - g0) * (o1 - o0) / (g1 - g0))

    low = None
    for index in range(centre - 1, -1, -1):
        if gain_db[index] <= threshold:
            low = crossing(index, index + 1)
            break
    high = None
    for index in range(centre, offset.size):
        if gain_db[index] <= threshold:
            high = crossing(index - 1, index)
            break
    return low, high


def incremental_resistance(voltage, current, at):
    """dV/dI of a swept I-V curve at the voltages in at."""
    voltage, current = _checked(voltage, current)
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError("sweep voltage does not increase")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < voltage[0]) or np.any(at > voltage[-1]):
        raise MeasurementError("a resistance point lies outside the sweep")
    conductance = np.gradient(current, voltage)
    return 1.0 / np.interp(at, voltage, conductance)


def recovery_time(voltage, current, start, end, capacitance):
    """Time for a capacitor discharged by the swept element to move from start to end.

    The element's current I(V) flows out of the capacitor at voltage V across it, so
    t = C * integral from end to start of dV / I(V), which needs I of the sign of V throughout.
    """
    voltage, current = _checked(voltage, current)
    if not (abs(end) < abs(start) and np.sign(end) in (0, np.sign(start))):
        raise MeasurementError("recovery must move towards zero without crossing it")
    if not voltage[0] <= min(start, end) and max(start, end) <= voltage[-1]:
        raise MeasurementError("recovery span lies outside the sweep")
    grid = np.linspace(end, start, 2001)
    flow = np.interp(grid, voltage, current)
    if np.any(flow * np.sign(start) <= 0):
        raise MeasurementError("the element carries no current towards rest over part of the span")
    return float(capacitance * abs(trapezoid(1.0 / flow, grid)))


def lead_trajectory(voltage, current, start, capacitance, points=4001):
    """Times at which a lead that starts at start passes each voltage on its way to rest."""
    voltage, current = _checked(voltage, current)
    if start == 0 or not voltage[0] <= start <= voltage[-1]:
        raise MeasurementError("a lead must start away from rest and inside the sweep")
    path = start * np.geomspace(1.0, 1e-4, points)
    flow = np.interp(path, voltage, current)
    if np.any(flow * np.sign(start) <= 0):
        raise MeasurementError("the element carries no current towards rest over part of the span")
    steps = 0.5 * (1 / flow[1:] + 1 / flow[:-1]) * -np.diff(path)
    return np.concatenate([[0.0], np.cumsum(steps)]) * capacitance, path


def time_to_difference(voltage, current, start_p, start_n, target, capacitance):
    """Time until two leads, each discharged by its own element, differ by target or less."""
    if not abs(start_p - start_n) > target > 0:
        raise MeasurementError("the leads must start further apart than the target")
    time_p, path_p = lead_trajectory(voltage, current, start_p, capacitance)
    time_n, path_n = lead_trajectory(voltage, current, start_n, capacitance)

    def apart(moment):
        return abs(np.interp(moment, time_p, path_p) - np.interp(moment, time_n, path_n))

    low, high = 0.0, max(time_p[-1], time_n[-1])
    if apart(high) > target:
        return None
    for _ in range(200):
        middle = 0.5 * (low + high)
        if apart(middle) > target:
            low = middle
        else:
            high = middle
    return float(high)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def electrode_capacitance(fixture=FIXTURE):
    """Series capacitor of the p lead's electrode network in the channel fixture."""
    if not Path(fixture).is_file():
        raise MeasurementError(f"{fixture} does not exist")
    for line in Path(fixture).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() == "csp":
            return spice_number(fields[3])
    raise MeasurementError(f"{fixture} has no capacitor csp")


# benches

def bench_power(folder):
    operating_point(folder, design.CHANNEL)
    final = analysis(folder, "op.raw")
    plot = analysis(folder, "power.raw")
    time = vector(plot, "time").real
    emit("span_s", time[-1])
    for name, node in POWER_NODES.items():
        level = float(np.real(vector(final, node)[0]))
        emit(f"{name}_final_v", level)
        print_settling(name, settling(time, vector(plot, node).real, level), time[-1])


def bench_steps(folder):
    operating_point(folder, design.CHANNEL)
    rest = analysis(folder, "op.raw")
    small = analysis(folder, "gain.raw")
    drive = vector(small, "v(sp)") - vector(small, "v(sn)")
    channel_gain = float(np.abs(vector(small, "v(out)") / drive)[0])
    ina_gain = float(np.abs(vector(small, f"v({design.CHANNEL['ina_out']})") / drive)[0])
    emit("gain_channel_1k", channel_gain)
    emit("gain_ina_1k", ina_gain)
    out_rest = float(np.real(vector(rest, "v(out)")[0]))
    ina_rest = float(np.real(vector(rest, f"v({design.CHANNEL['ina_out']})")[0]))

    raws = sorted(path.name for path in folder.glob("step_*.raw"))
    if not raws:
        raise MeasurementError("no step_*.raw in the run folder")
    for raw in raws:
        label = raw[len("step_"):-len(".raw")]
        plot = analysis(folder, raw)
        time = vector(plot, "time").real
        edge, size = step_edge(time, (vector(plot, "v(sp)") - vector(plot, "v(sn)")).real)
        out = vector(plot, "v(out)").real
        ina = vector(plot, f"v({design.CHANNEL['ina_out']})").real
        emit(f"step_{label}_mv", size * 1e3)
        ina_peak = peak_excursion(time, ina, ina_rest, edge)
        out_peak = peak_excursion(time, out, out_rest, edge)
        emit(f"peak_ina_{label}_v", ina_peak)
        emit(f"peak_out_{label}_v", out_peak)
        ina_limited = compressed(ina_peak, ina_gain * size)
        gain_limited = compressed(out_peak, channel_gain / ina_gain * ina_peak)
        emit(f"ina_saturated_{label}", int(ina_limited))
        emit(f"gain_saturated_{label}", int(gain_limited))
        print_settling(f"recover_{label}", settling(time, out, out_rest, start=edge), time[-1] - edge, origin=edge)
        emit(f"ina_shift_end_{label}_mv", (ina[-1] - ina_rest) * 1e3)


def lead_offsets(plot, time, at):
    """Each lead against vcm05 at a moment of a transient, in mV."""
    vcm05 = np.interp(at, time, vector(plot, f"v({design.CHANNEL['vcm05']})").real)
    for name, node in (("lead_p", "v(inp)"), ("lead_n", "v(inn)")):
        emit(f"{name}_vcm05_end_mv", (np.interp(at, time, vector(plot, node).real) - vcm05) * 1e3)


def bench_powerup(folder):
    operating_point(folder, design.CHANNEL)
    rest = float(np.real(vector(analysis(folder, "op.raw"), "v(out)")[0]))
    plot = analysis(folder, "powerup.raw")
    time = vector(plot, "time").real
    result = settling(time, vector(plot, "v(out)").real, rest)
    emit("out_rest_v", rest)
    emit("out_error_end_mv", result.error * 1e3)
    lead_offsets(plot, time, time[-1])
    if not result.settled:
        print(f"powerup_ms is not measured: out ends {result.error * 1e3:.3g} mV from its rest level",
              file=sys.stderr)
        return
    emit("powerup_ms", result.time * 1e3)


def step_recovery(folder, figure):
    """Time from the electrode step until out stays within the band around its rest level."""
    operating_point(folder, design.CHANNEL)
    rest = float(np.real(vector(analysis(folder, "op.raw"), "v(out)")[0]))
    plot = analysis(folder, "step.raw")
    time = vector(plot, "time").real
    edge, size = step_edge(time, (vector(plot, "v(sp)") - vector(plot, "v(sn)")).real)
    emit("step_mv", size * 1e3)
    out = vector(plot, "v(out)").real
    emit("peak_out_v", peak_excursion(time, out, rest, edge))
    result = settling(time, out, rest, start=edge)
    emit("out_error_end_mv", result.error * 1e3)
    lead_offsets(plot, time, time[-1])
    if not result.settled:
        print(f"{figure} is not measured: out ends {result.error * 1e3:.3g} mV from its rest level",
              file=sys.stderr)
        return
    emit(figure, (result.time - edge) * 1e3)


def release_edge(time, gate, after=0.0):
    """Last falling crossing of half its top level by S_G's gate, after a given time."""
    time, gate = _checked(time, gate)
    keep = time >= after
    time, gate = time[keep], gate[keep]
    if time.size < 2:
        raise MeasurementError(f"waveform ends before {after:.3g} s")
    high = gate >= 0.5 * gate.max()
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size == 0 or high[-1]:
        raise MeasurementError("S_G's gate does not fall for good")
    index = falls[-1]
    level = 0.5 * gate.max()
    t0, t1, v0, v1 = time[index], time[index + 1], gate[index], gate[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def release_distortion(time, out, gate):
    """Release time, whole cycles used and sine fit of out from RELEASE_DELAY_S after S_G opens to the end."""
    release = release_edge(time, gate, after=1e-3)
    start = release + RELEASE_DELAY_S
    cycles = int(np.floor((time[-1] - start) * SIGNAL_HZ))
    if cycles < 4:
        raise MeasurementError(f"only {cycles} whole cycles lie between {start * 1e3:.3g} ms and the end")
    return release, cycles, fit_sine(time, out, SIGNAL_HZ, cycles=cycles, settle=start)


def bench_thd_release(folder):
    operating_point(folder, design.CHANNEL)
    rest = float(np.real(vector(analysis(folder, "op.raw"), "v(out)")[0]))
    plot = analysis(folder, "release.raw")
    time = vector(plot, "time").real
    out = vector(plot, "v(out)").real
    release, cycles, fit = release_distortion(time, out, vector(plot, "v(xdut.xch.release_hi)").real)
    after = time >= release + RELEASE_DELAY_S
    emit("release_ms", release * 1e3)
    emit("cycles", cycles)
    emit("out_rest_v", rest)
    emit("offset_mv", (fit.offset - rest) * 1e3)
    emit("trough_v", float(np.min(out[after])))
    emit("peak_v", float(np.max(out[after])))
    emit("vout_pp", 2 * fit.amplitude)
    lead_offsets(plot, time, time[-1])
    emit("thd_pct", thd_percent(fit))


def bench_step_settle(folder):
    step_recovery(folder, "step_settle_ms")


def bench_step_free(folder):
    step_recovery(folder, "step_free_ms")


RAW_WRITTEN = re.compile(r'raw file "([^"]+)"')


def fallback_writes(folder, raw_name):
    """For each write of raw_name in run.log, whether its operating point fell back to a transient."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} does not exist")
    flags, fallback = [], False
    for line in log.read_text(errors="replace").splitlines():
        written = RAW_WRITTEN.search(line)
        if written:
            if Path(written.group(1)).name == raw_name:
                flags.append(fallback)
            fallback = False
        elif "Transient op started" in line:
            fallback = True
    return flags


def bench_range(folder):
    operating_point(folder, design.CHANNEL)
    levels = read_raw(folder / "range_op.raw")
    responses = read_raw(folder / "range_ac.raw")
    fallbacks = fallback_writes(folder, "range_ac.raw")
    if not len(levels) == len(responses) == len(fallbacks):
        raise MeasurementError(f"range sweep holds {len(levels)} operating points, {len(responses)} AC runs "
                               f"and {len(fallbacks)} logged writes")
    offset = np.array([float(np.real(plot["v(sp)"][0] - plot["v(sn)"][0])) for plot in levels])
    gain = np.array([float(np.abs(plot["v(out)"][0] / (plot["v(sp)"][0] - plot["v(sn)"][0])))
                     for plot in responses])
    good = ~np.array(fallbacks)
    if np.count_nonzero(~good):
        print(f"range: {np.count_nonzero(~good)} of {good.size} points fell back to a transient "
              f"operating point and are left out", file=sys.stderr)
    gain_db = 20 * np.log10(gain[good])
    emit("gain_zero_db", float(np.interp(0.0, offset[good], gain_db)))
    emit("points_used", int(np.count_nonzero(good)))
    low, high = range_edges(offset[good], gain_db)
    for side, edge in (("neg", low), ("pos", high)):
        if edge is None:
            raise MeasurementError(f"the gain does not fall by {COMPRESSION_DB} dB on the {side} side "
                                   f"within {offset.min() * 1e3:.3g} to {offset.max() * 1e3:.3g} mV")
        emit(f"range_{side}_mv", edge * 1e3)
    emit("input_range_mv", min(-low, high) * 1e3)


def point_label(volts):
    millivolts = int(round(volts * 1e3))
    return "0mv" if millivolts == 0 else f"{'p' if millivolts > 0 else 'm'}{abs(millivolts)}mv"


def lead_sweeps(folder):
    """The lead_bias sweeps of a run folder as (gmin, voltage, current), the project's gmin first."""
    sweeps = []
    for path in [folder / "lead.raw"] + sorted(folder.glob("lead_gmin_*.raw"), key=lambda p: -float(p.stem[10:])):
        plots = read_raw(path)
        if len(plots) != 1:
            raise MeasurementError(f"{path} holds {len(plots)} plots")
        plot = plots[0]
        gmin = None if path.name == "lead.raw" else float(path.stem[len("lead_gmin_"):])
        # i(vlead) flows from the lead side through the source, so the element carries its negative
        sweeps.append((gmin, plot.scale.real.astype(float), -plot["i(vlead)"].real.astype(float)))
    return sweeps


def bench_pseudo(folder):
    capacitance = electrode_capacitance()
    emit("electrode_capacitance_nf", capacitance * 1e9)
    sweeps = lead_sweeps(folder)
    if len(sweeps) < 2:
        raise MeasurementError("the sweep at a lower gmin is missing")
    for gmin, voltage, current in sweeps:
        suffix = "" if gmin is None else f"_gmin_{gmin:.0e}".replace("-", "m").replace("+", "")
        emit(f"i_lead_neg_end{suffix}_a", current[0])
        emit(f"i_lead_pos_end{suffix}_a", current[-1])
        emit(f"v_lead_sweep_end{suffix}_v", voltage[-1])
        for point, resistance in zip(RESISTANCE_POINTS_V, incremental_resistance(voltage, current, RESISTANCE_POINTS_V)):
            label = point_label(point)
            emit(f"r_lead_{label}{suffix}_ohm", resistance)
            emit(f"tau_lead_{label}{suffix}_s", resistance * capacitance)


BENCHES = {
    "power": bench_power,
    "steps": bench_steps,
    "range": bench_range,
    "powerup": bench_powerup,
    "step_settle": bench_step_settle,
    "step_free": bench_step_free,
    "thd_release": bench_thd_release,
    "pseudo": bench_pseudo,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.recovery {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except (RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
