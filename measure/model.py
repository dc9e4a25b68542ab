"""The model bench: parameters of the Verilog-A model from block runs, then the model against the channel.

Run as `python3 -m measure.model` by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.
`python3 -m measure.model --parameters FILE` prints the .model line of a parameter file.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from measure.frequency import band_corners, value_at
from measure.rawfile import RawFileError, read_plot
from measure.waveform import MeasurementError, gain_phase

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "model"
TOP_LEVEL = ROOT / "spice" / "kapcuffamp.spice"
MODEL_OSDI = ROOT / "build" / "model" / "kapcuffamp.osdi"
NOISE_BAND = (100.0, 10e3)
MIDBAND = 1e3
PARAMETERS = ("gain", "f_hp", "f_lp", "lp_order", "vn_white", "f_corner", "psrr_db", "vdd_nominal", "vout",
              "v_high", "v_low", "v_lead", "lead_is", "lead_slope", "lead_g", "band", "f_hp_high")
LEAD_ELEMENT = ROOT / "build" / "netlist" / "lead_bias.spice"
LEAD_FIT_V = (0.05, 0.3)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


# deck assembly

def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, seen=None):
    """A hand-written level with the project's own includes inlined."""
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if include and (ROOT / include.group(1)).is_file():
            lines.append(flatten(ROOT / include.group(1), seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def without_subcircuits(text, names):
    """TEXT with every .subckt ... .ends block whose name is in NAMES removed."""
    kept, skipping = [], False
    for line in text.splitlines():
        start = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if start and start.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"(?i)^\s*\.ends\b", line):
            skipping = False
    return "\n".join(kept)


def circuit(header, netlist, values=None):
    """The header, the cells signoff gives and the levels above them, with extra parameters."""
    cells = Path(netlist).read_text()
    levels = without_subcircuits(flatten(TOP_LEVEL), subcircuits(cells))
    lines = [f".include {header}", f".include {netlist}", levels]
    lines += [f".param {name}={value:.9g}" for name, value in (values or {}).items()]
    return "\n".join(lines) + "\n"


def model_card(parameters):
    body = " ".join(f"{name}={parameters[name]:.9g}" if name not in ("lp_order", "band") else f"{name}={int(parameters[name])}"
                    for name in PARAMETERS)
    return f".model kapcuffamp_model kapcuffamp {body}\n"


# runs

def spice_init(folder):
    """signoff's start-up file with the compiled model added."""
    if not MODEL_OSDI.is_file():
        raise MeasurementError(f"{MODEL_OSDI.relative_to(ROOT)} does not exist (make model-osdi)")
    source = os.environ.get("SPICE_USERINIT_DIR")
    lines = Path(source, ".spiceinit").read_text().splitlines() if source else \
        ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    lines.append(f"osdi '{MODEL_OSDI}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, include_name, include_text):
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / include_name).write_text(include_text)
    (folder / "run.sp").write_text((BENCHES / deck).read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {deck} ({reason}); see {folder / 'run.log'}")
    if "Transient op started" in text:
        raise MeasurementError(f"the operating point of {deck} fell back to a transient; see {folder / 'run.log'}")


def plot(folder, name):
    try:
        return read_plot(folder / name)
    except (RawFileError, OSError) as error:
        raise MeasurementError(f"{folder / name}: {error}") from None


def sweep(folder, name, output, source):
    """(frequency, output over source) of an ac raw file; SOURCE may be 'a-b'."""
    data = plot(folder, name)
    frequency = np.asarray(data.scale).real
    if "-" in source:
        plus, minus = source.split("-")
        drive = np.asarray(data[plus]) - np.asarray(data[minus])
    else:
        drive = np.asarray(data[source])
    return frequency, np.asarray(data[output]) / drive


def output_noise(folder):
    data = plot(folder, "noise.raw")
    return np.asarray(data.scale).real, np.asarray(data["onoise_spectrum"]).real ** 2


def operating_point(folder, name):
    data = plot(folder, "op.raw")
    return float(np.asarray(data[name]).real[0])


# extraction

def on_grid(frequency, response, grid):
    return np.array([value_at(frequency, response, at) for at in grid])


def lowpass_order(frequency, response, f_lp, midband=MIDBAND, maximum=3):
    """Count of equal poles, falling 3 dB at f_lp, that best matches the response two octaves above it."""
    probe = 4 * f_lp
    if probe > np.max(frequency):
        raise MeasurementError(f"the sweep ends below {probe:g} Hz, where the low-pass order is read")
    measured = 20 * np.log10(abs(value_at(frequency, response, probe)) / abs(value_at(frequency, response, midband)))
    errors = []
    for order in range(1, maximum + 1):
        pole = f_lp / np.sqrt(2 ** (1 / order) - 1)
        expected = -10 * order * np.log10(1 + (probe / pole) ** 2)
        errors.append(abs(expected - measured))
    return int(np.argmin(errors)) + 1


def noise_fit(frequency, density):
    """White level (V/sqrt(Hz)) and flicker corner (Hz) of a power density S = W^2 (1 + f_c / f)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 3 or np.any(density < 0):
        raise MeasurementError("noise density is empty or negative")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency])
    weights = 1 / density
    (white, flicker), *_ = np.linalg.lstsq(basis * weights[:, None], density * weights, rcond=None)
    if white <= 0:
        raise MeasurementError("noise density has no white floor in the band")
    return float(np.sqrt(white)), float(max(flicker, 0.0) / white)


def integrated_rms(frequency, density, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three noise points between {low:g} and {high:g} Hz")
    return float(np.sqrt(trapezoid(density[inside], frequency[inside])))


def lead_fit(voltage, current, window=LEAD_FIT_V):
    """(is, slope, g) of I = is (1 - exp(-V / slope)) + g V for one lead against vcm05.

    The drain junction of S_L in its p-well on vcm05 outweighs the anti-series pair, so the lead
    conducts forward below vcm05 and saturates at is above it. is is read on the plateau, the
    slope from the forward side, and g takes what the plateau carries beyond the junction.
    """
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    plateau = (voltage >= window[0]) & (voltage <= window[1])
    forward = (voltage <= -window[0]) & (voltage >= -window[1])
    if np.count_nonzero(plateau) < 3 or np.count_nonzero(forward) < 3:
        raise MeasurementError("the lead sweep does not span the fit window on both sides")
    if np.any(current[plateau] <= 0) or np.any(current[forward] >= 0):
        raise MeasurementError("the lead does not conduct forward below vcm05 and saturate above it")
    saturation, linear = float(np.min(current[plateau])), 0.0
    for _ in range(20):
        excess = saturation + linear * voltage[forward] - current[forward]
        if np.any(excess <= 0):
            raise MeasurementError("the lead's forward current is no exponential")
        slope_fit, _ = np.polyfit(voltage[forward], np.log(excess), 1)
        if slope_fit >= 0:
            raise MeasurementError("the lead's forward current does not grow below vcm05")
        slope = float(-1 / slope_fit)
        # is and g together by least squares on the plateau, where both are of the same size
        basis = np.column_stack([1 - np.exp(-voltage[plateau] / slope), voltage[plateau]])
        (saturation, linear), *_ = np.linalg.lstsq(basis, current[plateau], rcond=None)
        saturation, linear = float(saturation), max(float(linear), 0.0)
    return saturation, slope, linear


def swing_limits(sweeps, slope=0.5):
    """Highest and lowest output at which every follower sweep still has the given incremental gain."""
    highs, lows = [], []
    for drive, output in sweeps:
        drive, output = np.asarray(drive, float), np.asarray(output, float)
        gain = np.gradient(output, drive)
        following = np.flatnonzero(gain >= slope)
        if following.size == 0:
            raise MeasurementError("the output never follows its input")
        highs.append(output[following[-1]])
        lows.append(output[following[0]])
    return float(min(highs)), float(max(lows))


def channel_parameters(blocks, grid):
    """Model parameters from the three block runs, each given as frequency responses on GRID."""
    ina, gain_stage, buffer = blocks["ina"], blocks["gain"], blocks["buffer"]
    signal = ina["signal"] * gain_stage["signal"] * buffer["signal"]
    supply = (ina["supply"] * gain_stage["signal"] * buffer["signal"]
              + gain_stage["supply"] * buffer["signal"] + buffer["supply"])
    f_hp, f_lp = band_corners(grid, signal)
    if f_hp is None or f_lp is None:
        raise MeasurementError("the cascade of the block responses has no band corner")
    midband = abs(value_at(grid, signal, MIDBAND))
    ripple = abs(value_at(grid, supply, MIDBAND))
    if ripple <= 0:
        raise MeasurementError("the block runs give no response from the supply")
    psrr_db = 20 * np.log10(midband / ripple)
    return {"gain": float(midband), "f_hp": float(f_hp), "f_lp": float(f_lp),
            "lp_order": lowpass_order(grid, signal, f_lp), "psrr_db": float(psrr_db)}


def input_noise(noise_grid, blocks):
    """Input-referred density of the channel: each block's output noise through the stages after it."""
    ina, gain_stage, buffer = blocks["ina"], blocks["gain"], blocks["buffer"]
    h1 = np.abs(ina["signal_noise"])
    h2 = np.abs(gain_stage["signal_noise"])
    h3 = np.abs(buffer["signal_noise"])
    at_output = ina["noise"] * (h2 * h3) ** 2 + gain_stage["noise"] * h3 ** 2 + buffer["noise"]
    return at_output / (h1 * h2 * h3) ** 2


# bench

def block_runs(work, header, netlist):
    values = {}
    run("ina.sp", work / "ina", "circuit.spice", circuit(header, netlist))
    ina = work / "ina"
    values["ina_out_dc"] = operating_point(ina, "v(ina_out)")
    values["vref06_dc"] = operating_point(ina, "v(vref06)")
    values["gain_out_dc"] = operating_point(ina, "v(gain_out)")
    values["vcm05_dc"] = operating_point(ina, "v(vcm05)")
    for block in ("ina", "gain", "buf"):
        values[f"ib_{block}_a"] = operating_point(ina, f"i(vm_{block})")
        if values[f"ib_{block}_a"] <= 0:
            raise MeasurementError(f"the bias gives no current on ib_{block} ({values[f'ib_{block}_a']:g} A)")
    lead = operating_point(ina, "v(inp)")
    output = operating_point(ina, "v(out)")

    for deck in ("ina_noise", "gain", "buffer"):
        run(f"{deck}.sp", work / deck, "circuit.spice", circuit(header, netlist, values))

    responses = {"ina": (ina, "v(ina_out)", "v(sp)-v(sn)"), "gain": (work / "gain", "v(gain_out)", "v(ina_out)"),
                 "buffer": (work / "buffer", "v(out)", "v(gain_out)")}
    grid = None
    blocks = {}
    noise_runs = {"ina": (work / "ina_noise", "v(ina_out)", "v(sp)-v(sn)")} | {
        block: responses[block] for block in ("gain", "buffer")}
    noise_frequency = None
    for block, (folder, output_node, source) in responses.items():
        frequency, signal = sweep(folder, "signal.raw", output_node, source)
        _, supply = sweep(folder, "supply.raw", output_node, "v(vdd)")
        grid = frequency if grid is None else grid
        noise_folder, noise_node, noise_source = noise_runs[block]
        frequency_noise, noise = output_noise(noise_folder)
        noise_frequency = frequency_noise if noise_frequency is None else noise_frequency
        if not np.allclose(frequency_noise, noise_frequency):
            raise MeasurementError("the block noise runs differ in frequency points")
        quiet_frequency, quiet_signal = sweep(noise_folder, "signal.raw", noise_node, noise_source)
        blocks[block] = {"signal": on_grid(frequency, signal, grid), "supply": on_grid(frequency, supply, grid),
                         "noise": noise, "signal_noise": on_grid(quiet_frequency, quiet_signal, noise_frequency)}

    parameters = channel_parameters(blocks, grid)

    # band high: the servo's corner from the same cascade with the INA's band-high sweep
    frequency, signal_high = sweep(ina, "signal_high.raw", "v(ina_out)", "v(sp)-v(sn)")
    high = dict(blocks, ina=dict(blocks["ina"], signal=on_grid(frequency, signal_high, grid)))
    parameters["f_hp_high"] = channel_parameters(high, grid)["f_hp"]
    parameters["band"] = 0
    density = input_noise(noise_frequency, blocks)
    parameters["vn_white"], parameters["f_corner"] = noise_fit(noise_frequency, density)
    swing = plot(work / "buffer", "swing.raw")
    parameters["v_high"], parameters["v_low"] = swing_limits([(swing["v(gain_out)"].real, swing["v(out)"].real)])
    parameters["vout"] = output
    parameters["v_lead"] = lead

    # i(vlead) flows from the lead side through the source, so the element carries its negative
    run("lead.sp", work / "lead", "circuit.spice", f".include {header}\n.include {LEAD_ELEMENT}\n")
    sweep_plot = plot(work / "lead", "lead.raw")
    parameters["lead_is"], parameters["lead_slope"], parameters["lead_g"] = lead_fit(
        sweep_plot.scale.real, -np.asarray(sweep_plot["i(vlead)"]).real)
    parameters["vdd_nominal"] = float(os.environ["SIGNOFF_VDD"])
    return parameters, integrated_rms(noise_frequency, density)


def tran_gain(folder):
    data = plot(folder, "tran.raw")
    time = np.asarray(data.scale).real
    reference = np.asarray(data["v(sp)"]).real - np.asarray(data["v(sn)"]).real
    gain, _ = gain_phase(time, np.asarray(data["v(out)"]).real, reference, MIDBAND, cycles=4, settle=1e-3)
    return gain


def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set") from None

    parameters, blocks_noise = block_runs(work, header, netlist)
    (work / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    run("model.sp", work / "model", "parameters.spice", f".include {header}\n" + model_card(parameters))
    run("channel.sp", work / "channel", "circuit.spice", circuit(header, netlist))

    model = work / "model"
    frequency, response = sweep(model, "signal.raw", "v(out)", "v(sp)-v(sn)")
    _, supply = sweep(model, "supply.raw", "v(out)", "v(vdd)")
    f_hp, f_lp = band_corners(frequency, response)
    midband = abs(value_at(frequency, response, MIDBAND))
    noise = plot(model, "noise.raw")
    # .noise refers to vsp, which is half the lead difference
    model_density = (2 * np.asarray(noise["inoise_spectrum"]).real) ** 2
    model_tran = tran_gain(model)
    run("model.sp", work / "model_high", "parameters.spice", f".include {header}\n" + model_card(parameters | {"band": 1}))
    f_hp_high, _ = band_corners(*sweep(work / "model_high", "signal.raw", "v(out)", "v(sp)-v(sn)"))
    channel_tran = tran_gain(work / "channel")

    for name in PARAMETERS:
        print(f"parameter_{name} = {parameters[name]:.6g}")
    emit("blocks_vn_in_uvrms", blocks_noise * 1e6)
    emit("channel_gain_db", channel_tran)
    emit("model_tran_gain_db", model_tran)
    emit("gain_error_db", abs(model_tran - channel_tran), 4)
    emit("gain_db", 20 * np.log10(midband))
    emit("f_hp_hz", f_hp)
    emit("f_hp_high_hz", f_hp_high)
    emit("f_lp_hz", f_lp)
    emit("vn_in_uvrms", integrated_rms(noise.scale.real, model_density) * 1e6)
    emit("psrr_db", 20 * np.log10(midband / abs(value_at(frequency, supply, MIDBAND))))


def print_card(path):
    parameters = json.loads(Path(path).read_text())
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    print(model_card(parameters), end="")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--parameters"]:
            print_card(sys.argv[2])
        else:
            main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
