"""Power-up and electrode-step tails through the behavioural model, run on a scaled time axis.

Run as `python3 -m measure.tails MODEL_RUN RANGE_RUN OUT CORNERS` after the model bench has written
MODEL_RUN/spec/model/CORNER/parameters.json and the range bench of make recovery RANGE_RUN/spec/range/CORNER;
the figures of each corner go to OUT/CORNER/figures.txt.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.model import MODEL_OSDI, PARAMETERS, model_card, plot
from measure.records import read_figures
from measure.recovery import BAND_V, electrode_capacitance, settling
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "recovery"

# a real second is a hundred-thousandth of a simulated one, so a century takes 3e4 simulated seconds
SCALE = 1e5
SPAN_S = 3e9
MAX_STEP_S = 1e4
STEP_AT_S = 1e-3
STEP_EDGE_S = 10e-3
STEPS_V = (50e-3,)


def scaled_card(parameters, scale=SCALE):
    scaled = dict(parameters)
    scaled["f_hp"] = parameters["f_hp"] * scale
    scaled["f_hp_high"] = parameters["f_hp_high"] * scale
    scaled["f_lp"] = parameters["f_lp"] * scale
    return model_card(scaled)


def deck_values(parameters, step=0.0, scale=SCALE):
    return {"scale": scale, "vdd": parameters["vdd_nominal"], "c_lead": electrode_capacitance() / scale,
            "t_print": MAX_STEP_S / scale / 100, "t_span": SPAN_S / scale, "t_max": MAX_STEP_S / scale,
            "t_step": STEP_AT_S / scale, "t_step_end": (STEP_AT_S + STEP_EDGE_S) / scale,
            "step_p": step / 2, "step_n": -step / 2}


def run(deck, folder, parameters, values, uic=False):
    if not MODEL_OSDI.is_file():
        raise MeasurementError(f"{MODEL_OSDI.relative_to(ROOT)} does not exist (make model-osdi)")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [scaled_card(parameters)] + [f".param {name}={value:.9g}" for name, value in values.items()]
    lines.append(f".tran {values['t_print']:.9g} {values['t_span']:.9g} 0 {values['t_max']:.9g}" + (" uic" if uic else ""))
    (folder / "tails.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                       f"osdi '{MODEL_OSDI}'\n")
    (folder / "run.sp").write_text((DECKS / deck).read_text())
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = (folder / "run.log").read_text(errors="replace")
    for marker in ("Error", "Fatal", "aborted", "Timestep too small"):
        if marker in text or done.returncode != 0:
            raise MeasurementError(f"ngspice failed on {deck}; see {folder / 'run.log'}")


def waveforms(folder, name, scale=SCALE):
    data = plot(folder, name)
    time = np.asarray(data.scale).real * scale
    return time, {node: np.asarray(data[f"v({node})"]).real for node in ("inp", "inn")}


def describe(name, result, origin=0.0):
    if result.settled:
        return [f"t_{name}_s = {result.time - origin:.5g}"]
    return [f"t_{name}_s = not settled", f"{name}_error_end_mv = {result.error * 1e3:.5g}"]


def corner_tails(parameters, folder, input_range):
    """Figures of one corner; input_range is the smaller edge of the channel's DC differential range."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"the model parameters lack {', '.join(missing)}")
    lead = parameters["v_lead"]
    lines = [f"span_s = {SPAN_S:.5g}", f"scale = {SCALE:.5g}"]

    run("tails_power.sp", folder / "power", parameters, deck_values(parameters), uic=True)
    time, nodes = waveforms(folder / "power", "power.raw")
    lines += describe("power_leads", settling(time, np.maximum(abs(nodes["inp"] - lead), abs(nodes["inn"] - lead)),
                                              0.0, BAND_V))

    for step in STEPS_V:
        label = f"{step * 1e3:.0f}mv"
        run("tails_step.sp", folder / f"step_{label}", parameters, deck_values(parameters, step))
        time, nodes = waveforms(folder / f"step_{label}", "step.raw")
        after = STEP_AT_S + STEP_EDGE_S
        worst = np.maximum(abs(nodes["inp"] - lead), abs(nodes["inn"] - lead))
        if step / 2 > BAND_V:
            lines += describe(f"step_{label}_leads", settling(time, worst, 0.0, BAND_V, start=after), STEP_AT_S)
        if step / 2 > input_range:
            lines += describe(f"step_{label}_in_range", settling(time, nodes["inp"] - nodes["inn"], 0.0, input_range,
                                                                  start=after), STEP_AT_S)
    return lines


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m measure.tails MODEL_RUN RANGE_RUN OUT CORNERS", file=sys.stderr)
        return 2
    model_run, dc_run, out = Path(arguments[0]), Path(arguments[1]), Path(arguments[2])
    corners = arguments[3].split(",")
    status = 0
    for corner in corners:
        try:
            source = model_run / "spec" / "model" / corner / "parameters.json"
            if not source.is_file():
                raise MeasurementError(f"{source} does not exist")
            edges = read_figures(dc_run / "spec" / "range" / corner / "post.log")
            input_range = min(abs(edges["range_neg_mv"]), abs(edges["range_pos_mv"])) * 1e-3
            lines = corner_tails(json.loads(source.read_text()), out / corner, input_range)
        except (MeasurementError, OSError, ValueError) as error:
            print(f"error: {corner}: {error}", file=sys.stderr)
            (out / corner).mkdir(parents=True, exist_ok=True)
            (out / corner / "figures.txt").write_text(f"error: {error}\n")
            status = 1
            continue
        (out / corner / "figures.txt").write_text("\n".join(lines) + "\n")
        print(f"{corner}: " + ", ".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
