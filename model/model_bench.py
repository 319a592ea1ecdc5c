import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
from measure import MeasureError, read_columns  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model  # noqa: E402

TONE_HZ = 1e3
TONE_V = 1e-3         # small enough that slew and clipping stay out of the gain
TONE_DT = 0.5e-6
TONE_CYCLES = 20
# The law is fitted over the drop that a few picoamperes give and the 120 mV output swing on
# top of it. Beyond 0.2 V the element at ff_hot leaves the tanh and conducts again.
LAW_SPAN = 0.2
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


# SIMULATION

def fixture_level(path, name="vcm_level"):
    """The one .param line of the channel's fixture that sets a level, such as vcm's."""
    with open(path) as handle:
        values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} lines set {name}, not one")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number: {values[0]}") from None


VCM = fixture_level(os.path.join(ROOT, "bench", "fixture.spice"))


def read_figures(text, names, source):
    """Pick 'name = number' lines out of a log; every name asked for must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: {match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no figure for {', '.join(missing)}")
    return found


def flatten(path, root):
    """Copy a deck with its relative .include lines inlined, so it runs from any folder."""
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                inner = flatten(os.path.join(root, words[1].strip('"')), root)
                lines.extend(line for line in inner if line.strip().lower() != ".end")
            else:
                lines.append(line.rstrip("\n"))
    return lines


def write_deck(folder, name, template_lines, params, netlist=None):
    """Title line, the corner's header and cells, the parameters, then the template's body."""
    body = list(template_lines)
    deck = [body[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {netlist or os.environ['SIGNOFF_NETLIST']}"]
    deck += [f".param {key}={value!r}" for key, value in params.items()]
    deck += [line for line in body[1:] if not line.lower().startswith(".param ") or not params]
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def run_deck(folder, name, template, params=None, figures=(), netlist=None):
    lines = flatten(os.path.join(ROOT, template), ROOT)
    deck = write_deck(folder, name, lines, params or {}, netlist)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isfile(os.path.join(folder, ".spiceinit")):
        shutil.copy(os.path.join(kit, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", log, re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed (see {name}.log)")
    return read_figures(log, figures, name + ".log")


# MEASUREMENTS

def fit_law(voltage, current, tolerance=0.05):
    """Fit i = i_sat*tanh(v/v_scale) + i_leak by least squares, v_scale by a grid and then golden sections."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.size < 8 or voltage.size != current.size or not (voltage.min() < 0 < voltage.max()):
        raise MeasureError("pseudo-resistor law: the sweep must cross zero with at least 8 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasureError("pseudo-resistor law: the sweep holds a value that is not finite")

    def solve(scale):
        matrix = np.column_stack([np.tanh(voltage / scale), np.ones_like(voltage)])
        solution, *_ = np.linalg.lstsq(matrix, current, rcond=None)
        return np.sum((matrix @ solution - current) ** 2), solution

    scales = np.geomspace(0.01, 2.0, 241)
    errors = [solve(scale)[0] for scale in scales]
    best = int(np.argmin(errors))
    if best in (0, scales.size - 1):
        raise MeasureError(f"pseudo-resistor law: the voltage scale lies at the grid's end ({scales[best]:.3g} V)")

    # Golden-section search between the best point's neighbours
    low, high = scales[best - 1], scales[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if solve(inner_low)[0] < solve(inner_high)[0]:
            high = inner_high
        else:
            low = inner_low
    scale = 0.5 * (low + high)
    error, (i_sat, i_leak) = solve(scale)
    if i_sat <= 0:
        raise MeasureError("pseudo-resistor law: the fit gives no forward current")
    if math.sqrt(error / voltage.size) > tolerance * i_sat:
        raise MeasureError(f"pseudo-resistor law: the sweep departs from the tanh by "
                           f"{math.sqrt(error / voltage.size):.3e} A rms, over {tolerance:g} of {i_sat:.3e} A")
    return {"i_sat": float(i_sat), "v_scale": float(scale), "i_leak": float(i_leak),
            "rms_error": math.sqrt(error / voltage.size)}


def law_params(law, target=0.0, span=1.0):
    """The law in the model's own parameter names, as run_model's helpers take it."""
    return {"PS_I_SAT": law["i_sat"], "PS_V_SCALE": law["v_scale"], "PS_I_LEAK": law["i_leak"],
            "I_GATE": -target, "VDD": span}


def law_current(law, voltage):
    return run_model.pseudo_current(law_params(law), voltage)


def law_bias(law, target, span=1.0):
    """Voltage across the pseudo-resistor where its current equals target."""
    try:
        return run_model.gate_drop(law_params(law, target, span))
    except run_model.ModelError:
        raise MeasureError(f"pseudo-resistor law: no bias point for {target:.3e} A within {span} V") from None


def gate_sweep(data):
    """The input current's sweep in rising order; a level whose operating point failed reads -1 V."""
    failed = int(np.sum(data[:, 1] <= 0))
    if failed:
        raise MeasureError(f"ota_gate: the operating point failed at {failed} of {len(data)} levels")
    if data.shape[0] < 4:
        raise MeasureError("ota_gate: fewer than four levels")
    return data[np.argsort(data[:, 1])]


def operating_common_mode(law, voltage, current, centre=VCM):
    """Input level v where the gate current i(v) drops exactly v - centre across the pseudo-resistor."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    mismatch = np.full(voltage.size, np.nan)
    for k, (level, drawn) in enumerate(zip(voltage, current)):
        try:
            mismatch[k] = centre + law_bias(law, -drawn) - level
        except MeasureError:
            continue
    roots = [k for k in range(voltage.size - 1)
             if np.isfinite(mismatch[k]) and np.isfinite(mismatch[k + 1]) and mismatch[k] * mismatch[k + 1] <= 0]
    if not roots:
        raise MeasureError("input level: no point where the gate current and the pseudo-resistor agree")
    levels = [voltage[k] + (voltage[k + 1] - voltage[k]) * mismatch[k] / (mismatch[k] - mismatch[k + 1])
              if mismatch[k] != mismatch[k + 1] else voltage[k] for k in roots]
    return float(min(levels, key=lambda level: abs(level - centre)))


def law_resistance(law, voltage):
    return 1.0 / run_model.pseudo_conductance(law_params(law), voltage)


def fit_noise(frequency, density):
    """Fit S(f) = white^2 + flicker^2/f to a density in units/sqrt(Hz), by relative least squares."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.size < 4 or np.any(frequency <= 0) or np.any(power <= 0):
        raise MeasureError("noise fit: needs four or more positive points")
    matrix = np.column_stack([1.0 / power, 1.0 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    if white < 0 or flicker < 0:
        raise MeasureError(f"noise fit: negative part (white {white:.3e}, flicker {flicker:.3e})")
    return math.sqrt(white), math.sqrt(flicker)


def output_range(level, high, low, step, share=0.5):
    """Output levels between which the OTA's open-loop gain stays above share of its gain at level."""
    voltage = high[:, 0]
    if voltage.size < 5 or not np.array_equal(voltage, low[:, 0]):
        raise MeasureError("output range: the two sweeps differ in their points")
    gm = (high[:, 1] - low[:, 1]) / (2 * step)
    conductance = -np.gradient(0.5 * (high[:, 1] + low[:, 1]), voltage)
    if np.any(conductance <= 0) or np.any(gm <= 0):
        raise MeasureError("output range: transconductance or output conductance is not positive")
    gain = gm / conductance
    middle = np.interp(level, voltage, gain)
    inside = gain >= share * middle
    centre = int(np.argmin(np.abs(voltage - level)))
    if not inside[centre]:
        raise MeasureError("output range: the level itself is outside")
    bottom = centre
    while bottom > 0 and inside[bottom - 1]:
        bottom -= 1
    top = centre
    while top < len(voltage) - 1 and inside[top + 1]:
        top += 1
    return voltage[bottom], voltage[top], middle


def transconductance(data, frequency=1e3):
    """Low-frequency transconductance and the equivalent pole, where its phase reaches -45 degrees."""
    scale, gm = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if scale[0] > frequency or np.any(np.diff(scale) <= 0):
        raise MeasureError("transconductance: the sweep must rise from below the reference frequency")
    low = np.interp(frequency, scale, gm.real)
    if low <= 0:
        raise MeasureError("transconductance: not positive at the reference frequency")
    phase = np.degrees(np.unwrap(np.angle(gm)))
    beyond = np.nonzero(phase <= -45.0)[0]
    if beyond.size == 0 or beyond[0] == 0:
        raise MeasureError("transconductance: the phase never reaches -45 degrees in the sweep")
    k = beyond[0]
    fraction = (-45.0 - phase[k - 1]) / (phase[k] - phase[k - 1])
    pole = 10 ** (np.log10(scale[k - 1]) + fraction * (np.log10(scale[k]) - np.log10(scale[k - 1])))
    return low, pole


def tone_phasor(time, signal, frequency, cycles):
    """Complex amplitude of a tone over the last whole cycles of a record, offset and drift removed."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    start = time[-1] - cycles / frequency
    if start < time[0] - 1e-12:
        raise MeasureError(f"tone: the record is shorter than {cycles} cycles")
    keep = time >= start
    if keep.sum() < 8 * cycles:
        raise MeasureError("tone: too few points in the cycles analysed")
    angle = 2 * np.pi * frequency * time[keep]
    matrix = np.column_stack([np.sin(angle), np.cos(angle), np.ones(keep.sum()), time[keep] - start])
    (sine, cosine, _, _), *_ = np.linalg.lstsq(matrix, signal[keep], rcond=None)
    return complex(sine, cosine)


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def phase_error(model_deg, transistor_deg):
    return (model_deg - transistor_deg + 180.0) % 360.0 - 180.0


# PARAMETERS

def wire_loads(path):
    loads = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^xwire_\w+\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", line, re.IGNORECASE)
            if match:
                loads[match.group(1)] = spice_number(match.group(2))
    if not {"xp", "xm", "out"} <= loads.keys():
        raise MeasureError(f"{path}: no wire load on xp, xm or out")
    return loads


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise MeasureError(f"unreadable number {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def block_parameters(folder, vdd):
    caps = run_deck(folder, "caps", "model/caps_block.spice", figures=(
        "c_in", "c_f", "c_xm_total", "c_in_p", "c_f_p", "c_xp_total", "c_out_total", "c_adc"))

    run_deck(folder, "pseudo", "model/pseudo_block.spice", {"vcm": VCM, "vbias": VCM, "span": LAW_SPAN})
    law_data = read_columns(os.path.join(folder, "pseudo_law.txt"), 2)
    law = fit_law(VCM - law_data[:, 0], law_data[:, 1])

    # The pair's common mode is vcm less the pseudo-resistor's drop under the gate current,
    # which itself follows the common mode.
    run_deck(folder, "ota_gate", "model/ota_gate.spice", {"level": VCM, "feed_level": VCM})
    gate = gate_sweep(read_columns(os.path.join(folder, "ota_gate.txt"), 4))
    common_mode = operating_common_mode(law, gate[:, 1], gate[:, 2])
    i_gate = float(np.interp(common_mode, gate[:, 1], gate[:, 2]))

    ota_figures = ("ref_v", "i_offset", "gm_minus", "c_minus", "g_out", "c_ota_out", "i_source", "i_sink")
    ota = run_deck(folder, "ota", "model/ota_block.spice", {"cm": common_mode, "level": VCM, "step": 2e-3},
                   ota_figures)
    gm_plus, pole = transconductance(read_columns(os.path.join(folder, "ota_gm.txt"), 3))
    if ota["gm_minus"] >= 0:
        raise MeasureError(f"ota: transconductance from minus is not negative ({ota['gm_minus']:.3e})")
    if ota["g_out"] <= 0:
        raise MeasureError("ota: output conductance is not positive")

    high = read_columns(os.path.join(folder, "ota_sweep_high.txt"), 2)
    low = read_columns(os.path.join(folder, "ota_sweep_low.txt"), 2)
    out_min, out_max, _ = output_range(VCM, high, low, 2e-3)
    noise = read_columns(os.path.join(folder, "ota_noise.txt"), 2)
    en_white, en_flicker = fit_noise(noise[:, 0], noise[:, 1])

    bias = law_bias(law, -i_gate)
    run_deck(folder, "pseudo_noise", "model/pseudo_noise.spice",
             {"vcm": VCM, "vbias": VCM + bias, "igate": i_gate}, ("v_a",))
    density = read_columns(os.path.join(folder, "pseudo_noise.txt"), 2)
    in_ps = float(np.median(density[:, 1]))

    wires = wire_loads(os.path.join(ROOT, "netlist", "cusp_exg.spice"))
    return {
        "VDD": vdd,
        "VCM": VCM,
        "C_IN": caps["c_in"],
        "C_F": caps["c_f"],
        "C_XM": caps["c_xm_total"] - caps["c_in"] - caps["c_f"] + ota["c_minus"] + wires["xm"],
        "C_IN_P": caps["c_in_p"],
        "C_F_P": caps["c_f_p"],
        "C_XP": caps["c_xp_total"] - caps["c_in_p"] - caps["c_f_p"] + ota["c_minus"] + wires["xp"],
        "C_OUT": caps["c_out_total"] - caps["c_f"] + caps["c_adc"] + ota["c_ota_out"] + wires["out"],
        "GM": 0.5 * (gm_plus - ota["gm_minus"]),
        "F_P2": pole,
        "R_OUT": 1.0 / ota["g_out"],
        "I_SOURCE": ota["i_source"],
        "I_SINK": ota["i_sink"],
        "OUT_MIN": out_min,
        "OUT_MAX": out_max,
        "I_GATE": i_gate,
        "PS_I_SAT": law["i_sat"],
        "PS_V_SCALE": law["v_scale"],
        "PS_I_LEAK": law["i_leak"],
        "EN_WHITE": en_white,
        "EN_FLICKER": en_flicker,
        "IN_PS": in_ps,
    }, {"ps_r_bias": float(law_resistance(law, bias)), "ps_bias_v": bias, "ps_fit_error": law["rms_error"],
        "pair_cm_v": common_mode, "ref_v": ota["ref_v"]}


# MODEL RUN

def model_gain(folder, params):
    parameter_file = os.path.join(folder, "cusp_exg_params.svh")
    run_model.write_params(parameter_file, dict(params, DT_S=TONE_DT, NOISE=0, SEED=1))
    record = os.path.join(folder, "tone.txt")
    time = np.arange(0.0, TONE_CYCLES / TONE_HZ + 1e-6, 2e-6)
    run_model.write_record(record, time, TONE_V * np.sin(2 * np.pi * TONE_HZ * time),
                           f"{TONE_HZ:g} Hz tone, {TONE_V:g} V differential\ntime_s vd_v")
    data = run_model.read_record(run_model.run(parameter_file, record, folder))
    phasor = tone_phasor(data[:, 0], data[:, 1], TONE_HZ, TONE_CYCLES // 2) / TONE_V
    return 20 * math.log10(abs(phasor)), math.degrees(math.atan2(phasor.imag, phasor.real))


def band_edges(params):
    """Band edges of the model's own equations, linearised at its bias, 3 dB below the 1 kHz gain."""
    frequency = np.geomspace(1e-4, 1e7, 2201)
    gain = 20 * np.log10(np.abs(run_model.small_signal_gain(params, frequency)))
    cut = 20 * np.log10(abs(run_model.small_signal_gain(params, TONE_HZ))) - 3
    above = gain >= cut
    if above[0] or above[-1] or not above.any():
        raise MeasureError("model band edges: the gain does not fall 3 dB on both sides")
    first = np.argmax(above)
    last = len(above) - 1 - np.argmax(above[::-1])
    return (float(np.interp(cut, gain[last:last + 2][::-1], frequency[last:last + 2][::-1])),
            float(np.interp(cut, gain[first - 1:first + 1], frequency[first - 1:first + 1])))


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="model bench: block parameters, model run, transistor gain")
    parser.parse_args(arguments)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"model: {name} is not set (run through signoff)", file=sys.stderr)
            return 2
    folder = os.environ["SIGNOFF_DIR"]
    try:
        params, extra = block_parameters(folder, float(os.environ["SIGNOFF_VDD"]))
        gain_db, phase_deg = model_gain(folder, params)
        channel = run_deck(folder, "channel_ac", "bench/ac.spice",
                           figures=("gain_db", "phase_deg", "f_high_hz", "f_low_hz"))
        f_high, f_low = band_edges(dict(params, DT_S=TONE_DT, NOISE=0, SEED=1))
    except (MeasureError, run_model.ModelError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name, value in {**params, **extra}.items():
            handle.write(f"{name} {value:.6e}\n")
    figures = {
        "model_gain_db": gain_db,
        "transistor_gain_db": channel["gain_db"],
        "gain_error_db": gain_error(gain_db, channel["gain_db"]),
        "phase_error_deg": phase_error(phase_deg, channel["phase_deg"]),
        "model_f_high_hz": f_high,
        "model_f_low_hz": f_low,
        "transistor_f_high_hz": channel["f_high_hz"],
        "transistor_f_low_hz": channel["f_low_hz"],
        "ota_gm_us": params["GM"] * 1e6,
        "ota_r_out_mohm": params["R_OUT"] * 1e-6,
        "ps_r_bias_gohm": extra["ps_r_bias"] * 1e-9,
        "ps_i_sat_pa": params["PS_I_SAT"] * 1e12,
        "ps_v_scale_mv": params["PS_V_SCALE"] * 1e3,
        "ps_i_leak_pa": params["PS_I_LEAK"] * 1e12,
        "ps_fit_rms_pa": extra["ps_fit_error"] * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
