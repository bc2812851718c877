import argparse
import json
import os
import sys

import numpy as np

from measure.periods import MeasureError
from model import equations as eq
from model.bench import FCHOP, model

RATE = 8 * FCHOP  # eight samples a chopper period, so the ripple's triangle is drawn
LENGTH = 1.0  # s
LEVELS = (0.0, 0.01, -0.01)  # V at the bridge


def noise_record(white, flicker, bandwidth, gain, count, rate, seed):
    """Output noise of `count` samples: the input density white^2 + flicker/f, times the gain, through the
    closed loop's single pole at `bandwidth`. Drawn in the frequency domain with a fixed seed."""
    frequency = np.fft.rfftfreq(count, 1 / rate)
    density = np.zeros_like(frequency)
    density[1:] = (white ** 2 + flicker / frequency[1:]) * gain ** 2 / (1 + (frequency[1:] / bandwidth) ** 2)
    generator = np.random.default_rng(seed)
    spectrum = np.sqrt(density * rate * count / 2) * (generator.standard_normal(frequency.size)
                                                       + 1j * generator.standard_normal(frequency.size)) / np.sqrt(2)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, count)


def band_rms(record, rate, low, high):
    """rms of a record between two frequencies, from its spectrum."""
    spectrum = np.fft.rfft(record)
    frequency = np.fft.rfftfreq(record.size, 1 / rate)
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise MeasureError(f"the record resolves no frequency in [{low:g}, {high:g}] Hz")
    return float(np.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / record.size)


def records(parameters, seed):
    """OUT - REF at each input level over one second, with the model's offset, noise and ripple."""
    predicted = model(parameters)
    count = int(round(LENGTH * RATE))
    time = np.arange(count) / RATE
    ripple = eq.triangle(time, predicted["ripple_in_vpp"] * predicted["gain_vv"], FCHOP)
    out = {}
    for index, vin in enumerate(LEVELS):
        noise = noise_record(predicted["white_v"], predicted["flicker_v2"], predicted["unity_hz"], predicted["gain_vv"], count, RATE, seed + index)
        out[vin] = predicted["gain_vv"] * (vin + predicted["vos_v"]) + noise + ripple
    return predicted, time, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("parameters", nargs="+", help="parameters.json of model bench runs, one a corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for path in args.parameters:
        try:
            with open(path) as handle:
                parameters = json.load(handle)
        except (OSError, ValueError) as error:
            print(f"model.records: {path}: {error}", file=sys.stderr)
            return 1
        try:
            predicted, time, out = records(parameters, args.seed)
        except (MeasureError, KeyError) as error:
            print(f"model.records: {path}: {error}", file=sys.stderr)
            return 1
        corner = parameters.get("corner") or os.path.basename(os.path.dirname(os.path.abspath(path)))
        np.savez_compressed(os.path.join(args.out, f"{corner}.npz"), rate=RATE, levels=np.array(LEVELS),
                            **{f"out_{name}": out[vin].astype(np.float32) for name, vin in zip(("zero", "plus", "minus"), LEVELS)})
        zero = out[0.0] - np.mean(out[0.0])
        print(f"{corner}: model, from {path}")
        print(f"  vn_0p1_1k_nvrms = {predicted['band_1k_v'] * 1e9:.4g}")
        print(f"  vn_0p1_10hz_nvrms = {predicted['band_10_v'] * 1e9:.4g}")
        print(f"  vn_white_nv = {predicted['white_v'] * 1e9:.4g}")
        print(f"  vn_corner_hz = {predicted['corner_hz']:.4g}")
        print(f"  record_1_1k_nvrms = {band_rms(zero, RATE, 1.0, 1e3) / predicted['gain_vv'] * 1e9:.4g}")
        print(f"  model_1_1k_nvrms = {eq.band_noise(predicted['white_v'], predicted['flicker_v2'], 1.0, 1e3) * 1e9:.4g}")
        for name, vin in zip(("zero", "plus", "minus"), LEVELS):
            print(f"  out_{name}_mean_v = {np.mean(out[vin]):.7g}")
        print(f"  ripple_mvpp = {predicted['ripple_in_vpp'] * predicted['gain_vv'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
