"""Tests of Armodo's measurement code against signals with known answers.

Each signal is built here (tests/cases holds no file for these): chopper ripple as a triangle at 200 kHz on
an uneven time grid, settling as an exponential. The expected figures are worked out by hand in comments.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import figures
from measure.periods import (MeasureError, NotSettled, load_record, ripple, settle_time, settled_mean,
                             window_mean)

P = 5e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def grid(stop, seed=1):
    """An uneven time grid from 0 to stop, as a simulator's steps are (fixed seed)."""
    steps = np.random.default_rng(seed).uniform(5e-9, 60e-9, int(stop / 20e-9) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((t[t < stop], [stop]))


def triangle(t, peak_to_peak):
    """A zero-mean triangle with the chopper's period."""
    phase = (t / P) % 1.0
    return peak_to_peak * (np.abs(2 * phase - 1) - 0.5)


def test_window_mean_removes_whole_period_ripple():
    t = grid(100e-6)
    v = 3.7e-3 + triangle(t, 20e-3)
    assert window_mean(t, v, 50e-6, 100e-6) == pytest.approx(3.7e-3, abs=2e-6)


def test_window_mean_of_a_ramp_is_its_midpoint():
    t = grid(10e-6)
    v = 2.0 * t / 10e-6  # 0 to 2 V
    assert window_mean(t, v, 2e-6, 6e-6) == pytest.approx(0.8, rel=1e-9)


def test_window_outside_the_record_fails():
    t = grid(10e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        window_mean(t, t, 5e-6, 11e-6)
    with pytest.raises(MeasureError, match="empty"):
        window_mean(t, t, 5e-6, 5e-6)


def test_settled_mean_fails_on_a_settling_tail_and_passes_when_settled():
    # exponential approach to 1 V with tau = 20 us: between 100 and 200 us the two 50 us means differ by
    # ~0.1 V (not settled at 0.5 mV); by 400 us they differ by ~0.7 mV... and by 500 us by ~0.06 mV
    t = grid(500e-6)
    v = 1.0 - math.e ** 0 * np.exp(-t / 20e-6) + triangle(t, 10e-3)
    with pytest.raises(NotSettled):
        settled_mean(t, v, 200e-6, P, 0.5e-3)
    mean, _ = settled_mean(t, v, 500e-6, P, 0.5e-3)
    assert mean == pytest.approx(1.0, abs=1e-4)


def test_offset_known_value_and_sign():
    t = grid(250e-6)
    for sign in (1, -1):
        vd = sign * 3.7e-3 + triangle(t, 25e-3)  # 37 uV at the input, 25 mV of ripple
        result = figures.offset({"time": t, "vd": vd}, 250e-6)
        assert result["vos_abs_uv"] == pytest.approx(37.0, abs=0.05)
        assert result["vos_uv"] == pytest.approx(37.0 * sign, abs=0.05)
        assert result["ripple_mvpp"] == pytest.approx(25.0, rel=0.01)


def test_offset_fails_while_the_loop_still_settles():
    # 1.3 mV of raw offset at the input decays with the loop's 12 us: at 60 us the last two 4-period means
    # differ by 9.7 mV at OUT (over the 0.5 mV tolerance); at 110 us by 0.15 mV, and the figure is 0.35 uV
    # above its final 12 uV
    t = grid(110e-6)
    vd = 100 * (12e-6 + 1.3e-3 * np.exp(-t / 12e-6)) + triangle(t, 20e-3)
    with pytest.raises(NotSettled):
        figures.offset({"time": t, "vd": vd}, 60e-6)
    assert figures.offset({"time": t, "vd": vd}, 110e-6)["vos_uv"] == pytest.approx(12.35, abs=0.05)


def test_cmrr_known_value_either_sign():
    t = grid(500e-6)
    for sign in (1, -1):
        # 0.5 V of common mode moves OUT by 50 uV: 20 log10(100 x 0.5 / 50e-6) = 120 dB. The step comes 1 us
        # after the low level's window, as in the bench.
        vd = np.where(t < 251e-6, 1e-3, 1e-3 + sign * 50e-6) + triangle(t, 5e-3)
        result = figures.cmrr({"time": t, "vd": vd}, (250e-6, 500e-6))
        assert result["cmrr_db"] == pytest.approx(120.0, abs=0.05)
        assert result["dout_uv"] == pytest.approx(50.0 * sign, abs=0.05)


def test_supply_step_known_value_either_sign():
    t = grid(240e-6)
    for sign in (1, -1):
        # 0.1 V on AVDD moves OUT by 100 uV: 1 uV at the input, 20 log10(100 x 0.1 / 100e-6) = 100 dB
        vd = np.where(t < 121e-6, 2e-3, 2e-3 + sign * 100e-6) + triangle(t, 5e-3)
        result = figures.supply_step({"time": t, "vd": vd}, (120e-6, 240e-6))
        assert result["dvin_uv"] == pytest.approx(1.0 * sign, abs=0.01)
        assert result["psrr_db"] == pytest.approx(100.0, abs=0.1)


def system_record(levels, outs, currents):
    t = grid(levels[-1][1])
    vd = np.zeros_like(t)
    idd = np.zeros_like(t)
    start = 0.0
    for (vin, end), out, current in zip(levels, outs, currents):
        # the output moves to the next level 1 us after a level's end, as a real output lags its input
        inside = (t >= start) & (t <= end + 1e-6)
        vd[inside] = out
        idd[inside] = current
        start = end + 1e-6
    vd += triangle(t, 13e-3)
    return {"time": t, "vd": vd, "idd": idd, "ready": np.where(t > 90e-6, 1.2, 0.0)}


def test_system_gain_error_and_signed_gain():
    levels = [(0.01, 350e-6), (0.0, 600e-6), (-0.01, 850e-6)]
    # G = (0.997 - (-0.997)) / 0.02 = 99.7: gain error 0.3 %, signed gain 99.7 (not 100.3)
    result = figures.system(system_record(levels, [0.997, 0.0, -0.997], [600e-6, 540e-6, 480e-6]), levels)
    assert result["gain_err_pct"] == pytest.approx(0.3, abs=1e-3)
    assert result["gain_vv"] == pytest.approx(99.7, abs=1e-3)
    # a gain above 100 by the same amount gives the same error but a different signed gain
    high = figures.system(system_record(levels, [1.003, 0.0, -1.003], [600e-6, 540e-6, 480e-6]), levels)
    assert high["gain_err_pct"] == pytest.approx(0.3, abs=1e-3)
    assert high["gain_vv"] == pytest.approx(100.3, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_system_picks_the_worst_level_and_current_in_either_order(order):
    levels = [(0.01, 350e-6), (0.0, 600e-6), (-0.01, 850e-6)][::order]
    ends = [350e-6, 600e-6, 850e-6]
    levels = [(vin, end) for (vin, _), end in zip(levels, ends)]
    outs = {0.01: 1.004, 0.0: 0.002, -0.01: -0.999}
    currents = {0.01: 640e-6, 0.0: 560e-6, -0.01: 470e-6}
    record = system_record(levels, [outs[vin] for vin, _ in levels], [currents[vin] for vin, _ in levels])
    result = figures.system(record, levels)
    assert result["fs_err_pct"] == pytest.approx(0.4, abs=1e-3)   # +10 mV level: 4 mV of 1 V
    assert result["idd_on_ua"] == pytest.approx(640.0, abs=0.01)  # the highest, at +10 mV
    assert result["gain_vv"] == pytest.approx((1.004 + 0.999) / 0.02, abs=1e-3)


def test_system_needs_ready():
    levels = [(0.01, 350e-6), (0.0, 600e-6), (-0.01, 850e-6)]
    record = system_record(levels, [1.0, 0.0, -1.0], [5e-4] * 3)
    record["ready"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="READY"):
        figures.system(record, levels)


@pytest.mark.parametrize("sign", [1, -1])
def test_wakeup_settle_time_known(sign):
    # EN at 5 us, output released at 95 us, then 1 - exp(-(t - 95 us)/20 us) towards +/-1 V.
    # A 1-period mean stays outside 1 mV of the final value until exp(-x/20us) ~ 1e-3 (x ~ 138 us), so the
    # last period outside ends near 95 + 140 = 235 us after t = 0, i.e. ~230 us after EN on the 5 us grid.
    t = grid(500e-6)
    out = np.where(t < 95e-6, 0.0, sign * (1 - np.exp(-(t - 95e-6) / 20e-6)))
    iref = (np.where((t > 10e-6) & (t < 11e-6), 3e-6, 0.0) + np.where((t > 96e-6) & (t < 97e-6), -7e-6, 0.0)
            + np.where(t > 106e-6, 50e-6, 0.0))  # at the release, then the load's current once running
    ready = np.where(t > 95e-6, 1.2, 0.0)
    record = {"time": t, "vd": out + triangle(t, 2e-3), "iref": iref, "ready": ready}
    result = figures.wakeup(record, 5e-6, 500e-6)
    tau_time = 95e-6 + 20e-6 * math.log(1 / 1e-3)  # where the envelope crosses 1 mV
    assert result["t_settle_us"] == pytest.approx(tau_time * 1e6 - 5, abs=5.0)
    assert result["final_v"] == pytest.approx(sign * 1.0, abs=1e-4)
    assert result["iref_clamp_peak_ua"] == pytest.approx(7.0, rel=1e-6)
    assert result["t_ready_us"] == pytest.approx(90.0, abs=0.1)


def loss_record(sign, ready_fall=318e-6, ready_back=432.6e-6):
    """A wake-up record at +/-1 V with CLK (1.2 V, 5 us) held low from 300 to 342.5 us, READY falling at
    `ready_fall` and back at `ready_back`. During the loss OUT moves 60 mV towards REF with tau = 10 us, and
    from the clock's return it comes back with tau = 15 us."""
    t = grid(445e-6)
    clk = np.where(((t - 2.5e-6) % P) < 2.5e-6, 1.2, 0.0)
    clk[(t > 300e-6) & (t < 342.5e-6)] = 0.0
    clk[t < 2.5e-6] = 0.0
    final = sign * 1.0
    drift = np.where(t < 300e-6, 0.0, -sign * 0.06 * (1 - np.exp(-(np.minimum(t, 342.5e-6) - 300e-6) / 10e-6)))
    dropped = drift[np.searchsorted(t, 342.5e-6)]
    drift = np.where(t < 342.5e-6, drift, dropped * np.exp(-(t - 342.5e-6) / 15e-6))
    ready = np.where((t > 95e-6) & ((t < ready_fall) | (t > ready_back)), 1.2, 0.0)
    return {"time": t, "vd": final + drift + triangle(t, 2e-3), "clk": clk, "ready": ready,
            "iref": np.zeros_like(t)}, final, dropped


@pytest.mark.parametrize("sign", [1, -1])
def test_clock_loss_known_times_and_return(sign):
    # last edge: CLK's fall at 300 us; READY falls at 318 us (18 us), CLK's first edge back is its rise at
    # 342.5 us, READY rises at 432.6 us (90.1 us later). There OUT is 60 mV x (1 - e^-4.25) x e^-6.0 ~ 0.147 mV
    # off, 0.0147 % of 1 V, averaged over the period after: x (15/5)(1 - e^-1/3) = 0.85 -> ~0.0125 %
    record, final, dropped = loss_record(sign)
    result = figures.clock_loss(record, (301e-6, 341e-6), final)
    assert result["loss_ready_low_us"] == pytest.approx(18.0, abs=0.01)
    assert result["loss_ready_back_us"] == pytest.approx(90.1, abs=0.01)
    expected = abs(dropped) * math.exp(-90.1 / 15) * 3 * (1 - math.exp(-1 / 3)) * 100
    assert result["loss_out_err_pct"] == pytest.approx(expected, rel=0.02)
    assert result["loss_dev_mv"] == pytest.approx(abs(dropped) * 1e3, rel=0.1)


def test_wakeup_gives_the_loss_figures_only_for_a_record_past_the_loss(capsys):
    record, _, _ = loss_record(1)
    full = figures.wakeup(record, 5e-6, 300e-6, (301e-6, 341e-6))
    assert full["loss_ready_low_us"] == pytest.approx(18.0, abs=0.01)
    short = {name: values[record["time"] <= 300.1e-6] for name, values in record.items()}
    cut = figures.wakeup(short, 5e-6, 300e-6, (301e-6, 341e-6))
    assert "loss_ready_low_us" not in cut
    assert cut["t_settle_us"] == full["t_settle_us"]
    assert "before the loss" in capsys.readouterr().err


def test_clock_loss_early_return_is_worse():
    # READY back after 40 us instead of 90 us: the error is e^(50/15) ~ 28 times larger
    record, final, _ = loss_record(1, ready_back=382.6e-6)
    early = figures.clock_loss(record, (301e-6, 341e-6), final)["loss_out_err_pct"]
    record, final, _ = loss_record(1)
    late = figures.clock_loss(record, (301e-6, 341e-6), final)["loss_out_err_pct"]
    assert early == pytest.approx(late * math.exp(50 / 15), rel=0.05)


def test_clock_loss_fails_without_readys_fall_or_return():
    record, final, _ = loss_record(1, ready_fall=500e-6)
    with pytest.raises(MeasureError, match="did not fall"):
        figures.clock_loss(record, (301e-6, 341e-6), final)
    record, final, _ = loss_record(1, ready_back=500e-6)
    with pytest.raises(MeasureError, match="did not rise"):
        figures.clock_loss(record, (301e-6, 341e-6), final)
    record, final, _ = loss_record(1)
    with pytest.raises(MeasureError, match="edge inside"):
        figures.clock_loss(record, (290e-6, 341e-6), final)
    del record["clk"]
    with pytest.raises(MeasureError, match="no column 'clk'"):
        figures.clock_loss(record, (301e-6, 341e-6), final)


def test_settle_time_is_zero_when_already_settled():
    t = grid(100e-6)
    assert settle_time(t, np.ones_like(t), 0.0, P, 1.0, 1e-3) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_supply_picks_the_worst_phase_in_either_order(order):
    t = grid(300e-6)
    names = ["en_low", "after_run", "dvdd_lost"][::order]
    values = {"en_low": 0.2e-6, "after_run": 0.7e-6, "dvdd_lost": 0.4e-6}
    windows, idd = {}, np.zeros_like(t)
    for index, name in enumerate(names):
        start, stop = index * 100e-6, (index + 1) * 100e-6
        windows[name] = (start + 10e-6, stop - 10e-6)
        idd[(t >= start) & (t <= stop)] = values[name]
    result = figures.supply({"time": t, "idd": idd, "iref": np.full_like(t, -0.01e-6)}, windows)
    assert result["idd_off_ua"] == pytest.approx(0.7, abs=1e-6)
    assert result["iref_off_ua"] == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_peak_is_the_largest_100ns_mean_inside_its_window(sign):
    t = np.sort(np.concatenate((grid(300e-6), np.linspace(129.99e-6, 130.02e-6, 100))))
    iref = np.zeros_like(t)
    iref[(t > 120e-6) & (t < 122e-6)] = sign * 40e-6
    iref[(t > 150e-6) & (t < 152e-6)] = -sign * 90e-6
    iref[(t >= 130e-6) & (t <= 130.001e-6)] = 600e-6  # a 1 ns edge spike: 0.6 pC, 6 uA over 100 ns
    iref[(t > 250e-6) & (t < 252e-6)] = 500e-6  # outside the window
    result = figures.supply({"time": t, "idd": np.zeros_like(t), "iref": iref},
                            {"en_low": (10e-6, 20e-6)}, {"en_fall": (100e-6, 200e-6)})
    assert result["iref_en_fall_peak_ua"] == pytest.approx(90.0, rel=0.02)


def test_supply_peak_window_outside_the_record_fails():
    t = grid(100e-6)
    with pytest.raises(MeasureError):
        figures.supply({"time": t, "idd": np.zeros_like(t), "iref": np.zeros_like(t)},
                       {"en_low": (10e-6, 20e-6)}, {"en_fall": (50e-6, 200e-6)})


@pytest.mark.parametrize("order", [1, -1])
def test_recovery_times_each_event_in_either_order(order):
    # two events whose outputs settle with 20 us and 40 us time constants from a 0.5 V error
    t = grid(1300e-6)
    taus = [20e-6, 40e-6][::order]
    vd = np.full_like(t, 1.0)
    events = {}
    for index, tau in enumerate(taus):
        start, end = 100e-6 + index * 600e-6, 700e-6 + index * 600e-6
        after = (t >= start) & (t < end)
        vd[after] = 1.0 + 0.5 * np.exp(-(t[after] - start) / tau)
        events[f"e{index}"] = (start, end)
    result = figures.recovery({"time": t, "vd": vd + triangle(t, 2e-3)}, events)
    # a 1-period mean falls inside 0.1 % of 1 V once 0.5 exp(-t/tau) < 1e-3: t > tau ln(500)
    for index, tau in enumerate(taus):
        assert result[f"t_rec_e{index}_us"] == pytest.approx(tau * math.log(500) * 1e6, abs=P * 1e6 + 1)
    assert result["t_rec_worst_us"] == pytest.approx(40e-6 * math.log(500) * 1e6, abs=P * 1e6 + 1)
    # the first period's mean of 0.5 exp(-t/tau) is 0.5 (tau/P)(1 - exp(-P/tau)): 442.4 mV and 470.0 mV
    for index, tau in enumerate(taus):
        first = 0.5 * tau / P * (1 - math.exp(-P / tau)) * 1e3
        assert result[f"dev_e{index}_mv"] == pytest.approx(first, rel=0.01)


def test_recovery_not_settled_fails():
    t = grid(300e-6)
    vd = 1.0 + 0.5 * np.exp(-(t - 100e-6).clip(0) / 100e-6)
    with pytest.raises(MeasureError):
        figures.recovery({"time": t, "vd": vd}, {"slow": (100e-6, 300e-6)})


def test_ripple_of_a_triangle():
    t = grid(50e-6)
    assert ripple(t, triangle(t, 7e-3), 0, 50e-6) == pytest.approx(7e-3, rel=0.01)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_load_record_reads_wrdata(tmp_path):
    names, columns = load_record(write(tmp_path / "r.dat", " time vd\n 0 1\n 1e-6 2\n 2e-6 3\n"))
    assert names == ["time", "vd"]
    assert list(columns["vd"]) == [1, 2, 3]


@pytest.mark.parametrize("text, reason", [
    ("", "too few"),
    ("time vd\n0 1\n1e-6 x\n2e-6 2\n", "not all numbers"),
    ("vd time\n0 1\n1 2\n2 3\n", "starting with time"),
    ("time vd\n0 1\n1e-6 2 5\n2e-6 3\n", "columns"),
    ("time vd\n0 1\n2e-6 2\n1e-6 3\n", "backwards"),
    ("time vd\n0 1\n1e-6 nan\n2e-6 3\n", "finite"),
])
def test_garbled_records_fail(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        load_record(write(tmp_path / "bad.dat", text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load_record(str(tmp_path / "none.dat"))


def test_command_line_fails_loudly_and_prints_nothing(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure", "offset", "--end", "250e-6", "--record",
                          str(tmp_path / "none.dat")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "cannot read" in run.stderr


def test_command_line_prints_figures(tmp_path):
    t = grid(250e-6)
    vd = -1.2e-3 + triangle(t, 10e-3)
    lines = ["time vd"] + [f"{a:.12e} {b:.12e}" for a, b in zip(t, vd)]
    path = write(tmp_path / "offset.dat", "\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, "-m", "measure", "offset", "--end", "250e-6", "--record", path],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.strip().split("\n"))
    assert float(printed["vos_abs_uv"]) == pytest.approx(12.0, abs=0.05)
    assert float(printed["vos_uv"]) == pytest.approx(-12.0, abs=0.05)
