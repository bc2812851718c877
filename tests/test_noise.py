"""Tests of the noise bench's measurement against records with known answers."""

import math

import pytest

from measure.noise import chopped, contributors, integrate_power_law, is_front, load_noise, split
from measure.periods import MeasureError

FRONT_DEVICE = "n.xa.xa.xm.xc.xm1a.nsg13_hv_pmos"
BACK_DEVICE = "n.xa.xa.xm.xs.xca.nsg13_hv_nmos"


def write_record(path, rows):
    """An ascii raw noise plot as ngspice writes it, from {name: value} rows with equal names."""
    names = list(rows[0])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[names[0]]:.15e}")
        lines += [f"\t{row[name]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def point(frequency, front, back, gain=100.0):
    """One frequency: a front-end and a back-end device with input densities front and back (V/rtHz)."""
    output = gain * math.hypot(front, back)
    return {"frequency": frequency, "inoise_spectrum": output / gain,
            f"onoise_{FRONT_DEVICE}": gain * front, f"onoise_{FRONT_DEVICE}_flicker": gain * front / 2,
            f"onoise_{BACK_DEVICE}": gain * back, f"onoise_{BACK_DEVICE}_idid": gain * back,
            "onoise_rt1": 0.0, "onoise_spectrum": output}


def test_record_round_trip(tmp_path):
    rows = load_noise(write_record(tmp_path / "n.raw", [point(200e3, 3e-9, 4e-9)]))
    assert rows[0]["frequency"] == 200e3
    assert rows[0]["onoise_spectrum"] == pytest.approx(500e-9)


def test_parts_of_a_device_are_not_counted_again():
    totals = contributors(point(1e3, 3e-9, 4e-9))
    assert set(totals) == {FRONT_DEVICE, BACK_DEVICE, "rt1"}


def test_front_and_back_end_are_told_apart():
    assert is_front(FRONT_DEVICE) and is_front("rt1") and is_front("n.xa.xa.xm.xs.xrka.nr1")
    assert is_front("n.xa.xa.xm.xs.xqa.nsg13_hv_nmos")
    assert not is_front(BACK_DEVICE) and not is_front("rl") and not is_front("n.xcr.xcc.xm1.n")
    assert not is_front("n.xa.xa.xm.xlsb.xmn1.nsg13_hv_nmos") and not is_front("n.xa.xa.xm.xb.xmp1.n")


def test_split_refers_each_part_to_the_input_in_both_orders():
    assert split(point(1e3, 3e-9, 4e-9)) == pytest.approx((3e-9, 4e-9))
    assert split(point(1e3, 4e-9, 3e-9, gain=7.0)) == pytest.approx((4e-9, 3e-9))


def test_power_law_integrals():
    frequencies = [0.1, 1.0, 10.0]
    assert integrate_power_law(frequencies, [1.0, 1.0, 1.0], 0.1, 10) == pytest.approx(9.9)
    # density^2 = 1/f: ln(100)
    assert integrate_power_law(frequencies, [math.sqrt(1 / f) for f in frequencies], 0.1, 10) == \
        pytest.approx(math.log(100))
    # density^2 = 1/f^2: 1/0.1 - 1/10
    assert integrate_power_law(frequencies, [1 / f for f in frequencies], 0.1, 10) == pytest.approx(9.9)
    with pytest.raises(MeasureError, match="outside the sweep"):
        integrate_power_law(frequencies, [1.0] * 3, 0.05, 10)


def test_chopped_figures_known_answer():
    # front end 12 nV white; back end 5 nV at 1 kHz, 1/f below: 5 nV x sqrt(1 kHz / f)
    back = lambda f: 5e-9 * math.sqrt(1e3 / f)
    sweep = [point(f, 12e-9, back(f)) for f in (0.1, 0.3, 1.0, 3.0, 10.0)]
    result = chopped([point(200e3, 12e-9, 60e-9)], [point(1e3, 12e-9, 5e-9)], sweep)
    assert result["vn_chop_nv"] == pytest.approx(13.0)
    assert result["vn_front_nv"] == pytest.approx(12.0)
    assert result["vn_back_nv"] == pytest.approx(5.0)
    assert result["vn_held_nv"] == pytest.approx(math.hypot(12, 60))
    expected = math.sqrt(144e-18 * 9.9 + 25e-18 * 1e3 * math.log(100)) * 1e9
    assert result["vn_0p1_10hz_nvrms"] == pytest.approx(expected, rel=1e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load_noise(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: x\nno variables here\n")
    with pytest.raises(MeasureError, match="not an ascii raw file"):
        load_noise(tmp_path / "text.raw")
    path = write_record(tmp_path / "bad.raw", [point(1e3, 3e-9, 4e-9)])
    path.write_text(path.read_text().replace("\t1.000000000000000e+03", "\tone kHz", 1))
    with pytest.raises(MeasureError, match="not a number"):
        load_noise(path)
    with pytest.raises(MeasureError, match="per-device summary"):
        contributors({"frequency": 1.0, "inoise_spectrum": 1.0, "onoise_spectrum": 1.0})
