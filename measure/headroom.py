"""Saturation margin V_DS - V_DSAT of every MOS in the channel, from the operating points of the headroom bench.

`python3 -m measure.headroom post DECK` is the bench's post script. `python3 -m measure.headroom saves DECK CELL...`
types out the .save lines that the deck includes.
"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import design
from measure.netlist import NetlistError, devices, node_vector, read_cells, read_deck
from measure.post import analysis, emit, operating_point, run_folder
from measure.rawfile import RawFileError
from measure.waveform import MeasurementError

QUANTITIES = ("vds", "vdsat", "vgs", "vth")

# the four blocks, by the level that kapcuffamp_open instantiates
BLOCKS = {
    "bias_open": "bias",
    "ina_open": "ina",
    "gain_stage_open": "gain",
    "buffer_open": "buffer",
}
BLOCK_TITLES = {"bias": "bias", "ina": "INA", "gain": "gain stage", "buffer": "buffer"}

# every device of these cells is on the INA's signal path
SIGNAL_PATH = {
    "ina_ota": {
        "xm1": "input pair", "xm2": "input pair",
        "xm3": "first-stage load", "xm4": "first-stage load",
        "xmt": "tail", "xmtc": "tail cascode",
        "xmb": "I_B source", "xmbc": "I_B cascode",
        "xmd": "driver", "xmc": "copy", "xmcc": "copy cascode",
    },
    "ina_mirror": {"xmm1": "subtraction mirror", "xmm2": "subtraction mirror",
                   "xmm3": "subtraction mirror", "xmm4": "subtraction mirror"},
}

# devices that work out of saturation by design; they are reported but set no block's least margin
UNSATURATED = {
    "lead_bias": {None: "pseudo-resistor"},
    "fb_pseudo": {None: "pseudo-resistor"},
    "bias_core": {"xmsu1": "start-up", "xmsu2": "start-up", "xmsu3": "start-up"},
}

VDS_TOLERANCE_V = 0.005
OFFSET_TARGET_V = 0.05
OFFSET_TOLERANCE_V = 0.005
INA_OUT = design.CHANNEL["ina_out"]
CASES = {"zero": "op.raw", "plus": "op_plus.raw", "minus": "op_minus.raw"}


@dataclass
class Margin:
    path: str
    block: str
    group: str          # signal-path group, or None
    role: str           # why the device is out of saturation by design, or None
    margin: float       # V_DS - V_DSAT in volts, sign taken for the device's polarity
    vds: float
    vdsat: float
    weak: bool          # V_GS below V_TH: V_DSAT is the model's weak-inversion value


def block_of(device):
    blocks = [BLOCKS[cell] for cell in device.cells if cell in BLOCKS]
    if len(blocks) != 1:
        raise MeasurementError(f"{device.path} lies in {len(blocks)} of the four blocks")
    return blocks[0]


def signal_group(device):
    groups = SIGNAL_PATH.get(device.cell)
    if groups is None or block_of(device) != "ina":
        return None
    if device.name not in groups:
        raise MeasurementError(f"{device.path} of {device.cell} has no signal-path group")
    return groups[device.name]


def unsaturated_role(device):
    roles = UNSATURATED.get(device.cell, {})
    return roles.get(device.name, roles.get(None))


def value(values, vector):
    if vector not in values:
        raise MeasurementError(f"the operating point has no {vector}")
    return values[vector]


def saturation_margin(device, values):
    """V_DS - V_DSAT from the node voltages and the model's V_DSAT; V_DS is V_SD for a PMOS."""

    def voltage(net):
        vector = node_vector(net)
        return 0.0 if vector is None else value(values, vector)

    vds = device.polarity * (voltage(device.drain) - voltage(device.source))
    vdsat = value(values, device.vector("vdsat"))
    if not (math.isfinite(vds) and math.isfinite(vdsat)):
        raise MeasurementError(f"{device.path} has no finite V_DS or V_DSAT")
    if vdsat < 0:
        raise MeasurementError(f"{device.path} reports a negative V_DSAT of {vdsat:.4g} V")
    return vds - vdsat, vds, vdsat


def margins(device_list, values):
    """Margin of every device, checked against the model's own V_DS."""
    found = []
    for device in device_list:
        margin, vds, vdsat = saturation_margin(device, values)
        # the model reports V_DS with the polarity taken, so a wrong net or sign shows here; its
        # state lags the converged node voltages by up to reltol, about a millivolt
        reported = value(values, device.vector("vds"))
        if abs(reported - vds) > VDS_TOLERANCE_V:
            raise MeasurementError(f"{device.path}: V_DS from its nets is {vds:.4f} V, "
                                   f"the model reports {reported:.4f} V")
        weak = value(values, device.vector("vgs")) < value(values, device.vector("vth"))
        found.append(Margin(device.path, block_of(device), signal_group(device), unsaturated_role(device),
                            margin, vds, vdsat, weak))
    return found


def least(entries):
    """Entry with the smallest margin, whatever their order."""
    entries = list(entries)
    if not entries:
        raise MeasurementError("no device to compare")
    return min(entries, key=lambda entry: entry.margin)


def summary(found):
    """Least margin of each block among devices meant to be saturated, and of the INA signal path."""
    result = {}
    for block in BLOCK_TITLES:
        saturated = [entry for entry in found if entry.block == block and entry.role is None]
        result[block] = least(saturated)
    path = [entry for entry in found if entry.group is not None]
    groups = {group for cell in SIGNAL_PATH.values() for group in cell.values()}
    missing = groups - {entry.group for entry in path}
    if missing:
        raise MeasurementError(f"no device found for the signal-path groups {', '.join(sorted(missing))}")
    result["ina_path"] = least(path)
    return result


def values_of(plot, vectors):
    result = {}
    for vector in vectors:
        # ngspice writes a saved device quantity of an operating point as v(@m...[...])
        stored = vector if vector in plot or vector.startswith("v(") else f"v({vector})"
        data = np.asarray(plot[stored])
        if data.size != 1:
            raise MeasurementError(f"{vector} holds {data.size} points, an operating point holds one")
        result[vector] = float(np.real(data[0]))
    return result


def needed_vectors(device_list):
    vectors = {"v(" + INA_OUT + ")"}
    for device in device_list:
        vectors.update(device.vector(quantity) for quantity in QUANTITIES)
        vectors.update(vector for vector in (node_vector(device.drain), node_vector(device.source)) if vector)
    return sorted(vectors)


def channel_devices(deck, cells, skip=()):
    subcircuits, top = read_deck(deck, skip=skip)
    subcircuits.update(read_cells(cells))
    return devices(subcircuits, top)


def write_saves(deck, cells, target):
    """The .save lines for every vector the post reads."""
    # the deck includes the target itself, which may not exist yet
    device_list = channel_devices(deck, cells, skip=[target])
    lines = [f".save {vector}" for vector in needed_vectors(device_list)]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("* generated by measure.headroom from the netlists; do not edit\n"
                            + "\n".join(lines) + "\n")
    return len(device_list)


def as_record(entry):
    return {"path": entry.path, "block": entry.block, "group": entry.group, "role": entry.role,
            "margin_mv": round(entry.margin * 1e3, 2), "vds_v": round(entry.vds, 5),
            "vdsat_v": round(entry.vdsat, 5), "weak": entry.weak}


def post(deck):
    folder = run_folder()
    operating_point(folder, design.CHANNEL)
    device_list = channel_devices(deck, [folder / "cells.spice"])
    vectors = needed_vectors(device_list)

    cases = {}
    for case, raw in CASES.items():
        values = values_of(analysis(folder, raw), vectors)
        cases[case] = (values["v(" + INA_OUT + ")"], margins(device_list, values))

    report = {"devices": len(device_list), "cases": {}}
    level = cases["zero"][0]
    failures = []
    for case, (ina_out, found) in cases.items():
        shift = ina_out - level
        least_of = summary(found)
        if case == "zero":
            for block in BLOCK_TITLES:
                emit(f"sat_margin_{block}_mv", least_of[block].margin * 1e3, 4)
            emit("sat_margin_ina_path_mv", least_of["ina_path"].margin * 1e3, 4)
        else:
            emit(f"ina_out_shift_{case}_mv", shift * 1e3, 4)
            emit(f"sat_margin_ina_path_{case}_mv", least_of["ina_path"].margin * 1e3, 4)
            if abs(abs(shift) - OFFSET_TARGET_V) > OFFSET_TOLERANCE_V:
                failures.append(f"ina_out moved by {shift * 1e3:.1f} mV in case {case}")
        report["cases"][case] = {
            "ina_out_v": ina_out,
            "shift_mv": round(shift * 1e3, 2),
            "least": {key: as_record(entry) for key, entry in least_of.items()},
            "devices": [as_record(entry) for entry in found],
        }
    (folder / "margins.json").write_text(json.dumps(report, indent=1) + "\n")
    if failures:
        raise MeasurementError("; ".join(failures))


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "post":
            post(arguments[1])
        elif len(arguments) >= 4 and arguments[0] == "saves":
            write_saves(arguments[1], arguments[3:], arguments[2])
        else:
            print("usage: python3 -m measure.headroom post DECK | saves DECK TARGET CELL...", file=sys.stderr)
            return 2
    except (RawFileError, MeasurementError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
