"""Figures of the channel benches, from the raw files that each deck writes in its run folder.

Run as `python3 -m measure.post BENCH`; signoff starts it in the project root with
SIGNOFF_DIR set to the run folder. Every figure is printed as `name = value`.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from measure import design
from measure.frequency import band_corners, gain_db, loop_gain, phase_margin, value_at
from measure.rawfile import RawFileError, read_plot
from measure.waveform import MeasurementError, fit_sine, gain_phase, settle_time, thd_percent


def emit(name, value, digits=5):
    if value is None:
        raise MeasurementError(f"{name} has no value")
    print(f"{name} = {value:.{digits}g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def vector(plot, name):
    return np.asarray(plot[name])


RAW_WRITTEN = re.compile(r'raw file "([^"]+)"')


def analysis(folder, raw_name):
    """A raw file, refused when the operating point of the analysis that wrote it fell back to a transient."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} does not exist")
    segment = []
    for line in log.read_text(errors="replace").splitlines():
        written = RAW_WRITTEN.search(line)
        if written:
            if Path(written.group(1)).name == raw_name:
                break
            segment = []
            continue
        segment.append(line)
    else:
        raise MeasurementError(f"run.log does not record the writing of {raw_name}")
    if any("Transient op started" in line for line in segment):
        raise MeasurementError(f"the operating point behind {raw_name} failed and fell back to a transient")
    return read_plot(folder / raw_name)


# operating point

def operating_point(folder, nets):
    """Print the bias current and the DC levels; fail when the bias is dead."""
    plot = analysis(folder, "op.raw")

    def node(name):
        return float(np.real(vector(plot, f"v({name})")[0]))

    core_current = node(nets["rs_hi"]) / design.RS_OHMS
    emit("ibias_ua", core_current * 1e6)
    emit("vcasn_v", node(nets["vcasn"]))
    emit("vcasp_v", node(nets["vcasp"]))
    emit("lead_p_v", node("inp"))
    emit("lead_n_v", node("inn"))
    emit("vcm05_v", node(nets["vcm05"]))
    emit("vref06_v", node(nets["vref06"]))
    # a leaking switch or junction pulls these away from their references
    emit("lead_p_vcm05_mv", (node("inp") - node(nets["vcm05"])) * 1e3)
    emit("lead_n_vcm05_mv", (node("inn") - node(nets["vcm05"])) * 1e3)
    emit("sum_vref06_mv", (node(nets["sum"]) - node(nets["vref06"])) * 1e3)
    emit("ina_out_v", node(nets["ina_out"]))
    emit("out_dc_v", node("out"))
    if core_current < design.DEAD_FRACTION * design.CORE_CURRENT_A:
        raise MeasurementError(f"bias core carries {core_current * 1e6:.3g} uA at the operating point, "
                               f"under half of its design current: the bias is dead")
    return core_current


def differential(plot):
    return vector(plot, "v(sp)") - vector(plot, "v(sn)")


# benches

def bench_ac(folder):
    operating_point(folder, design.CHANNEL)
    plot = analysis(folder, "ac.raw")
    frequency = vector(plot, "frequency").real
    response = vector(plot, "v(out)") / differential(plot)
    emit("gain_db", gain_db(frequency, response, 1e3))
    low, high = band_corners(frequency, response)
    emit("f_hp_hz", low)
    emit("f_lp_hz", high)
    reference = vector(plot, f"v({design.CHANNEL['vref06']})") / vector(plot, "v(out)")
    emit("vref06_to_out_db", gain_db(frequency, reference, 1e3))

    # the same sweep with gmin ten times lower must give the same corner; where its
    # operating point fails, the shift is left unmeasured and its row fails
    try:
        lower = analysis(folder, "ac_gmin.raw")
    except MeasurementError as reason:
        print(f"f_hp_gmin_shift_pct is not measured: {reason}", file=sys.stderr)
        return
    lower_response = vector(lower, "v(out)") / differential(lower)
    low_again, _ = band_corners(vector(lower, "frequency").real, lower_response)
    emit("f_hp_low_gmin_hz", low_again)
    emit("f_hp_gmin_shift_pct", abs(low_again - low) / low * 100)


def device_totals(names):
    """Per-device output noise vectors, leaving out their parts.

    A MOS gives onoise.m.PATH with parts onoise.m.PATH.id, .1overf and so on; a resistor gives
    onoise_r.PATH.rbody with parts rbody_thermal and rbody_1overf.
    """
    present = set(names)
    totals = []
    for name in names:
        if not re.match(r"onoise[._][a-z]*\.", name):
            continue
        if name.rsplit(".", 1)[0] in present:
            continue
        base = re.sub(r"_(thermal|1overf)$", "", name)
        if base != name and base in present:
            continue
        totals.append(name)
    return totals


def bench_noise(folder):
    operating_point(folder, design.CHANNEL)
    transfer = analysis(folder, "ac.raw")
    frequency = vector(transfer, "frequency").real
    response = vector(transfer, "v(out)") / differential(transfer)
    spectra = analysis(folder, "noise.raw")
    noise_frequency = vector(spectra, "frequency").real
    gain = np.abs(np.array([value_at(frequency, response, f) for f in noise_frequency]))

    def integrated(density):
        power = (np.asarray(density).real / gain) ** 2
        return float(np.sqrt(trapezoid(power, noise_frequency)))

    total = integrated(vector(spectra, "onoise_spectrum"))
    emit("vn_in_uvrms", total * 1e6)

    shares = {group: 0.0 for group, _ in design.NOISE_GROUPS}
    shares["other"] = 0.0
    for name in device_totals(spectra.names):
        group = next((label for label, pattern in design.NOISE_GROUPS if re.search(pattern, name)), "other")
        shares[group] += integrated(vector(spectra, name)) ** 2
    for group, power in shares.items():
        emit(f"share_{group}_uvrms", np.sqrt(power) * 1e6)


def bench_tran(folder):
    operating_point(folder, design.CHANNEL)
    plot = analysis(folder, "tran.raw")
    time = vector(plot, "time").real
    output = vector(plot, "v(out)").real
    gain, _ = gain_phase(time, output, differential(plot).real, 1e3, cycles=4, settle=1e-3)
    fit = fit_sine(time, output, 1e3, cycles=4, settle=1e-3)
    emit("gain_db", gain)
    emit("vout_pp", 2 * fit.amplitude)
    emit("thd_small_pct", thd_percent(fit))
    window = time >= time[-1] - 4e-3
    supply = -vector(plot, "i(vdd)").real
    emit("idd_ua", float(np.mean(supply[window])) * 1e6)


def bench_thd(folder):
    operating_point(folder, design.CHANNEL)
    plot = analysis(folder, "thd.raw")
    time = vector(plot, "time").real
    output = vector(plot, "v(out)").real
    fit = fit_sine(time, output, 1e3, cycles=5, settle=2e-3)
    emit("vout_pp", 2 * fit.amplitude)
    emit("thd_pct", thd_percent(fit))
    window = time >= time[-1] - 5e-3
    headroom = vector(plot, "v(vdd)").real - vector(plot, f"v({design.CHANNEL['buffer_tail']})").real
    emit("buffer_tail_vsd_min_v", float(np.min(headroom[window])))


def bench_cmrr(folder):
    operating_point(folder, design.CHANNEL)
    small = analysis(folder, "ac.raw")
    frequency = vector(small, "frequency").real
    differential_gain = abs(value_at(frequency, vector(small, "v(out)") / differential(small), 1e3))
    plot = analysis(folder, "tran.raw")
    time = vector(plot, "time").real
    common = 0.5 * (vector(plot, "v(sp)") + vector(plot, "v(sn)")).real
    common_gain_db, _ = gain_phase(time, vector(plot, "v(out)").real, common, 1e3, cycles=4, settle=1e-3)
    emit("adm_db", 20 * np.log10(differential_gain))
    emit("acm_db", common_gain_db)
    emit("cmrr_db", 20 * np.log10(differential_gain) - common_gain_db)


def bench_psrr(folder):
    operating_point(folder, design.CHANNEL)
    signal = analysis(folder, "ac_diff.raw")
    supply = analysis(folder, "ac_supply.raw")
    adm = gain_db(vector(signal, "frequency").real, vector(signal, "v(out)") / differential(signal), 1e3)
    avdd = gain_db(vector(supply, "frequency").real, vector(supply, "v(out)") / vector(supply, "v(vdd)"), 1e3)
    emit("adm_db", adm)
    emit("avdd_db", avdd)
    emit("psrr_db", adm - avdd)


def loop_margin(folder, name, driven, sense):
    """Phase margin of one loop from its voltage run and its current run."""
    voltage_run = analysis(folder, f"stab_{name}_v.raw")
    current_run = analysis(folder, f"stab_{name}_i.raw")
    frequency = vector(voltage_run, "frequency").real
    loop = loop_gain(vector(voltage_run, f"v({driven})"), vector(voltage_run, f"v({sense})"),
                     -vector(current_run, f"i({design.STAB_SOURCE[name]})"))
    margin, crossing = phase_margin(frequency, loop)
    emit(f"pm_{name}_deg", margin)
    emit(f"fu_{name}_hz", crossing)
    return margin


def worst(values):
    """Smallest of several margins, whatever their order."""
    values = list(values)
    if not values:
        raise MeasurementError("no margin to compare")
    return min(values)


def bench_stab(folder):
    operating_point(folder, design.OPEN)
    differential_mode = loop_margin(folder, "ina_dm", "x_p", "fb_p")
    common_mode = loop_margin(folder, "ina_cm", "x_p", "fb_p")
    emit("pm_ina_deg", worst([differential_mode, common_mode]))
    emit("pm_gain_deg", loop_margin(folder, "gain", "sum", "ota_inn"))
    emit("pm_buffer_deg", loop_margin(folder, "buffer", "out", "buf_fb"))
    emit("pm_ref_deg", loop_margin(folder, "ref", "vref06", "ref_inn"))


def bench_stab_modes(folder):
    operating_point(folder, design.OPEN)
    idle = loop_margin(folder, "vcm_idle", "vcm05", "vcm_inn")
    loaded = loop_margin(folder, "vcm_settle", "vcm05", "vcm_inn")
    emit("pm_vcm_deg", worst([idle, loaded]))
    emit("pm_gain_settle_deg", loop_margin(folder, "gain_settle", "ota_out", "gain_out"))
    band_edge = loop_margin(folder, "servo_edge", "ina_out", "sense")
    fast = loop_margin(folder, "servo_fast", "ina_out", "sense")
    emit("pm_servo_deg", worst([band_edge, fast]))
    differential_mode = loop_margin(folder, "ina_dm_servo", "x_p", "fb_p")
    common_mode = loop_margin(folder, "ina_cm_servo", "x_p", "fb_p")
    emit("pm_ina_servo_deg", worst([differential_mode, common_mode]))


def bench_startup(folder):
    design_current = operating_point(folder, design.CHANNEL)
    plot = analysis(folder, "startup.raw")
    time = vector(plot, "time").real
    core = vector(plot, f"v({design.CHANNEL['rs_hi']})").real / design.RS_OHMS
    emit("ibias_final_ua", core[-1] * 1e6)
    start = settle_time(time, core, design_current, tolerance=0.05, dead_fraction=design.DEAD_FRACTION)
    if start is None:
        # a bias that never starts has no start-up time, so the row finds no figure and fails
        print(f"t_start_us is not measured: the bias current ends at {core[-1] * 1e6:.3g} uA against "
              f"{design_current * 1e6:.3g} uA at the operating point", file=sys.stderr)
        return
    emit("t_start_us", start * 1e6)


BENCHES = {
    "ac": bench_ac,
    "noise": bench_noise,
    "tran": bench_tran,
    "thd": bench_thd,
    "cmrr": bench_cmrr,
    "psrr": bench_psrr,
    "stab": bench_stab,
    "stab_modes": bench_stab_modes,
    "startup": bench_startup,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except (RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
