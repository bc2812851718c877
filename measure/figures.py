import math
import sys

import numpy as np

from measure.periods import MeasureError, ripple, settle_time, settled_mean, window_mean

PERIOD = 5e-6  # chopper period (200 kHz), shared with the decks
FULL_SCALE = 1.0  # V at OUT for 10 mV in at a gain of 100
GAIN = 100.0
READY_HIGH = 0.5  # V: above half of the lowest DVDD (1.08 V)
WINDOW = 4  # whole chopper periods in every measured mean, and in the window checked before it


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"the record has no column {name!r} (it has {', '.join(sorted(columns))})")
    return columns[name]


def offset(columns, end, limit_uv=50.0):
    """vos_abs_uv: abs(OUT - REF)/100 over the last WINDOW periods before `end`, at Vin = 0."""
    time, vd = column(columns, "time"), column(columns, "vd")
    tolerance = limit_uv * 1e-6 * GAIN / 10
    mean, _ = settled_mean(time, vd, end, PERIOD, tolerance, WINDOW)
    return {"vos_abs_uv": abs(mean) / GAIN * 1e6, "vos_uv": mean / GAIN * 1e6,
            "ripple_mvpp": ripple(time, vd, end - WINDOW * PERIOD, end) * 1e3}


def step_change(columns, ends, step_v, rejection_db):
    """OUT's change between the settled levels before and after a step, checked to a tenth of the change
    that a rejection of `rejection_db` would leave."""
    time, vd = column(columns, "time"), column(columns, "vd")
    if len(ends) != 2:
        raise MeasureError("a step takes two levels, before and after")
    tolerance = GAIN * step_v / 10 ** (rejection_db / 20) / 10
    before, _ = settled_mean(time, vd, ends[0], PERIOD, tolerance, WINDOW)
    after, _ = settled_mean(time, vd, ends[1], PERIOD, tolerance, WINDOW)
    if after == before:
        raise MeasureError("the output did not move at all across the step: no rejection can be read")
    return after - before


def cmrr(columns, ends, step_v=0.5, limit_db=100.0):
    """cmrr_db = 20 log10(100 x step / abs(dOUT)) between the two common-mode levels ending at `ends`."""
    change = step_change(columns, ends, step_v, limit_db)
    return {"cmrr_db": 20 * math.log10(GAIN * step_v / abs(change)), "dout_uv": change * 1e6}


def supply_step(columns, ends, step_v=0.1):
    """The input-referred change of OUT for a step of AVDD alone (dvin_uv), and as psrr_db, between the
    levels ending at `ends`. The settledness check is held to a tenth of what 100 dB would leave."""
    change = step_change(columns, ends, step_v, 100.0)
    return {"dvin_uv": change / GAIN * 1e6, "psrr_db": 20 * math.log10(GAIN * step_v / abs(change))}


def system(columns, levels):
    """Gain, full-scale error, active current and ripple over the input levels.

    `levels` is a list of (vin in V, end of the level in s). G is the signed gain from the +10 mV and
    -10 mV levels (gain_vv), and gain_err_pct = abs(G/100 - 1) x 100. fs_err_pct is the worst error against
    REF + 100 Vin over all levels, in % of 1 V. idd_on_ua is the highest period-mean AVDD pin current over
    the levels, and ripple_mvpp the largest peak-to-peak over a level's last WINDOW periods. No figure is made
    unless READY rose.
    """
    time, vd = column(columns, "time"), column(columns, "vd")
    idd, ready = column(columns, "idd"), column(columns, "ready")
    first = min(end for _, end in levels) - 2 * WINDOW * PERIOD
    if window_mean(time, ready, first, first + PERIOD) < READY_HIGH:
        raise MeasureError(f"READY is not high at {first * 1e6:.0f} us, where the first measured window starts")
    means, errors, currents, ripples = {}, {}, [], []
    for vin, end in levels:
        # a tenth of the gain row's limit at OUT: 0.5 % of 1 V / 10
        mean, _ = settled_mean(time, vd, end, PERIOD, 0.005 * FULL_SCALE / 10, WINDOW)
        means[vin] = mean
        errors[vin] = abs(mean - GAIN * vin) / FULL_SCALE * 100
        currents.append(window_mean(time, idd, end - WINDOW * PERIOD, end))
        ripples.append(ripple(time, vd, end - WINDOW * PERIOD, end))
    plus = [vin for vin in means if vin > 0]
    minus = [vin for vin in means if vin < 0]
    if not plus or not minus:
        raise MeasureError("the gain needs a positive and a negative level")
    high, low = max(plus), min(minus)
    gain = (means[high] - means[low]) / (high - low)
    return {"gain_err_pct": abs(gain / GAIN - 1) * 100, "gain_vv": gain, "fs_err_pct": max(errors.values()),
            "idd_on_ua": max(abs(current) for current in currents) * 1e6, "ripple_mvpp": max(ripples) * 1e3}


def wakeup(columns, t_enable, end, loss=None):
    """t_settle_us from EN to the end of the last 1-period mean outside 0.1 % of the final output.

    The final output is the settled mean of the last WINDOW periods before `end`. The peak REF pin current
    (iref, its 100 ns mean) from EN to two periods after READY's rise, the clamp and its release, is printed
    beside, in uA. With `loss` (start, end of CLK held low, after `end`) the clock loss's figures follow, for
    a record that reaches past the loss."""
    time, vd = column(columns, "time"), column(columns, "vd")
    iref, ready = column(columns, "iref"), column(columns, "ready")
    final, _ = settled_mean(time, vd, end, PERIOD, 0.001 * FULL_SCALE / 10, WINDOW)
    band = 0.001 * abs(final)
    if band <= 0:
        raise MeasureError("the final output is exactly REF: 0.1 % of it is no band")
    settle = settle_time(time, vd, t_enable, PERIOD, final, band, stop=end)
    rose = (time > t_enable) & (ready > READY_HIGH)
    if not rose.any():
        raise MeasureError("READY never rose after EN")
    clamp_end = time[rose][0]
    # the window runs on past READY's rise by two periods: the release's own spike sits just after it
    result = {"t_settle_us": settle * 1e6, "final_v": final, "t_ready_us": (clamp_end - t_enable) * 1e6,
              "iref_clamp_peak_ua": ref_peak(time, iref, t_enable, clamp_end + 2 * PERIOD) * 1e6}
    if loss is not None and time[-1] > loss[1]:
        result.update(clock_loss(columns, loss, final))
    elif loss is not None:
        print(f"measure wakeup: no clock loss figures, the record ends at {time[-1] * 1e6:.1f} us, before the loss",
              file=sys.stderr)
    return result


def crossings(time, value, level):
    """Times at which the piecewise-linear record crosses `level`, either way."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_loss(columns, loss, final):
    """READY and OUT around a stop of CLK inside the record.

    `loss` is (start, end) of a gap in CLK's edges, and `final` the output settled before it. Prints
    loss_ready_low_us from CLK's last edge before the gap to READY's fall, loss_ready_back_us from CLK's first
    edge after it to READY's rise, loss_out_err_pct as the distance of OUT's 1-period mean from READY's rise
    on from `final`, in % of `final`, and loss_dev_mv as the largest 1-period mean's distance from `final`
    over the gap, in mV at OUT."""
    time, vd = column(columns, "time"), column(columns, "vd")
    clock, ready = column(columns, "clk"), column(columns, "ready")
    start, stop = loss
    if not start < stop <= time[-1]:
        raise MeasureError(f"the clock loss ({start}, {stop}) does not lie inside the record")
    edges = crossings(time, clock, clock.max() / 2)
    before, after = edges[edges < start], edges[edges > stop]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("CLK has no edge before or after the loss")
    if np.any((edges > start) & (edges < stop)):
        raise MeasureError("CLK has an edge inside the loss")
    last, back = before[-1], after[0]
    falls = crossings(time, ready, READY_HIGH)
    falls = falls[(falls > last) & (np.interp(falls + 1e-9, time, ready) < READY_HIGH)]
    if len(falls) == 0 or falls[0] > back:
        raise MeasureError("READY did not fall while CLK was stopped")
    rises = crossings(time, ready, READY_HIGH)
    rises = rises[(rises > back) & (np.interp(rises + 1e-9, time, ready) > READY_HIGH)]
    if len(rises) == 0:
        raise MeasureError("READY did not rise again after CLK came back")
    if rises[0] + PERIOD > time[-1]:
        raise MeasureError("the record ends within a period of READY's return")
    count = int(math.floor((back - last) / PERIOD))
    deviation = max(abs(window_mean(time, vd, last + k * PERIOD, last + (k + 1) * PERIOD) - final)
                    for k in range(max(count, 1)))
    returned = window_mean(time, vd, rises[0], rises[0] + PERIOD)
    return {"loss_ready_low_us": (falls[0] - last) * 1e6, "loss_ready_back_us": (rises[0] - back) * 1e6,
            "loss_out_err_pct": abs(returned - final) / abs(final) * 100, "loss_dev_mv": deviation * 1e3}


REF_WINDOW = 100e-9  # REF pin currents are judged as their 100 ns means


def ref_peak(time, current, start, stop):
    """The largest magnitude of the current's 100 ns moving mean between start and stop, in A.

    Each chopper edge puts ~0.5 pC into REF within ~1 ns through the CH2 switches' overlap capacitance: a
    spike of ~0.6 mA that a reference buffer sees only as charge. The pin's budget is for the current that
    it must carry, so the peak is taken of the 100 ns mean."""
    if start < time[0] or stop > time[-1] or stop - start < REF_WINDOW:
        raise MeasureError(f"REF window ({start}, {stop}) lies outside the record")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    starts = np.arange(start, stop - REF_WINDOW, REF_WINDOW / 20)
    means = (np.interp(starts + REF_WINDOW, time, charge) - np.interp(starts, time, charge)) / REF_WINDOW
    return float(abs(means).max())


def recovery(columns, events):
    """t_rec_NAME_us from each event to the end of the last 1-period mean outside 0.1 % of the output it
    settles to, the settled mean of the last WINDOW periods before the event's end. dev_NAME_mv is the
    largest 1-period mean's distance from that output after the event, in mV at OUT.

    `events` maps a name to its (start, end) in s, each end before the next event."""
    time, vd = column(columns, "time"), column(columns, "vd")
    times, deviations = {}, {}
    for name, (start, end) in events.items():
        final, _ = settled_mean(time, vd, end, PERIOD, 0.001 * FULL_SCALE / 10, WINDOW)
        band = 0.001 * abs(final)
        if band <= 0:
            raise MeasureError(f"{name}: the final output is exactly REF: 0.1 % of it is no band")
        times[f"t_rec_{name}_us"] = settle_time(time, vd, start, PERIOD, final, band, stop=end) * 1e6
        count = int(math.floor((end - start) / PERIOD + 1e-9))
        means = [window_mean(time, vd, start + k * PERIOD, start + (k + 1) * PERIOD) for k in range(count)]
        deviations[f"dev_{name}_mv"] = max(abs(mean - final) for mean in means) * 1e3
    return {**times, "t_rec_worst_us": max(times.values()), **deviations}


def supply(columns, windows, peaks=None):
    """idd_off_ua is the worst mean AVDD pin current over the named off windows, and iref_off_ua the same for REF.

    `windows` maps a phase's name to its (start, stop) in s. Each phase's current is printed too. `peaks` maps
    an event's name to its (start, stop): the largest 100 ns mean of the REF pin current in it, either sign, as
    iref_NAME_peak_ua."""
    time, idd, iref = column(columns, "time"), column(columns, "idd"), column(columns, "iref")
    figures = {}
    for name, (start, stop) in windows.items():
        figures[f"idd_{name}_ua"] = abs(window_mean(time, idd, start, stop)) * 1e6
        figures[f"iref_{name}_ua"] = abs(window_mean(time, iref, start, stop)) * 1e6
    figures["idd_off_ua"] = max(value for key, value in figures.items() if key.startswith("idd_"))
    figures["iref_off_ua"] = max(value for key, value in figures.items() if key.startswith("iref_") and key != "iref_off_ua")
    for name, (start, stop) in (peaks or {}).items():
        figures[f"iref_{name}_peak_ua"] = ref_peak(time, iref, start, stop) * 1e6
    return figures
