import math
import os
import shutil

import numpy as np
import pytest

from measure.periods import MeasureError
from model import equations as eq
from model.bench import core_chopped, core_dc, held_loop, model, phase_widths, transistor_gain
from model.records import band_rms, noise_record
from measure.periods import load_record
from model.spice import check_log, pick, printed

CASES = os.path.join(os.path.dirname(__file__), "cases")


# GAIN

def test_ideal_gain_from_a_known_ratio():
    assert eq.ideal_gain(351e-6, -350e-6, 100.0) == pytest.approx(100.0 * 351 / 350)
    assert eq.ideal_gain(-351e-6, 350e-6, 100.0) == pytest.approx(100.0 * 351 / 350)
    with pytest.raises(MeasureError):
        eq.ideal_gain(351e-6, 350e-6, 100.0)
    with pytest.raises(MeasureError):
        eq.ideal_gain(351e-6, -350e-6, 1.0)


def test_closed_loop_gain_is_the_mean_over_both_extremes_in_either_order():
    assert eq.closed_loop_gain(100.0, [1e4]) == pytest.approx(100.0 * 1e4 / (1 + 1e4))
    both = eq.closed_loop_gain(100.0, [1e4, 4e3])
    assert both == pytest.approx(eq.closed_loop_gain(100.0, [4e3, 1e4]))
    assert both == pytest.approx(50.0 * (1e4 / (1 + 1e4) + 4e3 / (1 + 4e3)))
    with pytest.raises(MeasureError):
        eq.closed_loop_gain(100.0, [])


def test_signed_gain_keeps_its_sign_and_offset_cancels():
    assert eq.signed_gain(0.999 + 1e-3, -0.999 + 1e-3, 0.01) == pytest.approx(99.9)
    assert eq.signed_gain(-0.999, 0.999, 0.01) == pytest.approx(-99.9)


def test_demodulation_follows_the_q_phases():
    time = np.arange(6.0)
    q1 = np.array([3.3, 3.3, 3.3, 0.0, 0.0, 0.0])
    q2 = np.array([0.0, 0.0, 3.3, 3.3, 3.3, 0.0])
    current = np.ones(6)
    assert list(eq.demodulated(time, current, q1, q2, 1.65)) == [1, 1, 0, -1, -1, 0]
    assert list(eq.demodulated(time, current, q2, q1, 1.65)) == [-1, -1, 0, 1, 1, 0]


# LOOP

def two_pole(frequency, t0, first, second):
    s = 1j * np.asarray(frequency)
    return t0 / ((1 + s / first) * (1 + s / second))


def test_loop_fit_recovers_a_known_two_pole_loop():
    frequency = np.logspace(-1, 8, 181)
    t = two_pole(frequency, 1.25e4, 1.1, 1.2e6)
    t0, first = eq.single_pole_fit(frequency, t, 10.0)
    assert t0 == pytest.approx(1.25e4, rel=1e-3) and first == pytest.approx(1.1, rel=1e-3)
    unity, margin = eq.crossover(frequency, t)
    assert unity == pytest.approx(1.25e4 * 1.1, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 1.2e6)), abs=0.05)
    assert eq.second_pole(unity, margin, first) == pytest.approx(1.2e6, rel=0.05)


def test_a_loop_that_never_crosses_fails():
    frequency = np.logspace(-1, 3, 41)
    with pytest.raises(MeasureError):
        eq.crossover(frequency, two_pole(frequency, 1e4, 1e6, 1e7))


# OFFSET

def test_injection_offset_from_known_charges_and_signs():
    # 10 fC a edge out of INP alone: 2 x 200 kHz x 10 fC = 4 nA through 500 Ohm, 2 uV
    assert eq.injection_offset(10e-15, 0.0, 0.0, 0.0, 200e3, 990.0, 990.0) == pytest.approx(2e-6)
    assert eq.injection_offset(0.0, 10e-15, 0.0, 0.0, 200e3, 990.0, 990.0) == pytest.approx(-2e-6)
    assert eq.injection_offset(0.0, 0.0, 10e-15, 0.0, 200e3, 990.0, 990.0) == pytest.approx(-3.96e-6)
    assert eq.injection_offset(0.0, 0.0, 0.0, 10e-15, 200e3, 990.0, 990.0) == pytest.approx(3.96e-6)
    assert eq.injection_offset(10e-15, 10e-15, 0.0, 0.0, 200e3, 990.0, 990.0) == 0
    # CH2's charge balanced: equal charges into FB and the REF side behind equal resistances
    assert eq.injection_offset(0.0, 0.0, 10e-15, 10e-15, 200e3, 990.0, 990.0) == 0


def test_raw_offset_turns_with_the_phases_and_the_common_part_does_not():
    phase1, phase2 = 100 * (1e-3 + 2e-6), 100 * (-1e-3 + 2e-6)
    assert eq.raw_offset(phase1, phase2) == pytest.approx(1e-3)
    assert eq.raw_offset(phase2, phase1) == pytest.approx(-1e-3)
    assert eq.held_common(phase1, phase2) == pytest.approx(2e-6)
    assert eq.held_common(phase2, phase1) == pytest.approx(2e-6)


def test_width_offset_of_the_pins_tolerance():
    # 4 mV of raw offset and 2 x 5 ns of width difference in 5 us leave 8 uV
    assert eq.width_offset(4e-3, 2.505e-6, 2.495e-6, 5e-6) == pytest.approx(8e-6)
    assert eq.width_offset(4e-3, 2.495e-6, 2.505e-6, 5e-6) == pytest.approx(-8e-6)
    assert eq.width_offset(-4e-3, 2.495e-6, 2.505e-6, 5e-6) == pytest.approx(8e-6)


def test_post_demodulator_offset_sign_and_size():
    # about 11 uV a mV at g_o/Gm_d = 0.011
    assert eq.post_demodulator_offset(3.5e-6, 0.318e-3, 1e-3) == pytest.approx(-11.0e-6, rel=1e-3)
    assert eq.post_demodulator_offset(3.5e-6, 0.318e-3, -1e-3) == pytest.approx(11.0e-6, rel=1e-3)


def test_phase_widths_of_known_pulses_and_swapped_lines():
    time = np.linspace(0, 15e-6, 15001)
    phase = np.mod(time - 2.5e-6, 5e-6)
    p1 = np.where((phase > 2.51e-6) & (phase < 4.99e-6), 3.3, 0.0)
    p2 = np.where((phase > 0.01e-6) & (phase < 2.49e-6), 3.3, 0.0)
    w1, w2 = phase_widths(time, p1, 1.65), phase_widths(time, p2, 1.65)
    assert w1 == pytest.approx(2.48e-6, abs=2e-9) and w2 == pytest.approx(2.48e-6, abs=2e-9)
    p2_long = np.where((phase > 0.01e-6) & (phase < 2.50e-6), 3.3, 0.0)
    assert phase_widths(time, p2_long, 1.65) - w1 == pytest.approx(10e-9, abs=2e-9)
    assert w1 - phase_widths(time, p2_long, 1.65) == pytest.approx(-10e-9, abs=2e-9)
    with pytest.raises(MeasureError):
        phase_widths(time, np.zeros_like(time), 1.65)


# RIPPLE

def test_ripple_of_a_known_raw_offset():
    # fc 12.6 kHz, 1 mV raw: pi x 0.063 x 1 mV = 0.198 mV input-referred, ~19.8 mV at OUT
    assert eq.ripple_input(1e-3, 12.6e3, 200e3) == pytest.approx(math.pi * 0.063e-3)
    assert eq.ripple_input(-1e-3, 12.6e3, 200e3) == pytest.approx(math.pi * 0.063e-3)


def test_triangle_is_whole_periods_of_the_right_height_and_phase():
    time = np.arange(4000) / 800e3
    wave = eq.triangle(time, 2e-3, 200e3)
    assert np.ptp(wave) == pytest.approx(2e-3)
    assert np.mean(wave) == pytest.approx(0, abs=1e-12)
    assert wave[0] == pytest.approx(-1e-3) and wave[2] == pytest.approx(1e-3)
    spectrum = np.abs(np.fft.rfft(wave))
    assert np.fft.rfftfreq(time.size, 1 / 800e3)[np.argmax(spectrum)] == pytest.approx(200e3)


# NOISE

def test_band_noise_of_a_known_white_and_flicker_density():
    # 10 nV/rtHz white with a 10 Hz corner, 0.1 Hz to 1 kHz
    expected = 10e-9 * math.sqrt(999.9 + 10 * math.log(1e4))
    assert eq.band_noise(10e-9, 10 * (10e-9) ** 2, 0.1, 1e3) == pytest.approx(expected)
    assert eq.band_noise(10e-9, 0.0, 0.1, 1e3) == pytest.approx(10e-9 * math.sqrt(999.9))
    with pytest.raises(MeasureError):
        eq.band_noise(10e-9, 0.0, 1e3, 0.1)


def test_flicker_fit_recovers_white_and_corner_in_both_orders():
    frequency = np.logspace(-1, 3, 21)
    for white, corner in ((3e-9, 40.0), (40e-9, 3.0)):
        density = white * np.sqrt(1 + corner / frequency)
        fitted_white, flicker = eq.flicker_fit(frequency, density)
        assert fitted_white == pytest.approx(white, rel=1e-6)
        assert eq.flicker_corner(fitted_white, flicker) == pytest.approx(corner, rel=1e-6)
        fitted_white, flicker = eq.flicker_fit(frequency[::-1], density[::-1])
        assert eq.flicker_corner(fitted_white, flicker) == pytest.approx(corner, rel=1e-6)


def test_noise_record_has_the_density_it_was_drawn_from():
    record = noise_record(20e-9, 0.0, 1e12, 1.0, 2 ** 18, 1e6, seed=1)
    assert band_rms(record, 1e6, 1e3, 1e5) == pytest.approx(20e-9 * math.sqrt(99e3), rel=0.02)
    again = noise_record(20e-9, 0.0, 1e12, 1.0, 2 ** 18, 1e6, seed=1)
    assert np.array_equal(record, again)


# READERS

def test_printed_values_in_order_and_counted():
    values = printed("idd_ua = 4.9e+02\nnoise\nidd_ua = 6.1e+02\n  x_v = -1.5e-01\n")
    assert pick(values, "idd_ua", 2) == [490.0, 610.0]
    assert pick(values, "x_v") == -0.15
    with pytest.raises(MeasureError):
        pick(values, "idd_ua")
    with pytest.raises(MeasureError):
        pick(values, "missing")
    with pytest.raises(MeasureError):
        printed("gain = 1.0e+0x\n")
    with pytest.raises(MeasureError):
        printed("gain = nan\n")


def test_a_failed_simulation_is_caught_in_its_log():
    check_log("OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n", "ok")
    check_log("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n", "ok")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2.5e-05", "Error: no such vector vref",
                 "Warning: source stepping failed"):
        with pytest.raises(MeasureError):
            check_log(line + "\n", "bad")


def test_tables_missing_or_garbled_fail(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency t_re t_im\n 1 2 3\n 2 4 6\n")
    assert list(load_record(good, "frequency")[1]["t_im"]) == [3.0, 6.0]
    with pytest.raises(MeasureError):
        load_record(tmp_path / "none.dat", "frequency")
    with pytest.raises(MeasureError):
        load_record(good, "time")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency t_re t_im\n 1 2 3\n 2 4\n")
    with pytest.raises(MeasureError):
        load_record(garbled, "frequency")


# BENCH READERS ON THE PROJECT'S CASES

def test_core_dc_case_gives_known_transconductances_and_divider():
    with open(os.path.join(CASES, "model_core_dc.log")) as handle:
        core = core_dc(handle.read())
    assert core["gm1_s"] == pytest.approx(354.0e-6) and core["gm2_s"] == pytest.approx(-353.0e-6)
    assert core["divider"] == pytest.approx(100.0) and core["g_o_s"] == pytest.approx(0.35e-6)


def test_core_dc_with_phases_swapped_or_a_line_missing_fails():
    with open(os.path.join(CASES, "model_core_dc.log")) as handle:
        text = handle.read()
    swapped = text.replace("g1_p2_s = -3.54", "g1_p2_s = 3.54")
    with pytest.raises(MeasureError):
        core_dc(swapped)
    with pytest.raises(MeasureError):
        core_dc("\n".join(line for line in text.splitlines() if not line.startswith("ratio_p2")))


def test_held_loop_case_and_its_operating_point_check(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    for name in ("loop_0.005.dat", "loop_-0.005.dat"):
        frequency = np.logspace(-1, 8, 181)
        t = two_pole(frequency, 1.25e4 if "-" not in name else 1.0e4, 1.1, 1.2e6)
        np.savetxt(tmp_path / name, np.column_stack((frequency, t.real, t.imag)), header="frequency t_re t_im",
                   comments=" ")
    with open(os.path.join(CASES, "model_loop.log")) as handle:
        text = handle.read()
    loop = held_loop(text, str(tmp_path))
    assert loop["halves"][0]["t0"] == pytest.approx(1.25e4, rel=1e-3)
    assert loop["halves"][1]["t0"] == pytest.approx(1.0e4, rel=1e-3)
    assert loop["held_p1_v"] == pytest.approx(2e-3) and loop["held_p2_v"] == pytest.approx(-1e-3)
    with pytest.raises(MeasureError):
        held_loop(text.replace("p2_p2_v = 3.2999999650e+00", "p2_p2_v = 0.0"), str(tmp_path))
    with pytest.raises(MeasureError):
        held_loop(text.replace("idd_ua = 6.07e+02", "idd_ua = 1.2e+01"), str(tmp_path))


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_transistor_gain_from_known_levels_with_ripple(tmp_path):
    time = np.linspace(0, 82.5e-6, 16501)
    wave = eq.triangle(time, 2e-3, 200e3)
    write_record(tmp_path / "gain_plus.dat", time, {"vd": 0.9995 - 1e-3 + wave})
    write_record(tmp_path / "gain_minus.dat", time, {"vd": -0.9995 - 1e-3 + wave})
    result = transistor_gain(str(tmp_path))
    assert result["gain_vv"] == pytest.approx(99.95, abs=1e-6)
    assert result["vos_v"] == pytest.approx(-10e-6, abs=1e-9)
    assert result["ripple_vpp"] == pytest.approx(2e-3, rel=0.01)
    shutil.copy(tmp_path / "gain_plus.dat", tmp_path / "gain_minus.dat")
    with pytest.raises(MeasureError):
        transistor_gain(str(tmp_path))


def test_transistor_gain_that_still_settles_fails(tmp_path):
    time = np.linspace(0, 82.5e-6, 16501)
    write_record(tmp_path / "gain_plus.dat", time, {"vd": 0.9995 - 0.02 * np.exp(-time / 20e-6)})
    write_record(tmp_path / "gain_minus.dat", time, {"vd": -0.9995 + 0.0 * time})
    with pytest.raises(MeasureError):
        transistor_gain(str(tmp_path))


def test_core_chopped_reads_a_known_gm_ratio(tmp_path):
    time = np.linspace(0, 17.5e-6, 17501)
    phase = np.mod(time - 2.5e-6, 5e-6)
    q1 = np.where(phase < 2.5e-6, 0.0, 3.3)
    q2 = 3.3 - q1
    p1, p2 = q1.copy(), q2.copy()
    sign = np.where(q1 > 1.65, 1.0, -1.0)
    zero = {"vin": 0 * time, "vfb": 1e-6 + 0 * time, "vref": 0 * time, "vbal": 2e-6 + 0 * time, "v(p1)": p1, "v(p2)": p2, "v(q1)": q1,
            "v(q2)": q2, "isab": 0 * time, "i(vsp)": 4e-9 + 0 * time, "i(vsn)": 0 * time}
    write_record(tmp_path / "core_zero.dat", time, zero)
    write_record(tmp_path / "core_input.dat", time, dict(zero, isab=351e-6 * 0.01 * sign))
    write_record(tmp_path / "core_feedback.dat", time, dict(zero, isab=-350e-6 * 0.01 * sign))
    chopped = core_chopped(str(tmp_path), 3.3, 100.0)
    assert chopped["gm1_chop_s"] == pytest.approx(351e-6, rel=1e-6)
    assert chopped["gm2_chop_s"] == pytest.approx(-350e-6, rel=1e-6)
    assert chopped["q_inp_c"] == pytest.approx(10e-15)
    assert chopped["vbal_pumped_v"] == pytest.approx(2e-6)
    assert eq.ideal_gain(chopped["gm1_chop_s"], chopped["gm2_chop_s"], 100.0) == pytest.approx(100.0 * 351 / 350, rel=1e-6)


def test_model_of_a_known_corner():
    parameters = {
        "loop": {"held_p1_v": 0.1, "held_p2_v": -0.1, "na_nb_v": 0.0,
                 "halves": [{"t0": 1e4, "p1_hz": 1.0, "unity_hz": 1e4, "pm_deg": 89.0, "p2_hz": 1e6}] * 2},
        "core": {"gm1_s": 350e-6, "gm2_s": -350e-6, "divider": 100.0, "r_divider_ohm": 100e3, "g_o_s": 0.0},
        "chopped": {"gm1_chop_s": 350e-6, "gm2_chop_s": -350e-6, "width1_s": 2.5e-6, "width2_s": 2.5e-6,
                    "q_inp_c": 0.0, "q_inn_c": 0.0, "vfb_pumped_v": 0.0, "vbal_pumped_v": 0.0},
        "noise": {"front_v": 12e-9, "back_white_v": 16e-9, "flicker_v2": 20 * (20e-9) ** 2}}
    m = model(parameters)
    assert m["gain_vv"] == pytest.approx(100 * 1e4 / (1 + 1e4))
    assert m["vos_raw_v"] == pytest.approx(1e-3) and m["vos_v"] == 0
    assert m["ripple_in_vpp"] == pytest.approx(math.pi * 0.05e-3)
    assert m["white_v"] == pytest.approx(20e-9) and m["corner_hz"] == pytest.approx(20.0)
