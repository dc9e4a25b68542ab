"""Saturation margin V_DS - V_DSAT of every MOS in the channel, from the operating points of the headroom bench.

`python3 -m measure.headroom post DECK` is the bench's post script. `python3 -m measure.headroom script ROOT DECK CELLS
TARGET` types the ngspice script with which the deck reads every device quantity after an operating point, from the
run's own netlist, since an extracted cell's devices carry the extraction's names. `python3 -m measure.headroom saves
DECK TARGET CELL...` types out the same quantities as .save lines.
"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import design
from measure.netlist import Instance, NetlistError, devices, node_vector, read_cells, read_deck
from measure.post import analysis, emit, operating_point, run_folder
from measure.rawfile import RawFileError
from measure.waveform import MeasurementError

QUANTITIES = ("vds", "vdsat", "vgs", "vth")

# the blocks, by the level that kapcuffamp_open instantiates; the control cell is logic and has no margin
BLOCKS = {
    "bias_open": "bias",
    "ina_open": "ina",
    "gain_stage_open": "gain",
    "buffer_open": "buffer",
    "control": "control",
    "servo_open": "servo",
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
    "lead_bias": {"xmsp": "switch", "xmsn": "switch", None: "pseudo-resistor"},
    "fb_pseudo": {None: "pseudo-resistor"},
    "gain_switch": {None: "switch"},
    "gain_track": {"xmus": "switch", "xmsr": "switch", "xmsh": "switch", "xmpf": "switch",
                   "xmrh": "fading resistor"},
    "bias_core": {"xmsu1": "start-up", "xmsu2": "start-up", "xmsu3": "start-up"},
    "control": {None: "logic"},
    "servo_int": {None: "off in band low"},
    "servo_out": {None: "off in band low"},
}

# the schematic of the drawn INA core, which names the devices of its extraction
INA_SCHEMATIC = "build/netlist/ina_open.spice"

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
        raise MeasurementError(f"{device.path} lies in {len(blocks)} of the blocks")
    return blocks[0]


def signal_group(device, twin=None):
    """Group of a device, or of the schematic device that an extracted one stands for."""
    named = twin or device
    groups = SIGNAL_PATH.get(named.cell)
    if groups is None or block_of(device) != "ina":
        return None
    if named.name not in groups:
        raise MeasurementError(f"{named.path} of {named.cell} has no signal-path group")
    return groups[named.name]


def unsaturated_role(device):
    roles = UNSATURATED.get(device.cell, {})
    return roles.get(device.name, roles.get(None))


def value(values, vector):
    if vector not in values:
        raise MeasurementError(f"the operating point has no {vector}")
    return values[vector]


def saturation_margin(device, values):
    """V_DS - V_DSAT from the node voltages and the model's V_DSAT; V_DS is V_SD for a PMOS.

    The V_DS returned keeps its sign. A device that conducts from the terminal named its drain (the extraction
    names either end of a channel its drain) has its margin taken on the magnitude.
    """

    def voltage(net):
        vector = node_vector(net)
        return 0.0 if vector is None else value(values, vector)

    vds = device.polarity * (voltage(device.drain) - voltage(device.source))
    vdsat = value(values, device.vector("vdsat"))
    if not (math.isfinite(vds) and math.isfinite(vdsat)):
        raise MeasurementError(f"{device.path} has no finite V_DS or V_DSAT")
    if vdsat < 0:
        raise MeasurementError(f"{device.path} reports a negative V_DSAT of {vdsat:.4g} V")
    return abs(vds) - vdsat, vds, vdsat


def margins(device_list, values, twins=None):
    """Margin of every device, checked against the model's own V_DS; twins maps an extracted device to its schematic one."""
    twins = twins or {}
    found = []
    for device in device_list:
        margin, vds, vdsat = saturation_margin(device, values)
        # the model reports V_DS with the polarity taken, so a wrong net or sign shows here; its
        # state lags the converged node voltages by up to reltol, about a millivolt
        reported = value(values, device.vector("vds"))
        if abs(reported - vds) > VDS_TOLERANCE_V:
            raise MeasurementError(f"{device.path}: V_DS from its nets is {vds:.4f} V, "
                                   f"the model reports {reported:.4f} V")
        # the model gives V_GS from the terminal named the source, which conducts as the drain when V_DS < 0
        vgs = value(values, device.vector("vgs")) - min(reported, 0.0)
        weak = vgs < value(values, device.vector("vth"))
        twin = twins.get(device.path)
        if twin is None:
            path, role = device.path, "dummy" if device.path in twins else unsaturated_role(device)
        else:
            path, role = f"{device.path} ({twin.path})", unsaturated_role(twin)
        found.append(Margin(path, block_of(device), signal_group(device, twin), role, margin, abs(vds), vdsat, weak))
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


def channel_devices(deck, cells, skip=(), root="."):
    subcircuits, top = read_deck(deck, root=root, skip=skip)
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


def quantity_vector(index, quantity):
    """The name under which the deck's script keeps a quantity of the INDEXth device."""
    return f"q{index}_{quantity}"


def write_script(root, deck, cells, target):
    """An ngspice script that copies every device quantity into a vector of the current plot."""
    device_list = channel_devices(Path(root) / deck, [cells], root=root)
    lines = ["*ng_script"]
    for index, device in enumerate(device_list):
        lines += [f"let {quantity_vector(index, quantity)} = {device.vector(quantity)}" for quantity in QUANTITIES]
    Path(target).write_text("\n".join(lines) + "\n")


def quantities_of(plot, device_list):
    """Device quantities that the script left in a raw file, under the names that the margins use."""
    values = {}
    for index, device in enumerate(device_list):
        for quantity in QUANTITIES:
            name = quantity_vector(index, quantity)
            if name not in plot:
                raise MeasurementError(f"the raw file has no {name}, the {quantity} of {device.path}")
            values[device.vector(quantity)] = values_of(plot, [name])[name]
    return values


def channel_nets(device, prefix):
    """Gate and channel nets inside the cell instance PREFIX, with the extraction's flat names."""

    def local(net):
        return net.removeprefix(prefix + ".").replace(".", "_")

    return device.model, local(device.gate), frozenset((local(device.drain), local(device.source)))


def cell_devices(netlists, cell, prefix):
    """The MOS devices of CELL alone, as the instance PREFIX, with its ports under their own names."""
    subcircuits = read_cells(netlists)
    if cell not in subcircuits:
        raise MeasurementError(f"{', '.join(map(str, netlists))} defines no {cell}")
    return devices(subcircuits, [Instance(prefix, subcircuits[cell].ports, cell)])


def drawn_twins(device_list, cells, schematic=INA_SCHEMATIC):
    """The schematic device that each device of an extracted ina_open stands for, or None for a dummy.

    LVS matches the extraction to the schematic, so a drawn device is found by its gate and channel nets.
    """
    drawn = {device.path for device in device_list if device.cell == "ina_open"}
    if not drawn:
        return {}
    instances = {path.rsplit(".", 1)[0] for path in drawn}
    if len(instances) != 1:
        raise MeasurementError(f"the channel holds {len(instances)} extracted ina_open")
    prefix = instances.pop()
    wanted = {}
    for device in cell_devices([schematic], "ina_open", prefix):
        key = channel_nets(device, prefix)
        if key in wanted:
            raise MeasurementError(f"{device.path} and {wanted[key].path} share their gate and channel nets")
        wanted[key] = device
    twins = {device.path: wanted.get(channel_nets(device, prefix))
             for device in cell_devices(cells, "ina_open", prefix) if device.path in drawn}
    found = {twin.path for twin in twins.values() if twin is not None}
    missing = sorted(device.path for device in wanted.values() if device.path not in found)
    if missing:
        raise MeasurementError(f"no extracted device stands for {', '.join(missing)}")
    return twins


def as_record(entry):
    return {"path": entry.path, "block": entry.block, "group": entry.group, "role": entry.role,
            "margin_mv": round(entry.margin * 1e3, 2), "vds_v": round(entry.vds, 5),
            "vdsat_v": round(entry.vdsat, 5), "weak": entry.weak}


def post(deck):
    folder = run_folder()
    operating_point(folder, design.CHANNEL)
    cells = [folder / "cells.spice"]
    device_list = channel_devices(deck, cells)
    twins = drawn_twins(device_list, cells)
    nodes = [vector for vector in needed_vectors(device_list) if vector.startswith("v(")]

    cases = {}
    for case, raw in CASES.items():
        plot = analysis(folder, raw)
        values = values_of(plot, nodes) | quantities_of(plot, device_list)
        cases[case] = (values["v(" + INA_OUT + ")"], margins(device_list, values, twins))

    report = {"devices": len(device_list), "cases": {}}
    level = cases["zero"][0]
    failures = []
    least_by_case = []
    for case, (ina_out, found) in cases.items():
        shift = ina_out - level
        least_of = summary(found)
        least_by_case.append(least_of)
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
    ina_least = least(found_case["ina_path"] for found_case in least_by_case)
    emit("ina_margin_mv", ina_least.margin * 1e3, 4)
    (folder / "margins.json").write_text(json.dumps(report, indent=1) + "\n")
    if failures:
        raise MeasurementError("; ".join(failures))


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "post":
            post(arguments[1])
        elif len(arguments) == 5 and arguments[0] == "script":
            write_script(*arguments[1:])
        elif len(arguments) >= 4 and arguments[0] == "saves":
            write_saves(arguments[1], arguments[3:], arguments[2])
        else:
            print("usage: python3 -m measure.headroom post DECK | script ROOT DECK CELLS TARGET | "
                  "saves DECK TARGET CELL...", file=sys.stderr)
            return 2
    except (RawFileError, MeasurementError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
