#!/usr/bin/env python3
"""model: the real-number model at one corner, its parameters from block runs."""
import math
import sys
import time
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
import area  # noqa: E402
import blockruns  # noqa: E402
import freerun  # noqa: E402
import modelparams  # noqa: E402
import modelsim  # noqa: E402
import simrun  # noqa: E402

ROOT = simrun.ROOT
FREFS = (225e6, 250e6, 275e6)
D_SIDE = 0.010      # vdd step of the vdd-side cells (V)
D_LDO = 0.020       # vdd step of the regulator alone (V)
N_MULT = blockruns.N_MULT


def fig(name, value):
    print(f"{name} = {value:.6g}")


def missing(name, why):
    print(f"model: {name} not measured: {why}", file=sys.stderr)


# what the ripple runs leave unused: trims held at code 16 (their weights cancel), cal 0, no
# comparator clock; block_runs(supply=True) does not measure them
SUPPLY_UNUSED = ("PFD_W0", "PFD_W1", "PFD_W2", "PFD_W3", "PFD_W4", "PFD_ECAL", "CMP_OFF", "CMP_TDEC")


def block_runs(corner, supply=False, cal=None):
    """Run every block and return (params, figures for printing, wall seconds by run). The
    detector's offset comes from the trim search's cal-mode decks on each loop's own path
    (blockruns.cal_search, or its result `cal` where the caller ran it). With supply=True,
    only what the model's loop at trim code 16 needs (bench supply): neither the search, the
    detector's trim and cal instances nor the comparator are run, the offset is the detector
    run's, and the parameters lack SUPPLY_UNUSED."""
    walls = {}
    reg = blockruns.regulator(corner)
    walls["regulator"] = reg["wall"]
    vmid, vlo, vhi, vreg = reg["vmid0"], reg["vlo0"], reg["vhi0"], reg["vreg0"]

    slow, w1 = blockruns.freerun_sweep(corner, reg, [(0, vmid), (1, vmid), (2, vmid), (0, vlo)], "free_slow")
    fast, w2 = blockruns.freerun_sweep(corner, reg, [(b, vmid) for b in range(3, 8)] + [(7, vhi)], "free_fast")
    walls["freerun"] = w1 + w2
    t_free = slow[:3] + fast[:5]
    g_ends = {0: math.log(slow[3] / slow[0]) / (vmid - vlo), 7: math.log(fast[4] / fast[5]) / (vhi - vmid)}

    # restarted halves: two points spanning the lock points of each band the loop keeps
    g_guess = (g_ends[0] + g_ends[7]) / 2
    keep = blockruns.bands_for(FREFS, t_free)
    vlock = {f: vmid + math.log(t_free[b] * N_MULT * f) / g_guess for f, b in zip(FREFS, keep)}
    lo_v, hi_v = vlo + 0.005, vhi - 0.005
    insts = []
    for b in sorted(set(keep)):
        vs = [vlock[f] for f, kb in zip(FREFS, keep) if kb == b]
        # the lock points themselves and 25 mV past them: the law's curvature where the band
        # holds two lock frequencies
        for v in (min(vs) - 0.025, *vs, max(vs) + 0.025):
            insts.append({"band": b, "vctrl": min(max(v, lo_v), hi_v)})
    b250, v250 = keep[1], min(max(vlock[250e6], lo_v), hi_v)
    n_nom = len(insts)
    insts += [{"band": b250, "vctrl": v250}, {"band": b250, "vctrl": v250, "dvdd_side": D_SIDE},
              {"band": b250, "vctrl": v250, "dvdd_ldo": D_LDO}, {"band": b250, "vctrl": v250, "load": "edgecnt"}]
    for inst in insts:
        inst["t_est"] = 1.05 * t_free[inst["band"]] * math.exp(-g_guess * (inst["vctrl"] - vmid))
    real, walls["realigned"] = blockruns.realigned(corner, reg, insts)
    nom, side, ldo, cnt = real[n_nom:]
    fits = {}
    for b in sorted(set(keep)):
        pts = [(r["vctrl"], r["t_run"]) for i, r in zip(insts, real) if i["band"] == b and "dvdd_side" not in i
               and "dvdd_ldo" not in i and i.get("load") != "edgecnt"]
        fits[b] = modelparams.law_fit(pts, vmid)
    dvreg = ldo["vreg"] - nom["vreg"]

    cp = blockruns.pump(corner, reg)
    walls["pump"] = cp["wall"]
    slots, walls["detector"] = blockruns.detector(corner, reg, trims=not supply)
    if supply:
        det = blockruns.sweep_params(slots, cp["iup_mid"], cp["idn_mid"])
    else:
        if cal is None:
            cal = blockruns.cal_search(corner)
            walls["search"] = cal["wall"]
        det = blockruns.detector_params(slots, cp["iup_mid"], cp["idn_mid"], cal)
    for flag in ("late", "early"):
        if not det[f"{flag}_found"]:
            print(f"model: the detector's {flag} flag never set over +-40 ps; the model takes its "
                  f"window at the sweep's end", file=sys.stderr)
    if not supply:
        cmp = blockruns.comparator(corner, reg)
        walls["comparator"] = cmp["wall"]

    p = {"VDD0": corner.vdd, "VREG0": vreg, "LDO_K": reg["k"], "LDO_TSU": reg["tsu"],
         "LDO_RMID": vmid / vreg, "LDO_RLO": vlo / vreg, "LDO_RHI": vhi / vreg, "VC0": vmid,
         "HALF_SVREG": (math.log(ldo["t_run"]) - math.log(nom["t_run"])) / dvreg,
         "HALF_DL": cnt["dl"], "GI_T0": cnt["t_gi"], "GI_DVREG": (ldo["t_gi"] - nom["t_gi"]) / dvreg,
         "GI_DVDD": (side["t_gi"] - nom["t_gi"]) / D_SIDE, "RG_T0": cnt["t_rg"],
         "RG_DVDD": (side["t_rg"] - nom["t_rg"]) / D_SIDE, "OC_T0": nom["t_oc"],
         "OC_DVDD": (side["t_oc"] - nom["t_oc"]) / D_SIDE, "OC_DVREG": (ldo["t_oc"] - nom["t_oc"]) / dvreg,
         "ARM_LAT": cnt["arm_lat"], "CP_C": blockruns.ctot(corner),
         "CP_IUP_LO": cp["iup_lo"], "CP_IUP_MID": cp["iup_mid"], "CP_IUP_HI": cp["iup_hi"],
         "CP_IDN_LO": cp["idn_lo"], "CP_IDN_MID": cp["idn_mid"], "CP_IDN_HI": cp["idn_hi"],
         "CP_FREF": freerun.FREF}
    if not supply:
        # the model's preset releases with no step: its comparator decides against the
        # read-out's threshold, the comparator's offset less the pump preset's release step
        p.update({"CMP_OFF": det["q_read"] / p["CP_C"], "CMP_TDEC": cmp["CMP_TDEC"]})
    for k, (f, m, ph) in enumerate(zip(blockruns.FREQS, reg["mag"], reg["ph"])):
        p.update({f"LDO_F{k}": f, f"LDO_M{k}": m, f"LDO_P{k}": ph})
    p.update(modelparams.fit_bands(fits, t_free, g_ends))
    for b in fits:
        if min(modelparams.law_g(p, b, v) for v in (vlo, vhi)) <= 0:
            raise ValueError(f"band {b}'s restarted law turns over inside vlo..vhi")
    p.update({k: v for k, v in det.items() if k.startswith("PFD_")})

    figs = [("vreg_v", vreg), ("vmid_v", vmid), ("vlo_v", vlo), ("vhi_v", vhi), ("ldo_k", reg["k"]),
            ("ldo_startup_ns", reg["tsu"] * 1e9), ("psrr_10meg_db", 20 * math.log10(reg["mag"][3])),
            ("psrr_dc_db", 20 * math.log10(reg["k"]))]
    figs += [(f"f_free_b{b}_ghz", 1e-9 / t) for b, t in enumerate(t_free)]
    figs += [("f_free_b0_vlo_ghz", 1e-9 / slow[3]), ("f_free_b7_vhi_ghz", 1e-9 / fast[5])]
    for f, b in zip(FREFS, keep):
        figs.append((f"band_{f / 1e6:.0f}mhz", b))
    for b, (t0, g, h, _, _) in fits.items():
        figs += [(f"t_run_b{b}_ps", t0 * 1e12), (f"g_run_b{b}_per_v", g), (f"h_run_b{b}_per_v2", h),
                 (f"restart_ratio_b{b}", t0 / t_free[b])]
    figs += [("half_svreg_per_v", p["HALF_SVREG"]), ("l_minus_half_ps", p["HALF_DL"] * 1e12),
             ("t_ref_to_g_ps", p["RG_T0"] * 1e12), ("t_g_to_gi_ps", p["GI_T0"] * 1e12),
             ("t_comb_ps", p["OC_T0"] * 1e12), ("rg_ps_per_v", p["RG_DVDD"] * 1e12),
             ("comb_ps_per_v_vdd", p["OC_DVDD"] * 1e12), ("comb_ps_per_v_vreg", p["OC_DVREG"] * 1e12),
             ("gi_ps_per_v_vdd", p["GI_DVDD"] * 1e12), ("gi_ps_per_v_vreg", p["GI_DVREG"] * 1e12),
             ("arm_latency_ps", p["ARM_LAT"] * 1e12)]
    figs += [(f"icp_{d}_{lv}_ua", cp[f"i{d}_{lv}"] * 1e6) for lv in ("lo", "mid", "hi") for d in ("up", "dn")]
    figs += [("pfd_gain", p["PFD_G"]), ("pfd_zero_charge_e_ps", det["e0"] * 1e12),
             ("pfd_trst_ps", p["PFD_TRST"] * 1e12), ("pfd_deadzone_ps", p["PFD_DZ"] * 1e12),
             ("pfd_late_e_ps", (p["PFD_WL"] + p["PFD_E0"]) * 1e12),
             ("pfd_early_e_ps", (p["PFD_E0"] - p["PFD_WE"]) * 1e12),
             ("pfd_late_found", int(det["late_found"])), ("pfd_early_found", int(det["early_found"]))]
    if not supply:
        figs.append(("pfd_cal_e_ps", p["PFD_ECAL"] * 1e12))
        figs += [("pfd_cal_e_width_ps", det["ecal_width"] * 1e12), ("pfd_cal_e_u_ps", det["ecal_u"] * 1e12),
                 ("pfd_cal_e_l_ps", det["ecal_l"] * 1e12), ("pfd_cal_e_spread_ps", det["ecal_spread"] * 1e12),
                 ("trim_u_search", cal["u"]["code"]), ("trim_l_search", cal["l"]["code"]),
                 ("readout_threshold_mv", p["CMP_OFF"] * 1e3)]
        figs.append(("trim_lsb_ps", (p["PFD_W4"] + sum(p[f"PFD_W{i}"] for i in range(4))) / 31 * 1e12))
        figs += [(f"trim_w{i}_ps", p[f"PFD_W{i}"] * 1e12) for i in range(5)]
        figs += [("cmp_offset_mv", cmp["CMP_OFF"] * 1e3), ("cmp_decision_ps", p["CMP_TDEC"] * 1e12)]
    t250 = 1 / (N_MULT * 250e6)
    v_lock = modelsim.vctrl_for(p, b250, t250)
    figs.append(("k_loop_250", 8 * modelparams.law_g(p, b250, v_lock) * t250 * det["kq"] / p["CP_C"]))
    figs.append(("vctrl_lock_250_v", v_lock))
    return p, figs, walls



def model_runs(corner, model):
    """The model's figures, as (name, value) pairs; the runs' assertions collect in `model`."""
    out = []
    # the logic's trim search on the model, and the locked e at its codes
    p = model.p
    codes = modelsim.trim_search(model, 250e6, sorted((ROOT / "rtl").glob("*.sv")))
    out += [("trim_u_model", codes[0]), ("trim_l_model", codes[1]),
            ("e_after_trim_ps", modelsim.e_lock(p, codes[0]) * 1e12), ("e_untrimmed_ps", modelsim.e_lock(p, 16) * 1e12)]
    pps = {}
    for f in FREFS:
        pps[f] = modelsim.supply_pp(model, f)
        out.append((f"supply_pp_{f / 1e6:.0f}mhz_ps", pps[f] * 1e12))
    out.append(("supply_pp_ps", max(pps.values()) * 1e12))

    d50 = modelsim.dj(model, 250e6, 0.50)
    d51 = modelsim.dj(model, 250e6, 0.51)
    dnom = modelsim.dj(model, 250e6, 0.5005)
    out += [("dj_duty50_ps", d50 * 1e12), ("dj_duty51_ps", d51 * 1e12),
            ("dj_per_duty_ps", (d51 - d50) * 1e12 / 1.0), ("dj_lock_ps", dnom * 1e12)]
    # a 3-sigma skew of the combiner's inputs lands on both handovers, with opposite signs
    import spe
    sigma = spe.combiner_skew_sigma(corner, range(1, 21))["rise"]
    out += [("ocomb_skew_sigma_ps", sigma * 1e12), ("dj_lock_skew_ps", (dnom + 6 * sigma) * 1e12)]

    st = modelsim.step_response(model)
    out += [(f"step_e_u{k}_ps", e * 1e12) for k, e in enumerate(st["e_u"])]
    out += [(f"step_e_l{k}_ps", e * 1e12) for k, e in enumerate(st["e_l"])]
    out.append(("step_e_l_before_ps", st["e_l_before"] * 1e12))

    rtl = ROOT / "rtl"
    if not (rtl / "cmu_ctrl.sv").is_file():
        missing("lock_us", "rtl/cmu_ctrl.sv (the logic) is not in the project")
    else:
        times = {}
        for f in FREFS:
            try:
                times[f] = modelsim.lock_time(model, f, sorted(rtl.glob("*.sv")))
            except modelsim.ModelError as err:
                missing("lock_us", str(err))
                break
            out.append((f"lock_{f / 1e6:.0f}mhz_us", times[f] * 1e6))
        else:
            out.append(("lock_us", max(times.values()) * 1e6))
    return out


def rj_figures(corner, band, vctrl):
    """rj_ps and its parts from model/noise.py at the 250 MHz lock point."""
    sys.path.insert(0, str(ROOT / "model"))
    import noise
    parts = noise.rj_budget(corner, band=band, vctrl=vctrl)
    keys = ("rj_ps", "rj_osc_ps", "rj_cp_ps", "rj_ldo_ps", "rj_buf_ps", "rj_with_ref_ps", "ref_assumed_ps",
            "rj_scref_ps")
    # the estimate's own linearity check (at most 10 %) and its cost
    return [(key, parts[key]) for key in keys] + [("rj_kick_nonlin_pct", parts["kick_nonlin_pct"]),
                                                  ("rj_twin_step_ps", parts["twin_step_ps"]),
                                                  ("wall_rj_s", parts["wall_s"])]


def parameters(corner, folder=None, code16=False, cal=None):
    """The block runs at the corner, and the model's parameters written as model_params.svh
    in `folder` (default: the run folder). code16: only what the model's loop at trim code 16
    needs (block_runs(supply=True)), as SUPPLY_UNUSED written 0. cal: the trim search's result
    where the caller ran it. Returns (folder, figures, walls)."""
    folder = Path(folder or corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    p, figs, walls = block_runs(corner, supply=code16, cal=cal)
    if code16:
        p.update({name: 0.0 for name in SUPPLY_UNUSED})
    (folder / "model_params.svh").write_text(modelparams.svh_text(p, [
        f"generated by benches/model.py (bench model) at corner {corner.name}: {corner.vdd} V, "
        f"{corner.temp} C, kr {corner.kr}, kc {corner.kc}, wire_k {corner.wire_k}",
        "from block runs on schematic transistors; SI units"]))
    return folder, figs, walls


def main():
    start = time.monotonic()
    corner = simrun.Corner()
    _, figs, walls = parameters(corner)
    for name, value in figs:
        fig(name, value)
    for name, wall in walls.items():
        fig(f"wall_{name}_s", wall)
    t_blocks = time.monotonic() - start

    model = modelsim.Model(corner.dir, corner.dir)
    for name, value in model_runs(corner, model):
        fig(name, value)
    for line in model.assert_lines:
        print(line, file=sys.stderr)
    fig("assert_failures", model.failures)

    netlists = [corner.netlist] + [ROOT / "spice" / f"{c}.spice" for c in ("ghalf", "div16", "edgecnt", "clockmult")]
    est = area.estimate(netlists)
    fig("devices", est["devices"])
    fig("fins", est["fins"])
    fig("area_devices_um2", est["device_um2"])
    fig("area_caps_um2", est["cap_um2"])
    fig("area_um2", est["area_um2"])

    lock = dict(figs)
    sys.path.insert(0, str(ROOT / "model"))
    import noise
    try:
        for name, value in rj_figures(corner, int(lock["band_250mhz"]), lock["vctrl_lock_250_v"]):
            fig(name, value)
    except (noise.NoiseError, simrun.SimError) as err:
        # the estimate's own check failed, or one of its runs: no rj figure, so its row reads
        # as not measured, while the parameter set and the other rows stand
        print(f"model: rj not estimated: {err}", file=sys.stderr)
    fig("wall_blocks_s", t_blocks)
    fig("wall_s", time.monotonic() - start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simrun.SimError, modelsim.ModelError, blockruns.spe.BenchError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
