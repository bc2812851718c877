import math

import numpy as np

from measure.periods import MeasureError

BRIDGE_SIDE = 500.0  # Ohm, each bridge output
NOMINAL_GAIN = 100.0


# GAIN

def demodulated(time, current, q1, q2, threshold):
    """The current as CH3 passes it on: +1 while q1 alone is high, -1 while q2 alone is, 0 in the overlap."""
    q1 = np.asarray(q1) > threshold
    q2 = np.asarray(q2) > threshold
    sign = np.where(q1 & ~q2, 1.0, np.where(q2 & ~q1, -1.0, 0.0))
    return np.asarray(current, float) * sign


def ideal_gain(gm1, gm2, divider):
    """(Gm1/Gm2)(1 + R2/R1) from both transconductors and the divider ratio 1 + R2/R1.

    Gm2's outputs are crossed against Gm1's, so the two slopes must have opposite signs."""
    if gm1 * gm2 >= 0:
        raise MeasureError(f"Gm1 ({gm1:.4g} S) and Gm2 ({gm2:.4g} S) must have opposite signs (crossed outputs)")
    if divider <= 1:
        raise MeasureError(f"the divider ratio 1 + R2/R1 must be above 1 (got {divider:.6g})")
    return abs(gm1 / gm2) * divider


def closed_loop_gain(ideal, loop_gains):
    """ideal x T/(1 + T), averaged over the loop gains at the output levels that the gain is taken from."""
    if not loop_gains:
        raise MeasureError("no loop gain to close the loop with")
    for t in loop_gains:
        if not t > 0:
            raise MeasureError(f"the loop gain must be positive (got {t:.4g})")
    return ideal * sum(t / (1 + t) for t in loop_gains) / len(loop_gains)


def signed_gain(plus, minus, vin):
    """Gain from the output means at +vin and -vin."""
    if vin <= 0:
        raise MeasureError("the input level must be positive")
    return (plus - minus) / (2 * vin)


# LOOP

def single_pole_fit(frequency, loop_gain, top):
    """T0 and the dominant pole from |T| below `top` Hz: 1/|T|^2 = (1 + (f/p1)^2)/T0^2, a line in f^2."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(loop_gain))
    low = frequency <= top
    if low.sum() < 3:
        raise MeasureError(f"fewer than three loop-gain points below {top:g} Hz")
    slope, intercept = np.polyfit(frequency[low] ** 2, 1 / magnitude[low] ** 2, 1)
    if intercept <= 0 or slope <= 0:
        raise MeasureError("the loop gain does not fall as one pole at low frequency")
    t0 = 1 / math.sqrt(intercept)
    return t0, math.sqrt(intercept / slope)


def crossover(frequency, loop_gain):
    """Unity-gain frequency (log interpolation) and phase margin in degrees."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain)
    magnitude = np.abs(loop_gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not below.size:
        raise MeasureError("the loop gain never falls through 1")
    i = below[0]
    share = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
    unity = math.exp(math.log(frequency[i]) + share * math.log(frequency[i + 1] / frequency[i]))
    phase = np.unwrap(np.angle(loop_gain))
    at_unity = phase[i] + share * (phase[i + 1] - phase[i])
    return unity, 180 + math.degrees(at_unity)


def second_pole(unity, margin, first):
    """The non-dominant pole that, with the dominant one, leaves the phase margin at the crossover."""
    rest = math.radians(180 - margin) - math.atan(unity / first)
    if rest <= 0:
        return math.inf
    return unity / math.tan(rest)


# OFFSET

def injection_offset(q_inp, q_inn, q_fb, q_ref, fchop, r_fb, r_ref):
    """Residual offset from the charge that CH1 and CH2 pump into their sources, in V.

    Each q is the mean charge per clock edge that flows out of the node into its source impedance, so each
    node carries 2 fchop q. INP and INN see the bridge's 500 Ohm a side, FB the divider (R1 || R2) and CH2's
    REF side the balancing resistor. The loop refers FB's error to the input with the opposite sign and the
    REF side's with the same sign, so equal charges into equal resistances cancel."""
    return 2 * fchop * (BRIDGE_SIDE * (q_inp - q_inn) - r_fb * q_fb + r_ref * q_ref)


def raw_offset(held_phase1, held_phase2, gain=NOMINAL_GAIN):
    """The front end's offset, from OUT - REF with the choppers held in each phase: it changes sign with
    the phase, while what follows the demodulator does not."""
    return (held_phase1 - held_phase2) / (2 * gain)


def held_common(held_phase1, held_phase2, gain=NOMINAL_GAIN):
    """What follows the demodulator, input-referred: the part of the held outputs common to both phases."""
    return (held_phase1 + held_phase2) / (2 * gain)


def width_offset(raw, width1, width2, period):
    """The raw offset that the unequal phase widths leave: Vos_raw (w1 - w2)/T."""
    if period <= 0:
        raise MeasureError("the chopper period must be positive")
    return raw * (width1 - width2) / period


def post_demodulator_offset(g_o, gm_d, na_nb):
    """(g_o/Gm_d)(V(na) - V(nb)): the cascode sources' difference drives g_o at sa/sb with the same sign in
    both phases. A higher V(na) draws less current from sa, which the loop reads as a negative input."""
    if gm_d <= 0:
        raise MeasureError("Gm_d must be positive")
    return -g_o / gm_d * na_nb


# RIPPLE

def ripple_input(raw, unity, fchop):
    """Peak-to-peak of the triangle that the raw offset leaves on Cc, input-referred: pi (fc/fchop) Vos_raw."""
    if fchop <= 0 or unity <= 0:
        raise MeasureError("the crossover and the chopper frequency must be positive")
    return math.pi * unity / fchop * abs(raw)


def triangle(time, peak_to_peak, fchop):
    """The ripple's waveform: a triangle at fchop about zero, rising through the first half period."""
    phase = np.mod(np.asarray(time, float) * fchop, 1.0)
    return peak_to_peak * (0.5 - 2 * np.abs(phase - 0.5))


# NOISE

def flicker_fit(frequency, density):
    """White level and 1/f coefficient of a density: density^2 = white^2 + flicker/f, by least squares on
    relative error. Returns (white in V/rtHz, flicker in V^2)."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(power <= 0):
        raise MeasureError("a 1/f fit needs two or more positive frequencies and densities")
    basis = np.column_stack((np.ones_like(frequency), 1 / frequency)) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError(f"the density is not white plus 1/f (white {white:.3g}, 1/f {flicker:.3g})")
    return math.sqrt(white), float(flicker)


def band_noise(white, flicker, low, high):
    """rms of white^2 + flicker/f over [low, high] Hz."""
    if not 0 < low < high:
        raise MeasureError(f"[{low:g}, {high:g}] Hz is not a band")
    return math.sqrt(white ** 2 * (high - low) + flicker * math.log(high / low))


def flicker_corner(white, flicker):
    """The frequency where the 1/f part equals the white part."""
    return flicker / white ** 2
