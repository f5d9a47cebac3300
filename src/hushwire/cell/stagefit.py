"""Stage fit: nth-power parameters fitted to the output stage's own current surface.

The folded driver (driver.py) binds the folded widths (fold.py: fingers add, series stacks as
1/W_eff = sum 1/W) to the device fits of `device.api.get_model`, which are fitted on one
transistor and anchored at Id(VDD, VDD). Measured limits of that (reports/cell_fit.md): the
device fit is 7-15 % low at Vgs = 0.9 V, and the stack rule misses a 2-stack's current by
16-40 %. The stage fit keeps the folded widths as the reported folding rule and, as an
additional model, fits the six nth-power parameters (eqs (8)-(13), `device.nthpower.NthPower`,
W = W_fold) directly to the cell's pull-down and pull-up networks:

  * reference surface: ngspice DC current of the pull-down network alone (all output-stage
    nMOS, stacks included, side inputs at their sensitising values) on a Vg x Vo grid
    (STEP volts), and the same for the pull-up network (templates/cell_stage_fit.sp);
  * weights: the switching trajectory. The transistor-level cell is run at the fitting load(s)
    (FIT_LOADS, default the internal-ramp table's reference load C_REF, which the report leaves
    out of 'worst') for each input slew of SLEWS; each output edge gives a path (Vg(t), Vo(t))
    of the output stage. An output edge's time is t = integral C dV / I, so a relative current
    error e(t) along the path shifts the edge by about -integral e dt: each path point gets
    weight dt (from the gate's first move to the output's 20 % crossing, points with current
    >= FLOOR of Id(VDD, VDD)), each edge normalised to total weight 1. A small uniform weight
    GRID_WEIGHT over the grid points above the floor keeps the model sane off the paths.
  * fit: least squares on sqrt(w) * (I_model - I_spice) / I_spice over B, n, K, m, Vt, lam
    (lmfit), started from the device fit.

Charge table (non-linear Cm/Cd): the same session measures the whole output stage's AC
transcapacitances on a Q_STEP grid (Cdd = dQ/dVo with the output driven, Cdg = -dQ/dVg with the
gate driven) and integrates them into the output node's charge Q(Vg, Vo) (charge_table). The
behavioural deck can then replace the constant Cm/Cd (charge-averaged over a fixed path, which
over-counts the output's own capacitance, e.g. inv_2: Cm + Cd = 1.47 fF against Cdd ~ 1.0-1.2
fF along the falling edge) by a charge source I = dQ(Vg, Vo)/dt (behav.cap_lines).

No kit Liberty number enters; everything is this module's own ngspice run.
"""
import re
from pathlib import Path

import lmfit
import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .. import kit
from ..errors import HushwireError, SpiceError
from ..device.nthpower import NthPower
from ..spice.runner import render_file, run_template, template_path
from .caps import (FREQ, HI, LO, T0, _explain_model_failure, cell_pins, ramp_time, stage_lines,
                   window)
from .netlist import RAIL_HI, RAIL_LO

STEP = 0.025                 # V, DC grid step of the network sweeps
# reach of the extra DC grid beyond the rails (output, gate), in grid steps: the table-current
# diagnostic (behav.table_funcs) needs the networks' current where light-load edges over- or
# undershoot (nand2_4 ss/150 C, 20 ps / 1 fF: the cell's output dips to -0.24 V); the stage fit
# uses the 0..VDD grid only
EXT_O = 24                   # 0.6 V at STEP
EXT_G = 12                   # 0.3 V
Q_STEP = 0.1                 # V, grid step of the AC caps behind the charge table Q(Vg, Vo)
FLOOR = 0.01                 # fraction of Id(VDD, VDD) below which points carry no weight
FIGHT = 0.0                  # weight of the fighting-network points (0: off; see fit_points)
GRID_WEIGHT = 0.1            # total weight of the uniform grid term (paths: 1 per edge)
METHOD = ("nth-power eqs (8)-(13) fitted (lmfit least squares on the relative current error) to "
          "the ngspice DC current of the output stage's pull-down / pull-up network alone "
          "(stacks and side inputs included, Vg x Vo grid step {step:g} V), weighted by the time "
          "the transistor-level switching trajectory spends at each point (loads {loads} fF, "
          "input slews {slews} ps; gate's first move to the output's 20 % crossing) plus "
          "{gw:g} uniform weight over the grid; W = folded W_eff")


def network_lines(cell, folded, typ):
    """Instance lines of the output stage's `typ` network alone: gate net -> g{typ},
    output -> o{typ}, static side nets -> shi/slo, internal nodes prefixed."""
    names = set(folded.stage_fets)
    ren = {folded.output_pin: f"o{typ}", folded.stage_input: f"g{typ}", RAIL_HI: "vpwr",
           "VPB": "vpwr", RAIL_LO: "0", "VNB": "0"}
    for net, v in folded.static_nets.items():
        ren[net] = "shi" if v else "slo"
    lines = []
    for f in cell.fets:
        if f.name not in names or f.type != typ:
            continue
        for net in (f.d, f.s):
            ren.setdefault(net, f"{typ}_" + net.replace("#", "h"))
        lines.append(f.line(ren).replace(f"X{f.name} ", f"X{typ.upper()}{f.name} ", 1))
    if not lines:
        raise HushwireError(f"{cell.name}: output stage has no {typ}fet; cannot stage-fit")
    return "\n".join(lines)


def _gate_node(folded):
    return "a" if not folded.multi_stage else f"x1.{folded.stage_input}"


def measure(cell, folded, corner, temp, slews, loads, run_dir, vdd, stage=None):
    """One ngspice session: the two network surfaces and the trajectories.
    stage: the folded stage to measure (default the output stage, folded; fold.fold_predriver
    gives a multi-stage cell's pre-driver, whose 'output' is the output stage's gate net).
    Returns {'v': grid, 'In': [vg, vo] pull-down current, 'Ip': [vsg, vsd] pull-up current
    magnitude, 'paths': [{'edge', 'slew_in', 'load', 't', 'vg', 'vo'}], 'raw': the whole
    trajectories [(slew, load, t, vg, vo)]}."""
    run_dir = Path(run_dir)
    st = stage or folded
    onode = "y" if st is folded else f"x1.{st.output_pin}"
    tag = "stagefit" if st is folded else "stagefit_pre"
    nstep = int(round(vdd / STEP))
    step = vdd / nstep
    cases = [(s, c) for s in slews for c in loads]
    blocks = []
    for k, (s, c) in enumerate(cases):
        th = window(folded, cell, s, c, corner, temp)
        blocks.append(render_file(template_path("cell", "cell_stage_fit_case.sp"), k=k,
                                  tr=ramp_time(s), cl=c, th=th, tstop=2 * th + 2 * T0,
                                  tmax=th / 2000, gnode=_gate_node(st), onode=onode))
    try:
        nq = int(round(vdd / Q_STEP))
        qv = [f"{x:.6g}" for x in np.linspace(0, vdd, nq + 1)]
        deck, log = run_template(
            template_path("cell", "cell_stage_fit.sp"), run_dir,
            deck_name=f"{tag}_{cell.name.split('__')[-1]}_{corner}_{temp:g}_{vdd:g}V.sp",
            cell=cell.name, cellname=cell.name, inpin=folded.input_pin, outpin=folded.output_pin,
            corner=corner, temp=f"{temp:g}", lib_line=kit.lib_line(corner),
            cell_spice=cell.source, vdd=vdd, t0=f"{T0:g}", cell_pins=cell_pins(cell, folded),
            n_lines=network_lines(cell, st, "n"), p_lines=network_lines(cell, st, "p"),
            stage_lines=stage_lines(cell, st), q_grid=" ".join(qv), freq=FREQ,
            vend=f"{vdd + step / 2:.10g}", step=f"{step:.10g}", cases="\n".join(blocks),
            ext_o=EXT_O * step, ext_g=EXT_G * step,
            o_lo=f"{-EXT_O * step:.10g}", o_hi=f"{vdd + (EXT_O + 0.5) * step:.10g}",
            g_lo=f"{-EXT_G * step:.10g}", g_hi=f"{vdd + (EXT_G + 0.5) * step:.10g}")
    except SpiceError as e:
        _explain_model_failure(e, cell, corner, temp)
        raise
    v = np.linspace(0, vdd, nstep + 1)
    surf = {}
    for typ in ("n", "p"):
        d = np.loadtxt(deck.parent / f"stage_{typ}.txt", ndmin=2)
        if d.shape[0] != (nstep + 1) ** 2:
            raise SpiceError(deck, f"stage_{typ}.txt: {d.shape[0]} rows, expected {(nstep + 1) ** 2}")
        x = d[:, 0].reshape(nstep + 1, nstep + 1)
        if not np.allclose(x[0], v, atol=1e-6):
            raise SpiceError(deck, f"stage_{typ}.txt: Vo scale not as swept")
        surf[typ] = d[:, 1].reshape(nstep + 1, nstep + 1)       # [vg, vo]
    # i(von) flows into the source's + node from the network: pull-down current = -i(von);
    # the pull-up network pushes current into op: i(vop) > 0 ... magnitude either way, sign checked
    i_n = -surf["n"]
    i_p = surf["p"]
    if i_n[-1, -1] <= 0 or i_p[0, 0] <= 0:
        raise SpiceError(deck, f"stage sweep: unexpected current signs (In(VDD,VDD) = "
                               f"{i_n[-1, -1]:g} A, Ip(0,0) = {i_p[0, 0]:g} A)")
    # pull-up in magnitudes: Vsg = VDD - Vg, Vsd = VDD - Vo; flip both axes onto the v grid
    ip_mag = i_p[::-1, ::-1]
    paths, raw = [], []
    out_rises_first = not st.inverting
    for k, (s, c) in enumerate(cases):
        d = np.loadtxt(deck.parent / f"traj_{k}.txt", ndmin=2)    # wr_singlescale: t vg vo
        if d.shape[1] != 3:
            raise SpiceError(deck, f"traj_{k}.txt: {d.shape[1]} columns, expected 3")
        t, w = d[:, 0], {"vg": d[:, 1], "vo": d[:, 2]}
        raw.append((s, c, t, w["vg"], w["vo"]))
        th = window(folded, cell, s, c, corner, temp)
        tmid = T0 + th
        for first, sel in ((True, t <= tmid), (False, t > tmid)):
            rising = out_rises_first if first else not out_rises_first
            paths.append(_path(t[sel], w["vg"][sel], w["vo"][sel], rising, vdd, s, c, deck))
    qc = {}
    for m in _QC_RE.finditer(log):
        x = [float(y) for y in m.group(2).split()]
        qc.setdefault((round(x[0], 6), round(x[1], 6)), {})[m.group(1)] = x[2]
    qc = {k: (d["QM"], d["QT"], d["QGG"], d["QGO"]) for k, d in qc.items() if len(d) == 4}
    qgrid = [round(float(x), 6) for x in qv]
    if len(qc) != len(qgrid) ** 2:
        raise SpiceError(deck, f"stage caps: {len(qc)} of {len(qgrid) ** 2} grid points")
    cdg = np.array([[qc[(g, o)][0] for o in qgrid] for g in qgrid])
    cdd = np.array([[qc[(g, o)][1] for o in qgrid] for g in qgrid])
    cgg = np.array([[qc[(g, o)][2] for o in qgrid] for g in qgrid])
    cgo = np.array([[qc[(g, o)][3] for o in qgrid] for g in qgrid])
    # the network surfaces as a file in the run folder: the table-current diagnostic
    # (behav.table_funcs, current='table') reads them back. Beyond-the-rails grid: signed
    # currents (reverse conduction and junction currents kept), pull-up flipped onto
    # (Vsg, Vsd) like the 0..VDD grid (the ranges are symmetric about the rails)
    vo_x = np.linspace(-EXT_O * step, vdd + EXT_O * step, nstep + 2 * EXT_O + 1)
    vg_x = np.linspace(-EXT_G * step, vdd + EXT_G * step, nstep + 2 * EXT_G + 1)
    ext = {}
    for typ in ("n", "p"):
        d = np.loadtxt(deck.parent / f"stage_{typ}_ext.txt", ndmin=2)
        if d.shape[0] != vo_x.size * vg_x.size:
            raise SpiceError(deck, f"stage_{typ}_ext.txt: {d.shape[0]} rows, expected "
                                   f"{vo_x.size * vg_x.size}")
        x = d[:, 0].reshape(vg_x.size, vo_x.size)
        if not np.allclose(x[0], vo_x, atol=1e-6):
            raise SpiceError(deck, f"stage_{typ}_ext.txt: Vo scale not as swept")
        ext[typ] = d[:, 1].reshape(vg_x.size, vo_x.size)
    surface_file = deck.parent / f"{tag}_surface_{cell.name.split('__')[-1]}_{corner}_{temp:g}.npz"
    np.savez(surface_file, v=v, In=np.maximum(i_n, 0.0), Ip=np.maximum(ip_mag, 0.0),
             vg_ext=vg_x, vo_ext=vo_x, In_ext=-ext["n"], Ip_ext=ext["p"][::-1, ::-1])
    return {"v": v, "In": np.maximum(i_n, 0.0), "Ip": np.maximum(ip_mag, 0.0), "paths": paths,
            "surface_file": str(surface_file),
            "raw": raw, "deck": str(deck), "step": step, "qv": np.array(qgrid), "Cdg": cdg, "Cdd": cdd,
            "Cgg": cgg, "Cgo": cgo}


_QC_RE = re.compile(r"^(QM|QT|QGG|QGO)\s+(.*)$", re.M)


def charge_table(v, cdg, cdd):
    """Output-node charge Q(Vg, Vo) (C) on the grid v from the AC transcapacitances:
    dQ/dVo = Cdd, dQ/dVg = -Cdg (trapezoid along each grid edge), least squares over all edges
    with Q(0, 0) = 0. Returns (Q, relative rms of the edge residuals: how far the measured pair
    is from one charge function)."""
    n = len(v)
    idx = np.arange(n * n).reshape(n, n)
    rows, rhs = [], []
    for i in range(n):
        for j in range(n):
            if j + 1 < n:
                rows.append((idx[i, j + 1], idx[i, j]))
                rhs.append((v[j + 1] - v[j]) * 0.5 * (cdd[i, j] + cdd[i, j + 1]))
            if i + 1 < n:
                rows.append((idx[i + 1, j], idx[i, j]))
                rhs.append(-(v[i + 1] - v[i]) * 0.5 * (cdg[i, j] + cdg[i + 1, j]))
    a = np.zeros((len(rows) + 1, n * n))
    for k, (p, q) in enumerate(rows):
        a[k, p], a[k, q] = 1.0, -1.0
    a[-1, 0] = 1.0
    b = np.concatenate([rhs, [0.0]])
    q, *_ = np.linalg.lstsq(a, b, rcond=None)
    res = a[:-1] @ q - b[:-1]
    rel = float(np.sqrt(np.mean(res ** 2)) / np.sqrt(np.mean(b[:-1] ** 2)))
    return q.reshape(n, n), rel


def _path(t, vg, vo, rising, vdd, slew, load, deck):
    """Trajectory of one output edge: from the gate's first 1 % move to the output's 20 % (fall)
    / 80 % (rise) crossing -- the part that sets the 50 % delay and most of the 20-80 % slew."""
    g0 = vg[0]
    moved = np.nonzero(np.abs(vg - g0) > 0.01 * vdd)[0]
    if rising:
        end = np.nonzero(vo >= HI * vdd)[0]
    else:
        end = np.nonzero(vo <= LO * vdd)[0]
    if not moved.size or not end.size:
        raise SpiceError(deck, f"stage fit trajectory ({slew:g} s, {load:g} F): the gate or the "
                               "output did not switch in the window")
    i0, i1 = moved[0], end[0]
    if i1 <= i0 + 2:
        raise SpiceError(deck, "stage fit trajectory too short")
    return {"edge": "rise" if rising else "fall", "slew_in": slew, "load": load,
            "t": t[i0:i1 + 1], "vg": vg[i0:i1 + 1], "vo": vo[i0:i1 + 1]}


def fit_points(meas, typ, vdd, fight=None):
    """(vgs, vds, I_spice, weight, edges) of the fit for the pull-down ('n') or pull-up ('p'):
    the points of the edges this network drives, weight dt, each edge normalised to 1; with
    fight (default FIGHT), also the points of the other edges, where this network fights the
    driving one, weight dt times its share I_this / (I_drive - I_this) (capped at 1) times fight."""
    fight = FIGHT if fight is None else fight
    v = meas["v"]
    surf = {"n": meas["In"], "p": meas["Ip"]}
    interp = {k: RegularGridInterpolator((v, v), x) for k, x in surf.items()}
    imax = float(surf[typ][-1, -1])
    other = "p" if typ == "n" else "n"
    xs, ys, ws = [], [], []
    edge = "fall" if typ == "n" else "rise"
    npaths = 0

    def mag(p, k):
        a = p["vg"] if k == "n" else vdd - p["vg"]
        b = p["vo"] if k == "n" else vdd - p["vo"]
        return np.clip(a, 0, vdd), np.clip(b, 0, vdd)

    for p in meas["paths"]:
        if p["edge"] != edge and not fight:
            continue
        vgs, vds = mag(p, typ)
        dt = np.gradient(p["t"])
        i = interp[typ](np.column_stack([vgs, vds]))
        keep = i >= FLOOR * imax
        if keep.sum() < 3:
            continue
        if p["edge"] == edge:
            npaths += 1
            w = dt / dt[keep].sum()
        else:
            i_drive = interp[other](np.column_stack(mag(p, other)))
            share = np.clip(i / np.maximum(i_drive - i, 1e-30), 0.0, 1.0)
            w = fight * dt * share / (p["t"][-1] - p["t"][0])
        xs.append(vgs[keep])
        ys.append(vds[keep])
        ws.append(w[keep])
    if not npaths:
        raise HushwireError(f"stage fit ({typ}): no trajectory points above the current floor")
    g, o = np.meshgrid(v, v, indexing="ij")
    sel = (surf[typ] >= FLOOR * imax) & (o > 0)
    xs.append(g[sel])
    ys.append(o[sel])
    ws.append(np.full(sel.sum(), GRID_WEIGHT / sel.sum()))
    vgs, vds, w = np.concatenate(xs), np.concatenate(ys), np.concatenate(ws)
    return vgs, vds, interp[typ](np.column_stack([vgs, vds])), w, npaths


def fit_network(meas, typ, start: NthPower, vdd):
    """NthPower (W = start.W) fitted to one network's surface with trajectory weights."""
    vgs, vds, iref, w, npaths = fit_points(meas, typ, vdd)
    sw = np.sqrt(w)

    def build(p):
        d = start.as_dict()
        d.update(p.valuesdict())
        d["B"] = float(np.exp(d.pop("lnB")))
        return NthPower(**d)

    def resid(p):
        with np.errstate(invalid="ignore", divide="ignore"):
            return sw * (build(p).ids(vgs, vds) - iref) / iref

    p = lmfit.Parameters()
    p.add("lnB", value=float(np.log(start.B)))
    p.add("n", value=start.n, min=0.5, max=2.5)
    p.add("K", value=start.K, min=1e-3, max=10)
    p.add("m", value=max(start.m, 0.2), min=0.05, max=2.0)
    p.add("Vt", value=start.Vt, min=0.0, max=min(1.2, 0.8 * vdd))
    p.add("lam", value=start.lam, min=-0.5, max=2.0)
    r = lmfit.minimize(resid, p, method="least_squares")
    model = build(r.params)
    e0 = (start.ids(vgs, vds) - iref) / iref
    e1 = (model.ids(vgs, vds) - iref) / iref
    info = {"points": int(vgs.size), "edges": npaths,
            "weighted_rms_start": float(np.sqrt(np.sum(w * e0 ** 2) / w.sum())),
            "weighted_rms": float(np.sqrt(np.sum(w * e1 ** 2) / w.sum())),
            "Id_vdd_spice_A": float((meas["In"] if typ == "n" else meas["Ip"])[-1, -1])}
    return model, info


def id_errors(meas, nm, pm, vgs=(0.9, 1.2, 1.5, 1.8)):
    """Relative current error (model - ngspice)/ngspice of nm/pm against the network surfaces
    at Vds = VDD for the given Vgs (the same points as behav.id_errors)."""
    v = meas["v"]
    vdd = float(v[-1])
    out = {"n": {}, "p": {}}
    for typ, m, surf in (("n", nm, meas["In"]), ("p", pm, meas["Ip"])):
        for g in vgs:
            i = int(np.argmin(abs(v - g)))
            out[typ][float(v[i])] = float((m.ids(v[i], vdd) - surf[i, -1]) / surf[i, -1])
    return out


def stage_fit(cell, folded, corner, temp, run_dir, vdd, start_n, start_p, slews, loads):
    """Measure and fit both networks. start_n/start_p: the folded device models (W = W_fold).
    Returns (nmos NthPower, pmos NthPower, record dict for DriverModel.stage_fit)."""
    meas = measure(cell, folded, corner, temp, slews, loads, run_dir, vdd)
    nm, ni = fit_network(meas, "n", start_n, vdd)
    pm, pi = fit_network(meas, "p", start_p, vdd)
    rec = {"method": METHOD.format(step=meas["step"], gw=GRID_WEIGHT,
                                   loads=", ".join(f"{c * 1e15:g}" for c in loads),
                                   slews=", ".join(f"{s * 1e12:g}" for s in slews)),
           "fit_loads": list(loads), "fit_slews": list(slews),
           "nmos": nm.as_dict(), "pmos": pm.as_dict(), "nmos_fit": ni, "pmos_fit": pi,
           "id_errors_folded": id_errors(meas, start_n, start_p),
           "id_errors": id_errors(meas, nm, pm), "deck": meas["deck"],
           "surface_file": meas["surface_file"]}
    q, rel = charge_table(meas["qv"], meas["Cdg"], meas["Cdd"])
    rec["charge"] = {"method": "output-node charge Q(Vg, Vo) of the whole output stage alone: "
                               f"AC Cdd (= dQ/dVo) and Cdg (= -dQ/dVg) at {FREQ:g} Hz on a "
                               f"{Q_STEP:g} V grid, integrated (least squares over the grid "
                               "edges, Q(0,0) = 0)",
                     "v": meas["qv"].tolist(), "Q": q.tolist(), "edge_residual_rel": rel,
                     "Cdg": meas["Cdg"].tolist(), "Cdd": meas["Cdd"].tolist()}
    # the gate node's charge Qg(Vg, Vo) of the same stage (dQg/dVg = Cgg, dQg/dVo = Cgo): the
    # load the pre-driver current sees in the behavioural deck's current-driven gate (behav.py)
    qg, relg = charge_table(meas["qv"], -meas["Cgg"], meas["Cgo"])
    rec["gate_charge"] = {"method": "gate-node charge Qg(Vg, Vo) of the whole output stage alone: "
                                    f"AC dQg/dVg and dQg/dVo at {FREQ:g} Hz on a {Q_STEP:g} V "
                                    "grid, integrated like Q (Qg(0,0) = 0)",
                          "v": meas["qv"].tolist(), "Q": qg.tolist(), "edge_residual_rel": relg}
    return nm, pm, rec


ROUT_FREQ = 1e3              # Hz, AC frequency of the pre-driver resistance deck
_ROUT_RE = re.compile(r"^(RDC|RAC)\s+(.*)$", re.M)


def predriver_rout(cell, folded, corner, temp, run_dir, vdd):
    """Small-signal output resistance of a multi-stage cell's pre-driver at each rail, from the
    transistor-level cell in ngspice (templates/cell_predrv_rout.sp): switching pin static at 0
    and at VDD, AC current into the output stage's gate net. Returns {'low': R (ohm) with the
    gate net at 0 (pre-driver pull-down on), 'high': R with it at VDD, 'method'}."""
    if not folded.multi_stage:
        raise HushwireError(f"{cell.name}: pre-driver resistance is for multi-stage cells")
    gnode = _gate_node(folded)
    try:
        deck, log = run_template(
            template_path("cell", "cell_predrv_rout.sp"), Path(run_dir),
            deck_name=f"predrv_rout_{cell.name.split('__')[-1]}_{corner}_{temp:g}_{vdd:g}V.sp",
            cell=cell.name, cellname=cell.name, inpin=folded.input_pin,
            outpin=folded.output_pin, corner=corner, temp=f"{temp:g}",
            lib_line=kit.lib_line(corner), cell_spice=cell.source, vdd=vdd,
            cell_pins=cell_pins(cell, folded), gnode=gnode, freq=ROUT_FREQ)
    except SpiceError as e:
        _explain_model_failure(e, cell, corner, temp)
        raise
    dc, ac = {}, {}
    for m in _ROUT_RE.finditer(log):
        x = [float(y) for y in m.group(2).split()]
        (dc if m.group(1) == "RDC" else ac)[round(x[0], 6)] = x[1:]
    if len(dc) != 2 or len(ac) != 2:
        raise SpiceError(deck, f"pre-driver resistance: {len(dc)} op / {len(ac)} ac results, "
                               "expected 2 each")
    out = {}
    for vin, (vg,) in dc.items():
        if vg < 0.05 * vdd:
            key = "low"
        elif vg > 0.95 * vdd:
            key = "high"
        else:
            raise SpiceError(deck, f"pre-driver resistance: gate net at {vg:g} V with the "
                                   f"input at {vin:g} V is not at a rail")
        zr = ac[vin][0]
        if not zr > 0:
            raise SpiceError(deck, f"pre-driver resistance: Re Z = {zr:g} ohm at {vin:g} V")
        out[key] = zr
    if set(out) != {"low", "high"}:
        raise SpiceError(deck, "pre-driver resistance: both input levels left the gate net "
                               "at the same rail")
    out["method"] = (f"Re Z of the output stage's gate net at {ROUT_FREQ:g} Hz, AC current "
                     "into it, transistor-level cell with the switching pin at 0 and at VDD")
    return out


# ---- cascade: the pre-driver as its own stage-fitted nth-power stage -------------------------

def _crossings(t, v, fracs, rising, vdd):
    """Times at which v first crosses each fraction of the 0..vdd swing in the edge's direction
    (linear interpolation between samples)."""
    f = v / vdd if rising else 1 - v / vdd
    out = []
    for x in fracs:
        k = np.nonzero(f >= x)[0]
        if not k.size or k[0] == 0:
            raise HushwireError(f"pre-driver gate wave: no crossing of {x:g} of the swing")
        i = k[0]
        out.append(float(t[i - 1] + (t[i] - t[i - 1]) * (x - f[i - 1]) / (f[i] - f[i - 1])))
    return out


def predriver_fit(cell, folded, corner, temp, run_dir, vdd, slews, loads, ref_load):
    """Cascade model of a multi-stage cell: the pre-driver (fold.fold_predriver: the stage that
    drives the output stage's gate net) stage-fitted like the output stage (its own networks'
    ngspice DC grid, weights from its own switching trajectory in the transistor-level cell at
    the fit loads), plus its output-node charge table Qp(Vgp, Vx) (AC, the pre-driver alone).
    If the pre-driver's gate is itself an internal net (an earlier stage), that net stays a
    voltage table: its shape measured on the transistor-level cell at ref_load (fractions
    caps.WAVE_FRACS, times from the input's 50 % point, per input slew and output edge).
    Returns the record for DriverModel.stage_fit['cascade']."""
    from ..device.api import get_model
    from .caps import WAVE_FRACS
    from .fold import fold_predriver
    pre = fold_predriver(cell, folded)
    starts = []
    for side in ("nmos", "pmos"):
        d = getattr(pre, side)
        m = get_model(d["device"], corner, temp, w=d["w_finger"], l=d["L"])
        starts.append(m.scaled(W=d["W_eff"]))
    meas = measure(cell, folded, corner, temp, slews, loads, run_dir, vdd, stage=pre)
    nm, ni = fit_network(meas, "n", starts[0], vdd)
    pm, pi = fit_network(meas, "p", starts[1], vdd)
    q, rel = charge_table(meas["qv"], meas["Cdg"], meas["Cdd"])
    rec = {"method": "pre-driver: " + METHOD.format(
               step=meas["step"], gw=GRID_WEIGHT, loads=", ".join(f"{c * 1e15:g}" for c in loads),
               slews=", ".join(f"{s * 1e12:g}" for s in slews)).replace(
               "output stage's", "pre-driver's"),
           "stage": pre.as_dict(), "gate_is_input": not pre.multi_stage,
           "nmos": nm.as_dict(), "pmos": pm.as_dict(), "nmos_fit": ni, "pmos_fit": pi,
           "id_errors_folded": id_errors(meas, starts[0], starts[1]),
           "id_errors": id_errors(meas, nm, pm), "deck": meas["deck"],
           "surface_file": meas["surface_file"],
           "charge": {"method": "pre-driver output-node charge Qp(Vgp, Vx) of the pre-driver "
                                f"alone: AC at {FREQ:g} Hz on a {Q_STEP:g} V grid, integrated",
                      "v": meas["qv"].tolist(), "Q": q.tolist(), "edge_residual_rel": rel}}
    if pre.multi_stage:
        out_first = "fall" if folded.inverting else "rise"
        out_second = "rise" if out_first == "fall" else "fall"
        wav = {out_first: [], out_second: []}
        used, first_rises = [], None
        for s, c, t, vg, _ in sorted(meas["raw"], key=lambda x: x[0]):
            if abs(c - ref_load) > 1e-21:
                continue
            th = window(folded, cell, s, c, corner, temp)
            tr = ramp_time(s)
            for tin, e, sel in ((T0 + tr / 2, out_first, t <= T0 + th),
                                (T0 + th + tr / 2, out_second, t > T0 + th)):
                tt, vv = t[sel], vg[sel]
                rising = vv[-1] > vv[0]
                if e == out_first:
                    first_rises = bool(rising)
                wav[e].append([x - tin for x in _crossings(tt, vv, WAVE_FRACS, rising, vdd)])
            used.append(s)
        if not used:
            raise HushwireError(f"{cell.name}: pre-driver gate wave needs the fit load "
                                f"{ref_load:g} F among the stage-fit loads")
        rec["gate_wave"] = {"slew_in": used, "fracs": list(WAVE_FRACS), "ref_load": ref_load,
                            "net": pre.stage_input, "first_rises": first_rises,
                            "order": [out_first, out_second], **wav}
    return rec
