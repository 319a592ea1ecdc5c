import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402


# FIGURES FROM A LOG

def test_figures_are_read_by_name():
    log = "noise\ngm_plus = 6.77642E-05\nc_in = 7.99e-11\nother = 3\n"
    assert bench.read_figures(log, ("gm_plus", "c_in"), "log") == {"gm_plus": 6.77642e-05, "c_in": 7.99e-11}


@pytest.mark.parametrize("log", ["gm_plus = 1e-5\n", "gm_plus = 1e-5\nc_in = \n", "gm_plus = 1e-5\nc_in = abc\n",
                                 "gm_plus = 1e-5\nc_in = nan\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(MeasureError):
        bench.read_figures(log, ("gm_plus", "c_in"), "log")


# VCM FROM THE FIXTURE

def test_fixture_level_is_read(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("* feeds\n.param vcm_level=0.55\nvvcm vcm_src 0 dc {vcm_level}\n")
    assert bench.fixture_level(str(fixture)) == 0.55


@pytest.mark.parametrize("text", ["vvcm vcm_src 0 dc 0.50\n", ".param vcm_level=0.5\n.param vcm_level=0.6\n",
                                  ".param vcm_level=half\n"])
def test_missing_repeated_or_garbled_level_fails(tmp_path, text):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(text)
    with pytest.raises(MeasureError):
        bench.fixture_level(str(fixture))


def test_channel_fixture_sets_vcm():
    assert bench.VCM == 0.50


# PSEUDO-RESISTOR LAW

def law_sweep(i0, vf, vr, ileak):
    voltage = np.arange(-0.35, 0.3501, 0.002)
    law = {"i0": i0, "vf": vf, "vr": vr, "ileak": ileak}
    return voltage, bench.law_current(law, voltage)


@pytest.mark.parametrize("vf, vr", [(0.12, 0.08), (0.08, 0.12)])
def test_law_fit_recovers_unequal_slopes_in_both_orders(vf, vr):
    voltage, current = law_sweep(2e-12, vf, vr, -3e-14)
    law = bench.fit_law(voltage, current)
    assert law["vf"] == pytest.approx(vf, rel=0.03)
    assert law["vr"] == pytest.approx(vr, rel=0.03)
    assert law["i0"] == pytest.approx(2e-12, rel=0.1)
    assert law["ileak"] == pytest.approx(-3e-14, rel=0.2)


def test_law_fit_needs_a_sweep_across_zero():
    voltage, current = law_sweep(2e-12, 0.1, 0.1, 0.0)
    with pytest.raises(MeasureError):
        bench.fit_law(voltage[voltage > 0.01], current[voltage > 0.01])


def test_bias_point_and_incremental_resistance():
    law = {"i0": 1e-12, "vf": 0.1, "vr": 0.1, "ileak": 0.0}
    assert bench.law_resistance(law, 0.0) == pytest.approx(0.1 / 2e-12)
    bias = bench.law_bias(law, -1e-12)
    assert bias < 0
    assert bench.law_current(law, bias) == pytest.approx(-1e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        bench.law_bias(law, 1.0)


# NOISE FIT

@pytest.mark.parametrize("white, flicker", [(35e-9, 1.2e-6), (70e-9, 1.2e-6), (35e-9, 2.4e-6)])
def test_noise_fit_recovers_white_and_flicker(white, flicker):
    frequency = np.geomspace(0.5, 1e5, 54)
    density = np.sqrt(white ** 2 + flicker ** 2 / frequency)
    fitted_white, fitted_flicker = bench.fit_noise(frequency, density)
    assert fitted_white == pytest.approx(white, rel=1e-3)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-3)


def test_noise_fit_rejects_bad_points():
    with pytest.raises(MeasureError):
        bench.fit_noise([1, 10, 100, 1000], [1e-6, 0.0, 1e-7, 1e-8])


# OUTPUT RANGE

def sweeps(bottom_knee, top_knee, step=2e-3):
    voltage = np.arange(0.0, 1.2001, 0.005)
    gm = np.full_like(voltage, 60e-6)
    # output conductance rises steeply beyond each knee, as in triode
    conductance = 2.5e-7 * (1 + np.exp((bottom_knee - voltage) / 0.02) + np.exp((voltage - top_knee) / 0.02))
    current = -np.cumsum(conductance) * 0.005
    high = np.column_stack([voltage, current + gm * step])
    low = np.column_stack([voltage, current - gm * step])
    return high, low


@pytest.mark.parametrize("bottom, top", [(0.25, 0.95), (0.35, 0.85)])
def test_output_range_finds_both_knees(bottom, top):
    high, low = sweeps(bottom, top)
    out_min, out_max, gain = bench.output_range(0.5, high, low, 2e-3)
    assert gain == pytest.approx(240, rel=0.05)
    assert out_min == pytest.approx(bottom, abs=0.01)
    assert out_max == pytest.approx(top, abs=0.01)


def test_output_range_rejects_unequal_sweeps():
    high, low = sweeps(0.25, 0.95)
    with pytest.raises(MeasureError):
        bench.output_range(0.5, high, low[:-1], 2e-3)


# TONE AND ERRORS

def tone(gain, phase_deg, frequency=1e3, cycles=20, step=2e-6):
    time = np.arange(0.0, cycles / frequency, step)
    signal = gain * np.sin(2 * np.pi * frequency * time + math.radians(phase_deg)) + 0.5 + 3.0 * time
    return time, signal


@pytest.mark.parametrize("gain, phase", [(11.4, -0.9), (5.7, 30.0), (11.4, 179.0)])
def test_tone_phasor_gives_gain_and_phase(gain, phase):
    time, signal = tone(gain, phase)
    phasor = bench.tone_phasor(time, signal, 1e3, 10)
    assert abs(phasor) == pytest.approx(gain, rel=1e-6)
    assert math.degrees(math.atan2(phasor.imag, phasor.real)) == pytest.approx(phase, abs=1e-4)


def test_tone_phasor_needs_whole_cycles():
    time, signal = tone(11.4, 0.0, cycles=5)
    with pytest.raises(MeasureError):
        bench.tone_phasor(time, signal, 1e3, 10)


@pytest.mark.parametrize("model, transistor", [(21.4, 21.1), (20.8, 21.1)])
def test_gain_error_is_a_magnitude_of_either_sign(model, transistor):
    assert bench.gain_error(model, transistor) == pytest.approx(0.3)


def test_phase_error_wraps_and_shows_a_sign_swap():
    assert bench.phase_error(-0.9, -0.8) == pytest.approx(-0.1)
    assert abs(bench.phase_error(179.1, -0.9)) == pytest.approx(180.0)


# WIRE LOADS AND ENVIRONMENT

def test_wire_loads_are_read_from_the_top_netlist(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("xwire_xp xp vss cparasitic c=12f\nxwire_xm xm vss cparasitic c=12f\n"
                       "xwire_out out vss cparasitic c=20f\n")
    assert bench.wire_loads(str(netlist)) == pytest.approx({"xp": 12e-15, "xm": 12e-15, "out": 20e-15})
    netlist.write_text("xwire_xp xp vss cparasitic c=12f\n")
    with pytest.raises(MeasureError):
        bench.wire_loads(str(netlist))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 2


# TRANSCONDUCTANCE AND ITS POLE

@pytest.mark.parametrize("pole", [190e3, 380e3])
def test_transconductance_pole_from_its_phase(pole):
    frequency = np.geomspace(100, 1e8, 121)
    gm = 68e-6 / (1 + 1j * frequency / pole)
    low, fitted = bench.transconductance(np.column_stack([frequency, gm.real, gm.imag]))
    assert low == pytest.approx(68e-6, rel=1e-3)
    assert fitted == pytest.approx(pole, rel=0.01)


def test_transconductance_without_a_pole_in_the_sweep_fails():
    frequency = np.geomspace(100, 1e4, 41)
    gm = 68e-6 / (1 + 1j * frequency / 1e6)
    with pytest.raises(MeasureError):
        bench.transconductance(np.column_stack([frequency, gm.real, gm.imag]))
    with pytest.raises(MeasureError):
        bench.transconductance(np.column_stack([frequency, -gm.real, -gm.imag]))


# MODEL BAND EDGES

def test_band_edges_of_a_single_pole_loop():
    params = dict(VDD=1.2, VCM=0.5, C_IN=80e-12, C_F=6.67e-12, C_XM=0.0, C_IN_P=80e-12, C_F_P=6.67e-12, C_XP=0.0,
                  C_OUT=7.4e-12, GM=55e-6, F_P2=1e12, R_OUT=1e12, I_SOURCE=1e-5, I_SINK=1e-5, OUT_MIN=0.1,
                  OUT_MAX=1.1, I_GATE=0.0, PS_I0=1e-12, PS_VF=0.1, PS_VR=0.1, PS_ILEAK=0.0, EN_WHITE=0.0,
                  EN_FLICKER=0.0, IN_PS=0.0, DT_S=1e-6, NOISE=0, SEED=1)
    beta = params["C_F"] / (params["C_IN"] + params["C_F"])
    f_high, f_low = bench.band_edges(params)
    assert f_high == pytest.approx(beta * params["GM"] / (2 * math.pi * (params["C_OUT"] + params["C_F"] * (1 - beta))),
                                   rel=0.05)
    assert f_low == pytest.approx(2 * params["PS_I0"] / params["PS_VF"] / (2 * math.pi * params["C_F"]), rel=0.02)


# INPUT OPERATING POINT

@pytest.mark.parametrize("slope", [1e-12, -1e-12])
def test_input_level_where_gate_current_meets_the_drop(slope):
    law = {"i0": 1e-13, "vf": 0.1, "vr": 0.1, "ileak": 0.0}
    voltage = np.arange(0.15, 0.8501, 0.005)
    current = 5e-14 + slope * (voltage - 0.5)
    level = bench.operating_common_mode(law, voltage, current)
    drawn = 5e-14 + slope * (level - 0.5)
    assert bench.law_current(law, level - 0.5) == pytest.approx(-drawn, rel=1e-3)
    assert level < 0.5


def test_input_level_without_a_solution_fails():
    law = {"i0": 1e-16, "vf": 0.1, "vr": 0.1, "ileak": 0.0}
    voltage = np.arange(0.45, 0.5501, 0.005)
    with pytest.raises(MeasureError):
        bench.operating_common_mode(law, voltage, np.full_like(voltage, 1e-12))
