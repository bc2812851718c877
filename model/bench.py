import json
import os
import resource
import sys

import numpy as np

from measure.noise import load_noise, split
from measure.figures import PERIOD, WINDOW
from measure.periods import MeasureError, load_record, ripple, settled_mean, window_mean
from model import equations as eq
from model.spice import pick, printed, run, write_deck

FCHOP = 1 / PERIOD
VIN = 0.01  # full scale at the bridge
HALVES = ("0.005", "-0.005")  # the loop deck's Vsp and Vsn at +10 and -10 mV
GAIN_END = 82.5e-6  # end of the gain decks, on the clock grid
CORE_WINDOW = (7.5e-6, 17.5e-6)  # two whole periods after the first, in the core decks
# a tenth of the agreement row's 0.1 V/V at OUT for 10 mV in
SETTLED = 0.1 * VIN / 10


# BLOCK SIMULATIONS

def held_loop(text, folder):
    """Operating points with the choppers held, and the loop gain at both output extremes."""
    values = printed(text)
    idd = pick(values, "idd_ua", 4)
    run_level = pick(values, "run_v", 2)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if min(idd) < 200 or max(idd) > 2000 or min(run_level) < vdd / 2:
        raise MeasureError(f"loop: an operating point is not the running amplifier's (AVDD {idd} uA, run {run_level} V)")
    extremes = pick(values, "out_ref_v", 2)
    if any(abs(abs(level) - 1) > 0.05 for level in extremes):
        raise MeasureError(f"loop: OUT - REF is {extremes} V, not +/-1 V")
    if pick(values, "p2_p2_v") < vdd / 2:
        raise MeasureError("loop: the driver did not hold phase 2")
    loop = {"held_p1_v": pick(values, "p1_out_ref_v"), "held_p2_v": pick(values, "p2_out_ref_v"),
            "na_nb_v": (pick(values, "p1_na_nb_v") + pick(values, "p2_na_nb_v")) / 2,
            "fold_a_v": pick(values, "p1_sa_v"), "fold_b_v": pick(values, "p1_sb_v")}
    halves = []
    for half in HALVES:
        _, table = load_record(os.path.join(folder, f"loop_{half}.dat"), "frequency")
        t = table["t_re"] + 1j * table["t_im"]
        t0, first = eq.single_pole_fit(table["frequency"], t, 10.0)
        unity, margin = eq.crossover(table["frequency"], t)
        halves.append({"t0": t0, "p1_hz": first, "unity_hz": unity, "pm_deg": margin,
                       "p2_hz": eq.second_pole(unity, margin, first)})
    loop["halves"] = halves
    return loop


def noise(folder):
    """Front end at the chopper frequency; the back end's baseband density as white plus 1/f."""
    at_chop = load_noise(os.path.join(folder, "noise_chop.raw"))
    sweep = load_noise(os.path.join(folder, "noise_sweep.raw"))
    if len(at_chop) != 1:
        raise MeasureError("the chopper-frequency noise record must hold one frequency")
    front, _ = split(at_chop[0])
    band = [row for row in sweep if row["frequency"] <= 1e3 * (1 + 1e-9)]
    if len(band) < 5:
        raise MeasureError("the noise sweep holds fewer than five points up to 1 kHz")
    back_white, flicker = eq.flicker_fit([row["frequency"] for row in band], [split(row)[1] for row in band])
    return {"front_v": front, "back_white_v": back_white, "flicker_v2": flicker}


def core_dc(text):
    """The transconductors, divider and output conductance with the choppers held, averaged over both phases."""
    values = printed(text)
    if pick(values, "p1_p1_v") < pick(values, "p1_p2_v"):
        raise MeasureError("core_dc: phase 1 is not held high in the first pass")
    gm1 = [pick(values, "g1_p1_s"), -pick(values, "g1_p2_s")]
    gm2 = [pick(values, "g2_p1_s"), -pick(values, "g2_p2_s")]
    if gm1[0] * gm1[1] <= 0 or gm2[0] * gm2[1] <= 0:
        raise MeasureError("core_dc: a transconductance does not change sign with the chopper phase")
    # a failed operating point can leave the bias off, and the transconductors with it
    if not all(100e-6 < abs(g) < 1e-3 for g in gm1 + gm2):
        raise MeasureError(f"core_dc: transconductances {gm1 + gm2} S are not those of the biased core")
    return {"gm1_s": float(np.mean(gm1)), "gm2_s": float(np.mean(gm2)),
            "divider": (pick(values, "ratio_p1") + pick(values, "ratio_p2")) / 2,
            "r_divider_ohm": (pick(values, "rdiv_p1_ohm") + pick(values, "rdiv_p2_ohm")) / 2,
            "g_o_s": float(np.mean([pick(values, name) for name in ("ga_p1_s", "gb_p1_s", "ga_p2_s", "gb_p2_s")]))}


def phase_widths(time, level, threshold):
    """Mean high time of a phase line over its whole pulses, by interpolated crossings of the threshold."""
    time = np.asarray(time, float)
    above = np.asarray(level, float) > threshold
    edges = np.nonzero(above[1:] != above[:-1])[0]
    crossings = [time[i] + (threshold - level[i]) * (time[i + 1] - time[i]) / (level[i + 1] - level[i]) for i in edges]
    rises = [t for t, i in zip(crossings, edges) if not above[i]]
    falls = [t for t, i in zip(crossings, edges) if above[i]]
    widths = [min(f for f in falls if f > r) - r for r in rises if any(f > r for f in falls)]
    if not widths:
        raise MeasureError("the phase line has no whole pulse")
    return float(np.mean(widths))


def core_chopped(folder, vdd, divider):
    """Chopped transconductances, pumped charges and phase widths from the three chopped runs."""
    runs = {}
    for name in ("zero", "input", "feedback"):
        _, columns = load_record(os.path.join(folder, f"core_{name}.dat"))
        time = columns["time"]
        start, stop = CORE_WINDOW
        current = eq.demodulated(time, columns["isab"], columns["v(q1)"], columns["v(q2)"], vdd / 2)
        runs[name] = {key: window_mean(time, columns[key], start, stop) for key in ("vfb", "vref", "vbal", "i(vsp)", "i(vsn)")}
        runs[name]["idemod"] = window_mean(time, current, start, stop)
        if name == "zero":
            widths = (phase_widths(time, columns["v(p1)"], vdd / 2), phase_widths(time, columns["v(p2)"], vdd / 2))
    zero, inp, fb = runs["zero"], runs["input"], runs["feedback"]
    gm1 = (inp["idemod"] - zero["idemod"]) / VIN
    # OUT is driven 1 V above REF's source, and REF's pin sits above it by the divider current
    gm2 = (fb["idemod"] - zero["idemod"]) / ((1.0 - (fb["vref"] - zero["vref"])) / divider)
    return {"gm1_chop_s": gm1, "gm2_chop_s": gm2, "width1_s": widths[0], "width2_s": widths[1],
            "q_inp_c": zero["i(vsp)"] / (2 * FCHOP), "q_inn_c": -zero["i(vsn)"] / (2 * FCHOP),
            "vfb_pumped_v": zero["vfb"], "vbal_pumped_v": zero["vbal"]}


def transistor_gain(folder):
    """Signed gain and offset of the whole circuit from the chopped transients at +10 and -10 mV."""
    means, ripples = {}, []
    for name in ("plus", "minus"):
        _, columns = load_record(os.path.join(folder, f"gain_{name}.dat"))
        time, vd = columns["time"], columns["vd"]
        if abs(abs(vd[0]) - 1) > 0.05:
            raise MeasureError(f"gain_{name}: the operating point gives OUT - REF = {vd[0]:.4g} V, not +/-1 V")
        means[name], _ = settled_mean(time, vd, GAIN_END, PERIOD, SETTLED, WINDOW)
        ripples.append(ripple(time, vd, GAIN_END - WINDOW * PERIOD, GAIN_END))
    if not means["plus"] > 0 > means["minus"]:
        raise MeasureError(f"the outputs at +10 and -10 mV ({means['plus']:.4g}, {means['minus']:.4g} V) have the wrong signs")
    return {"gain_vv": eq.signed_gain(means["plus"], means["minus"], VIN),
            "vos_v": (means["plus"] + means["minus"]) / 2 / eq.NOMINAL_GAIN, "ripple_vpp": max(ripples)}


# MODEL

def model(parameters):
    """The model's figures from the parameters of one corner."""
    halves = parameters["loop"]["halves"]
    ideal = eq.ideal_gain(parameters["chopped"]["gm1_chop_s"], parameters["chopped"]["gm2_chop_s"], parameters["core"]["divider"])
    gain = eq.closed_loop_gain(ideal, [half["t0"] for half in halves])
    held = eq.closed_loop_gain(eq.ideal_gain(parameters["core"]["gm1_s"], parameters["core"]["gm2_s"], parameters["core"]["divider"]),
                               [half["t0"] for half in halves])
    r1 = parameters["core"]["r_divider_ohm"] / parameters["core"]["divider"]
    r_fb = r1 * (parameters["core"]["divider"] - 1) / parameters["core"]["divider"]
    # FB has no ammeter: its pumped charge is read from its own mean, FB - REF = R_fb x 2 fchop q_fb
    q_fb = parameters["chopped"]["vfb_pumped_v"] / (2 * FCHOP * r_fb)
    # CH2's REF side sits behind the balancing resistor, drawn equal to R1 || R2
    r_ref = r_fb
    q_ref = parameters["chopped"]["vbal_pumped_v"] / (2 * FCHOP * r_ref)
    raw = eq.raw_offset(parameters["loop"]["held_p1_v"], parameters["loop"]["held_p2_v"])
    vos_ci = eq.injection_offset(parameters["chopped"]["q_inp_c"], parameters["chopped"]["q_inn_c"], q_fb, q_ref, FCHOP, r_fb, r_ref)
    vos_pw = eq.width_offset(raw, parameters["chopped"]["width1_s"], parameters["chopped"]["width2_s"], PERIOD)
    vos_post = eq.post_demodulator_offset(parameters["core"]["g_o_s"], parameters["core"]["gm1_s"], parameters["loop"]["na_nb_v"])
    unity = min(half["unity_hz"] for half in halves)
    white = np.hypot(parameters["noise"]["front_v"], parameters["noise"]["back_white_v"])
    flicker = parameters["noise"]["flicker_v2"]
    return {"gain_vv": gain, "gain_held_vv": held, "gain_ideal_vv": ideal, "r_fb_ohm": r_fb, "q_fb_c": q_fb, "q_ref_c": q_ref,
            "vos_raw_v": raw, "vos_ci_v": vos_ci, "vos_pw_v": vos_pw, "vos_post_v": vos_post,
            "vos_v": vos_ci + vos_pw + vos_post,
            "vos_held_v": eq.held_common(parameters["loop"]["held_p1_v"], parameters["loop"]["held_p2_v"]),
            "unity_hz": unity, "ripple_in_vpp": eq.ripple_input(raw, unity, FCHOP),
            "white_v": float(white), "flicker_v2": flicker, "corner_hz": eq.flicker_corner(white, flicker),
            "band_1k_v": eq.band_noise(white, flicker, 0.1, 1e3), "band_10_v": eq.band_noise(white, flicker, 0.1, 10.0)}


def figures(parameters, predicted, measured):
    halves = parameters["loop"]["halves"]
    return {
        "gain_agree_pp": abs(predicted["gain_vv"] - measured["gain_vv"]),
        "gain_model_vv": predicted["gain_vv"], "gain_transistor_vv": measured["gain_vv"],
        "gain_err_model_pct": (predicted["gain_vv"] / eq.NOMINAL_GAIN - 1) * 100,
        "gain_err_transistor_pct": (measured["gain_vv"] / eq.NOMINAL_GAIN - 1) * 100,
        "gain_ideal_vv": predicted["gain_ideal_vv"], "gain_held_model_vv": predicted["gain_held_vv"],
        "gm1_chop_us": parameters["chopped"]["gm1_chop_s"] * 1e6, "gm2_chop_us": -parameters["chopped"]["gm2_chop_s"] * 1e6,
        "gm1_held_us": parameters["core"]["gm1_s"] * 1e6, "gm2_held_us": -parameters["core"]["gm2_s"] * 1e6,
        "divider_vv": parameters["core"]["divider"], "g_o_us": parameters["core"]["g_o_s"] * 1e6,
        "loop_gain_min_db": 20 * np.log10(min(half["t0"] for half in halves)),
        "loop_pole1_hz": min(half["p1_hz"] for half in halves), "loop_unity_hz": predicted["unity_hz"],
        "loop_pole2_mhz": min(half["p2_hz"] for half in halves) / 1e6,
        "loop_pm_min_deg": min(half["pm_deg"] for half in halves),
        "q_inp_fc": parameters["chopped"]["q_inp_c"] * 1e15, "q_inn_fc": parameters["chopped"]["q_inn_c"] * 1e15,
        "q_fb_fc": predicted["q_fb_c"] * 1e15, "q_ref_fc": predicted["q_ref_c"] * 1e15, "width_p1_minus_p2_ns": (parameters["chopped"]["width1_s"] - parameters["chopped"]["width2_s"]) * 1e9,
        "vos_raw_uv": predicted["vos_raw_v"] * 1e6, "vos_ci_uv": predicted["vos_ci_v"] * 1e6, "vos_pw_uv": predicted["vos_pw_v"] * 1e6,
        "vos_post_uv": predicted["vos_post_v"] * 1e6, "vos_model_uv": predicted["vos_v"] * 1e6,
        "vos_held_common_uv": predicted["vos_held_v"] * 1e6, "vos_transistor_uv": measured["vos_v"] * 1e6,
        "vn_white_nv": predicted["white_v"] * 1e9, "vn_front_nv": parameters["noise"]["front_v"] * 1e9,
        "vn_back_white_nv": parameters["noise"]["back_white_v"] * 1e9, "vn_corner_hz": predicted["corner_hz"],
        "vn_0p1_1k_nvrms": predicted["band_1k_v"] * 1e9, "vn_0p1_10hz_nvrms": predicted["band_10_v"] * 1e9,
        "ripple_model_mvpp": predicted["ripple_in_vpp"] * predicted["gain_vv"] * 1e3, "ripple_transistor_mvpp": measured["ripple_vpp"] * 1e3,
    }


# BENCH

def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()

    def simulate(deck, tag, params=None):
        write_deck(folder, deck, tag, header, netlist, root, params)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        text = run(folder, tag)
        print(f"model: {tag} took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s of CPU",
              file=sys.stderr)
        return text

    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd}
    parameters["loop"] = held_loop(simulate("loop", "loop"), folder)
    parameters["noise"] = noise(folder)
    fold = {"fold_a": parameters["loop"]["fold_a_v"], "fold_b": parameters["loop"]["fold_b_v"]}
    parameters["core"] = core_dc(simulate("core_dc", "core_dc", fold))
    simulate("core_tran", "core_tran", fold)
    parameters["chopped"] = core_chopped(folder, vdd, parameters["core"]["divider"])
    simulate("gain", "gain_plus", {"vhalf": VIN / 2})
    os.replace(os.path.join(folder, "gain.dat"), os.path.join(folder, "gain_plus.dat"))
    simulate("gain", "gain_minus", {"vhalf": -VIN / 2})
    os.replace(os.path.join(folder, "gain.dat"), os.path.join(folder, "gain_minus.dat"))
    measured = transistor_gain(folder)

    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)
    for name, value in figures(parameters, model(parameters), measured).items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"model: {usage:.1f} s of CPU in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
