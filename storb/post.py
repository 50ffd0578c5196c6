import argparse
import os
import sys
from pathlib import Path

from storb import live, measure, noise, reference, vectors

CODES = (0, 127, 128, 255)
AGREEMENT_CODES = (0, 128, 255)
LOOPS = "xdut.xloops"


class PostError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is unset")
    return Path(folder)


def live_names(loops=LOOPS):
    return list(live.node_names(loops).values())


def labelled(label, check, *args):
    """check(*args), with label in front of the reason when the point is dead."""
    try:
        return check(*args)
    except live.DeadPoint as error:
        raise live.DeadPoint(f"{label}: {error}") from None


def operating_point(path, loops, expected_v, label):
    point = vectors.read_raw_plot(path, live_names(loops))
    return labelled(label, live.check_vectors, point, loops, expected_v)


# start-up

# run: final code, and the time from which settling counts (the ramp's end, the VDDD edge, the code edge)
STARTUP_RUNS = {1: (0, 11e-6), 2: (128, 11e-6), 3: (255, 11e-6), 4: (128, 15.2e-6), 5: (127, 30e-6)}
STARTUP_CODES_RUNS = (1, 2, 3)
SETTLED_FROM, SETTLED_TO = 55e-6, 60e-6
STARTUP_DEVICES = {
    "leak": "@m.xdut.xloops.xstartup.xmlk.msky130_fd_pr__pfet_g5v0d10v5[id]",
    "inject": "@m.xdut.xloops.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id]",
    "idle": "@m.xdut.xloops.xstartup.xmhp4.msky130_fd_pr__pfet_g5v0d10v5[id]",
}
STARTUP_NODES = {
    "vref": "v(vref)", "vdda": "v(vdda)", "b1": f"v({LOOPS}.xcore.b1)", "b2": f"v({LOOPS}.xcore.b2)",
    "gate": f"v({LOOPS}.gate)", "tail": f"v({LOOPS}.tail)", "temp_c": "v(tk)", "idda": "i(vdda)",
}


def startup_run(folder, run):
    final_code, start = STARTUP_RUNS[run]
    vop = vectors.read_raw_plot(folder / f"startup_op_run_{run}.raw", ["v(vref)"])["v(vref)"][0]
    names = {**STARTUP_NODES, **STARTUP_DEVICES}
    wave = vectors.read_wrdata(folder / f"startup_run_{run}.txt", ["time", *names.values()])
    time = wave["time"]

    def settled(key):
        return measure.window_average(time, wave[names[key]], SETTLED_FROM, SETTLED_TO)

    found = {key: settled(key) for key in names}
    vend = found["vref"]
    state = labelled(f"run {run}", live.check, vend, found["b1"], found["b2"], found["temp_c"], found["vdda"],
                     found["gate"], live.expected_vref(final_code))
    print(f"run {run}: {state}, final vref {vend:.6g} V against the operating point's {vop:.6g} V")
    if abs(vend - vop) > 1e-3 * vend:
        raise live.DeadPoint(f"run {run}: final VREF {vend:.6g} V is not the operating point's {vop:.6g} V")

    after = measure.from_start(time, wave["v(vref)"], start)
    return {
        "vend": vend,
        "settle_us": measure.settling_time(time, wave["v(vref)"], vend, start) * 1e6,
        "dip_mv": (vend - after.min()) * 1000,
        "over_mv": (after.max() - vend) * 1000,
        "leak_na": abs(found["leak"]) * 1e9,
        "inject_na": abs(found["inject"]) * 1e9,
        "idle_na": abs(found["idle"]) * 1e9,
        "tail_vsd_mv": (found["vdda"] - found["tail"]) * 1000,
        "idd_ua": -found["idda"] * 1e6,
    }


def startup(folder):
    runs = {run: startup_run(folder, run) for run in STARTUP_RUNS}
    codes = {run: runs[run] for run in STARTUP_CODES_RUNS}

    def worst(key, limit):
        return measure.worst({run: found[key] for run, found in codes.items()}, limit)[1]

    return {
        "vref_v": runs[2]["vend"],
        "t_settle_us": worst("settle_us", "max"),
        "t_settle_code0_us": runs[1]["settle_us"],
        "t_settle_code128_us": runs[2]["settle_us"],
        "t_settle_code255_us": runs[3]["settle_us"],
        "overshoot_mv": worst("over_mv", "max"),
        "idd_ua": runs[2]["idd_ua"],
        "tail_vsd_mv": worst("tail_vsd_mv", "min"),
        "leak_na": worst("leak_na", "max"),
        "inject_na": worst("inject_na", "max"),
        "startup_idle_na": worst("idle_na", "max"),
        "t_settle_vddd_late_us": runs[4]["settle_us"],
        "vref_vddd_late_v": runs[4]["vend"],
        "t_settle_code_step_us": runs[5]["settle_us"],
        "code_step_dip_mv": runs[5]["dip_mv"],
        "code_step_rise_mv": runs[5]["over_mv"],
    }


# line regulation

TAIL = "xmt"
MIRROR = ("xmi1", "xmi2", "xme1", "xmc1", "xme2", "xmc2", "xmld", "xmb")


def mirror_vector(device, quantity):
    return f"@m.{LOOPS}.xmirror.{device}.msky130_fd_pr__pfet_g5v0d10v5[{quantity}]"


def line(folder):
    figures, dv, vsd, margin, tail_sat, mirror_sat = {}, {}, {}, {}, {}, {}
    devices = (TAIL, *MIRROR)
    names = live_names() + [f"v({LOOPS}.tail)"]
    names += [mirror_vector(device, quantity) for device in devices for quantity in ("vds", "vdsat")]
    for code in CODES:
        sweep = vectors.read_wrdata(folder / f"line_code_{code}.txt", names)
        state = labelled(f"code {code}", live.check_vectors, sweep, LOOPS, live.expected_vref(code))
        print(f"code {code}: {state}")
        dv[code] = (state.vref_max - state.vref_min) * 1000
        vsd[code] = float((sweep["v(vdda)"] - sweep[f"v({LOOPS}.tail)"]).min()) * 1000
        margin[code] = state.gate_margin_v * 1000

        def saturation(device):
            return measure.saturation_margin(sweep[mirror_vector(device, "vds")], sweep[mirror_vector(device, "vdsat")])

        tail_sat[code] = saturation(TAIL) * 1000
        mirror_sat[code] = min(saturation(device) for device in MIRROR) * 1000
        figures[f"dv_code{code}_mv"] = dv[code]

    figures["dv_mv"] = measure.worst(dv, "max")[1]
    figures["tail_vsd_mv"] = measure.worst(vsd, "min")[1]
    figures["gate_margin_mv"] = measure.worst(margin, "min")[1]
    figures["tail_sat_mv"] = measure.worst(tail_sat, "min")[1]
    figures["mirror_sat_mv"] = measure.worst(mirror_sat, "min")[1]
    figures["dv_spread_mv"] = measure.spread({code: dv[code] for code in AGREEMENT_CODES})
    return figures


# supply rejection

def psrr(folder):
    low, high = {}, {}
    for code in CODES:
        state = operating_point(folder / f"psrr_op_code_{code}.raw", LOOPS, live.expected_vref(code), f"code {code}")
        print(f"code {code}: {state}")
        ac = vectors.read_raw_plot(folder / f"psrr_code_{code}.raw", ["frequency", "v(vref)"])
        freqs = ac["frequency"].real
        low[code] = measure.psrr_db(freqs, ac["v(vref)"], 10.0)
        high[code] = measure.psrr_db(freqs, ac["v(vref)"], 100e3)

    figures = {f"psrr_10hz_code{code}_db": low[code] for code in CODES}
    figures.update({f"psrr_100khz_code{code}_db": high[code] for code in CODES})
    figures["psrr_10hz_db"] = measure.worst(low, "min")[1]
    figures["psrr_100khz_db"] = measure.worst(high, "min")[1]
    figures["psrr_10hz_spread_db"] = measure.spread({code: low[code] for code in AGREEMENT_CODES})
    return figures


# stability

STAB_LOOPS = "xdut"
PROBES = {"local": ("v(vref)", "i(vlocal)"), "global": ("v(pg)", "i(vglobal)")}


def loop_gain(folder, loop, code):
    node, source = PROBES[loop]
    driven = {}
    for injection in ("vinj", "iinj"):
        path = folder / f"stab_{loop}_{injection}_code_{code}.raw"
        driven[injection] = vectors.read_raw_plot(path, ["frequency", node, source])
    freqs = driven["vinj"]["frequency"].real
    if not (driven["iinj"]["frequency"].real == freqs).all():
        raise PostError(f"code {code}: the two {loop} injections ran over other frequencies")
    gain = measure.tian_loop_gain(driven["vinj"][node], driven["vinj"][source],
                                  driven["iinj"][node], driven["iinj"][source])
    return measure.loop_margins(freqs, gain)


def stab(folder):
    local, global_ = {}, {}
    for code in CODES:
        path = folder / f"stab_op_code_{code}.raw"
        state = operating_point(path, STAB_LOOPS, live.expected_vref(code), f"code {code}")
        print(f"code {code}: {state}")
        local[code] = loop_gain(folder, "local", code)
        if local[code].crossings == 0:
            raise live.DeadPoint(f"code {code}: the local loop has no 0 dB crossing")
        global_[code] = loop_gain(folder, "global", code)
        found = global_[code]
        print(f"code {code}: local pm {local[code].pm_deg:.6g} gm {local[code].gm_db:.6g}, global pm at 0 dB "
              f"{found.pm_deg:.6g}, modulus {found.modulus_deg:.6g}, gm {found.gm_db:.6g}, peak {found.peak_db:.6g}")

    figures = {f"pm_local_code{code}_deg": local[code].pm_deg for code in CODES}
    figures["pm_local_deg"] = measure.worst({code: found.pm_deg for code, found in local.items()}, "min")[1]
    figures["gm_local_db"] = measure.worst({code: found.gm_db for code, found in local.items()}, "min")[1]
    figures["pm_global_deg"] = measure.worst(
        {code: min(found.pm_deg, found.modulus_deg) for code, found in global_.items()}, "min")[1]
    figures["gm_global_db"] = measure.worst({code: found.gm_db for code, found in global_.items()}, "min")[1]
    figures["global_peak_db"] = measure.worst({code: found.peak_db for code, found in global_.items()}, "max")[1]
    figures["global_peaking_db"] = measure.worst(
        {code: found.peaking_db for code, found in global_.items()}, "max")[1]
    return figures


# noise

NOISE_CODE = 128
NOISE_FIRST_HZ = 10.0
NOISE_POINT_HZ = 1000.0
TOP = 5


def noise_sum(folder):
    plot = noise.one_point(vectors.read_raw_plot(folder / "noise_1k.raw", ["frequency", "onoise_spectrum"],
                                                 allow_nan=True))
    total, left_out, ranked = noise.physical_sum(plot, NOISE_POINT_HZ)
    for name in left_out:
        print(f"left out: {name} ({plot[name]}), device {noise.instance(name)}")
    for rank, (name, value) in enumerate(ranked[:TOP], 1):
        print(f"contributor {rank}: {name} {value * 1e9:.1f} nV/rtHz")
    return {
        "vn_1k_ngspice_nv": plot["onoise_spectrum"] * 1e9,
        "vn_1k_left_out": len(left_out),
        "vn_1k_nv": total * 1e9,
    }


def noise_figures(folder):
    state = operating_point(folder / "noise_op.raw", LOOPS, live.expected_vref(NOISE_CODE), f"code {NOISE_CODE}")
    print(f"live: {state}")
    density = vectors.read_wrdata(folder / "noise_density.txt", ["frequency", "onoise_spectrum"])
    if abs(density["frequency"][0] - NOISE_FIRST_HZ) > 1e-9:
        raise PostError(f"the noise sweep starts at {density['frequency'][0]} Hz, not {NOISE_FIRST_HZ} Hz")
    return {"vn_10_nv": density["onoise_spectrum"][0] * 1e9, **noise_sum(folder)}


# core over temperature

CORE_CODES = (0, 255)
CORE_TEMPS = tuple(range(-40, 126))
CORE_TARGET_V = 1.2
OFFSET_CODE = 0
OFFSET_AT_C = 27
INPUTS = (f"v({LOOPS}.e1)", f"v({LOOPS}.e2)")


def core(folder):
    sweeps, offsets = {}, {}
    for code in CORE_CODES:
        sweep = reference.read_points(folder / f"core_code_{code}.raw", live_names() + list(INPUTS), CORE_TEMPS)
        state = labelled(f"code {code}", live.check_vectors, sweep, LOOPS, live.expected_vref(code))
        print(f"code {code}: {state}")
        sweeps[code] = sweep
        offsets[code] = measure.input_offset(sweep["v(tk)"], *(sweep[name] for name in INPUTS), OFFSET_AT_C)
        print(f"code {code}: largest e1 - e2 {offsets[code].worst_v * 1e3:.4f} mV at {offsets[code].worst_c:g} C")
    temps = sweeps[CORE_CODES[0]]["v(tk)"]
    if not (sweeps[CORE_CODES[1]]["v(tk)"] == temps).all():
        raise PostError("the two codes were swept over other temperatures")
    v0, box = measure.zero_tc(temps, sweeps[CORE_CODES[0]]["v(vref)"], sweeps[CORE_CODES[1]]["v(vref)"],
                              CORE_TARGET_V)
    span = float(temps.max() - temps.min())
    _, largest = measure.worst({code: abs(found.worst_v) for code, found in offsets.items()}, "max")
    return {"v0_v": v0, "core_box_mv": box * 1000, "core_tc_ppm": box / (CORE_TARGET_V * span) * 1e6,
            "amp_offset_mv": largest * 1000, "amp_offset_27c_mv": offsets[OFFSET_CODE].at_v * 1000}


BENCHES = {"startup": startup, "line": line, "psrr": psrr, "stab": stab, "noise": noise_figures, "core": core}


def report(name, compute):
    """Print the figures of compute(run folder). A dead circuit prints why and no figures, so its rows
    are not measured and fail; a run whose vectors can't be read also gives a failing status."""
    try:
        figures = compute(run_folder())
    except live.DeadPoint as error:
        print(f"{name}: {error}; no figures")
        return 0
    except (ValueError, OSError) as error:
        print(f"{name}: {error}; no figures", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.8g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a bench from the vectors in its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    return report(args.bench, BENCHES[args.bench])


if __name__ == "__main__":
    sys.exit(main())
