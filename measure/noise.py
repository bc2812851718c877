import math

from measure.periods import MeasureError

# FRONT END
# The front end is every source before the demodulator, the chopped loads and the bridge included. The back
# end (cascodes, output stage, bias lines, load) is the rest. The core is instance xc of the amplifier. In
# the sense amplifier (instance xs) the folding sinks (xk*, their resistors xrk*, their cascodes xq*), the
# loads (xl*) and both choppers (xs3*, xs4*) come before the demodulator's output. The bridge's arms and REF's source resistance
# are top-level resistors of the bench.
FRONT_BLOCKS = ("xc",)
FRONT_SENSE = ("xk", "xrk", "xq", "xl", "xs3", "xs4")
FRONT_BENCH = ("rt1", "rt2", "rb1", "rb2", "rref")


def load_noise(path):
    """Read an ascii raw noise plot written with the per-device summary.

    Returns a list of {name: value} rows, one per frequency."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the noise record ({error.strerror})") from error
    lines = text.split("\n")
    if "Variables:" not in lines or "Values:" not in lines:
        raise MeasureError(f"{path}: not an ascii raw file (no Variables: or Values: line)")
    start, values_at = lines.index("Variables:"), lines.index("Values:")
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2].strip())
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise MeasureError(f"{path}: the record must hold frequency, inoise_spectrum and onoise_spectrum")
    numbers = []
    for line in lines[values_at + 1:]:
        if not line.strip():
            continue
        try:
            numbers.append(float(line.split()[-1]))
        except ValueError as error:
            raise MeasureError(f"{path}: a value is not a number ({line!r})") from error
    if not numbers or len(numbers) % len(names):
        raise MeasureError(f"{path}: {len(numbers)} values do not fill rows of {len(names)} variables")
    rows = [dict(zip(names, numbers[i:i + len(names)])) for i in range(0, len(numbers), len(names))]
    for row in rows:
        if not all(math.isfinite(value) for value in row.values()):
            raise MeasureError(f"{path}: the record holds a value that is not a finite number")
    return rows


def contributors(row):
    """Each device's total output density: the onoise_ entries that are not a part of another entry."""
    names = [name for name in row if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    if not totals:
        raise MeasureError("the noise record has no per-device summary (run .noise with pts_per_summary)")
    return {name[len("onoise_"):]: row[name] for name in totals}


def is_front(device):
    """True for a device path (such as n.xa.xa.xm.xc.xm1a.nsg13_hv_pmos) of the front end."""
    tokens = device.lower().split(".")
    if device.lower() in FRONT_BENCH:
        return True
    if any(block in tokens for block in FRONT_BLOCKS):
        return True
    return any(parent == "xs" and child.startswith(FRONT_SENSE) for parent, child in zip(tokens, tokens[1:]))


def split(row):
    """Input-referred density of the front end and of the back end at one frequency, in V/rtHz."""
    output, gain_out = row["onoise_spectrum"], row["inoise_spectrum"]
    if output <= 0 or gain_out <= 0:
        raise MeasureError("the noise record has a zero total density")
    gain = output / gain_out
    front = back = 0.0
    for device, density in contributors(row).items():
        if is_front(device):
            front += density ** 2
        else:
            back += density ** 2
    return math.sqrt(front) / gain, math.sqrt(back) / gain


def integrate_power_law(frequencies, densities, low, high):
    """Integral of density^2 over [low, high], each interval taken as a power law between its points."""
    if list(frequencies) != sorted(frequencies) or len(frequencies) < 2:
        raise MeasureError("a noise sweep needs two or more rising frequencies")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"[{low:g}, {high:g}] Hz lies outside the sweep [{frequencies[0]:g}, {frequencies[-1]:g}] Hz")
    total = 0.0
    for f1, f2, d1, d2 in zip(frequencies, frequencies[1:], densities, densities[1:]):
        s1, s2 = d1 ** 2, d2 ** 2
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def chopped(at_chop, at_band, sweep, low=0.1, high=10.0):
    """The figures of the noise bench from its three records (rows of load_noise)."""
    # The records come from .noise with the choppers held, which refers every source to the input through
    # the held loop. In the chopped loop the front end is moved to the chopper frequency, so its baseband
    # density is its density at 200 kHz, where its 1/f noise has died out. The back end is not chopped and
    # reaches the baseband through the loop's baseband gain, so it is read at baseband. Read at 200 kHz,
    # where the loop has no gain left, it would count about 20 times too large in amplitude.
    if len(at_chop) != 1 or len(at_band) != 1:
        raise MeasureError("the chopper-frequency and baseband records must hold one frequency each")
    front, back_at_chop = split(at_chop[0])
    _, back = split(at_band[0])
    frequencies = [row["frequency"] for row in sweep]
    back_sweep = [split(row)[1] for row in sweep]
    low_band = front ** 2 * (high - low) + integrate_power_law(frequencies, back_sweep, low, high)
    return {"vn_chop_nv": math.hypot(front, back) * 1e9, "vn_front_nv": front * 1e9, "vn_back_nv": back * 1e9,
            "vn_held_nv": math.hypot(front, back_at_chop) * 1e9,
            "vn_0p1_10hz_nvrms": math.sqrt(low_band) * 1e9}
