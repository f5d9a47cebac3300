"""ngspice references for the FDTD solver (proof 1).

`ladder`: the very ladder the FDTD discretises - per segment and line a series R dX and L dX
(mutual K between lines of the same segment), node capacitances C dX (dX/2 at both ends) split
into ground and coupling capacitors - with the same nth-power drivers written as B-sources
(templates/ladder_tran.sp, eqs (8)-(13)), the same Cm, Cd, gate PWL and far-end loads.
Difference FDTD - ladder = time discretisation of the FDTD only.

`cpl`: ngspice's own coupled multiconductor line (CPL) for the same constant RLGC, same drivers
and loads. Difference = spatial + time discretisation.
"""
import time
from pathlib import Path

import numpy as np

from ..errors import HushwireError
from ..spice.runner import read_wrdata, run_template, template_path
from .solver import Line


def _f(x):
    return f"{float(x):.9g}"


def _cap_split(C):
    """Maxwell C -> ground caps (row sums) and coupling caps (-off-diagonal)."""
    cg = C.sum(axis=1)
    cc = -C.copy()
    np.fill_diagonal(cc, 0.0)
    return cg, cc


def driver_cards(drivers, inputs, t_stop):
    out = []
    for i, (d, vs) in enumerate(zip(drivers, inputs), 1):
        n, p = d.nmos, d.pmos
        pts = " ".join(f"{_f(t)} {_f(v)}" for t, v in zip(vs.t, vs.v) if t <= t_stop)
        out.append(f"Vsup{i} sup{i} 0 {_f(d.vdd)}")
        out.append(f"Vg{i} g{i} 0 PWL({pts})")
        out.append(
            f"Xd{i} n{i}_0 g{i} sup{i} nthdrv bn={_f(n.B)} wln={_f(n.W / n.L)} nn={_f(n.n)} "
            f"kn={_f(n.K)} mn={_f(n.m)} vtn={_f(n.Vt)} lamn={_f(n.lam)} bp={_f(p.B)} "
            f"wlp={_f(p.W / p.L)} np={_f(p.n)} kp={_f(p.K)} mp={_f(p.m)} vtp={_f(p.Vt)} "
            f"lamp={_f(p.lam)} cm={_f(max(d.Cm, 1e-21))} cd={_f(max(d.Cd, 1e-21))}")
    return out


def ladder_cards(line, length_m, nseg, far_names):
    """RLCG ladder exactly as the FDTD grid: node k of line i is n{i}_{k}."""
    n = line.n
    dx = length_m / nseg
    cg, cc = _cap_split(line.C)
    G = line.G if line.G is not None else np.zeros((n, n))
    gg, gc = _cap_split(G)
    out = []
    for k in range(nseg + 1):
        w = 0.5 if k in (0, nseg) else 1.0
        for i in range(n):
            node = f"n{i + 1}_{k}"
            if cg[i] != 0:
                out.append(f"Cg{i + 1}_{k} {node} 0 {_f(cg[i] * dx * w)}")
            if gg[i] != 0:
                out.append(f"Rg{i + 1}_{k} {node} 0 {_f(1 / (gg[i] * dx * w))}")
            for j in range(i + 1, n):
                if cc[i, j] != 0:
                    out.append(f"Cc{i + 1}_{j + 1}_{k} {node} n{j + 1}_{k} {_f(cc[i, j] * dx * w)}")
                if gc[i, j] != 0:
                    out.append(f"Rc{i + 1}_{j + 1}_{k} {node} n{j + 1}_{k} {_f(1 / (gc[i, j] * dx * w))}")
    for k in range(nseg):
        for i in range(n):
            a, m, b = f"n{i + 1}_{k}", f"m{i + 1}_{k}", f"n{i + 1}_{k + 1}"
            out.append(f"R{i + 1}_{k} {a} {m} {_f(line.R[i] * dx)}")
            out.append(f"L{i + 1}_{k} {m} {b} {_f(line.L[i, i] * dx)}")
        for i in range(n):
            for j in range(i + 1, n):
                kk = line.L[i, j] / np.sqrt(line.L[i, i] * line.L[j, j])
                if kk != 0:
                    out.append(f"K{i + 1}_{j + 1}_{k} L{i + 1}_{k} L{j + 1}_{k} {_f(kk)}")
    for i in range(n):
        far_names.append(f"n{i + 1}_{nseg}")
    return out


def cpl_cards(line, length_m, far_names):
    n = line.n
    iu = np.triu_indices(n)
    R = np.diag(line.R)
    G = line.G if line.G is not None else np.zeros((n, n))
    mat = lambda M: " ".join(_f(x) for x in M[iu])
    ins = " ".join(f"n{i + 1}_0" for i in range(n))
    outs = " ".join(f"f{i + 1}" for i in range(n))
    for i in range(n):
        far_names.append(f"f{i + 1}")
    return [f"P1 {ins} 0 {outs} 0 cplmod",
            f".model cplmod CPL R={mat(R)} L={mat(line.L)} G={mat(G)} C={mat(line.C)} "
            f"length={_f(length_m)}"]


def run(line, length_m, nseg, drivers, inputs, loads, t_stop, run_dir, mode="ladder",
        tmax=None, reltol=1e-4, tstep=None, options="", tag=""):
    """Run the reference; returns dict t, v_near (n,T), v_far (n,T), i_supply (n,T), wall (s)."""
    line = line if isinstance(line, Line) else Line.of(line)
    n = line.n
    loads = np.broadcast_to(np.asarray(loads, float), (n,))
    far = []
    if mode == "ladder":
        body = ladder_cards(line, length_m, nseg, far)
    elif mode == "cpl":
        body = cpl_cards(line, length_m, far)
    else:
        raise HushwireError(f"unknown reference mode '{mode}': ladder or cpl")
    body = driver_cards(drivers, inputs, t_stop) + body
    # start from the same DC state as the FDTD (uic with .ic on every line node): each output at
    # the rail its gate implies, no current in the inductors
    ics = []
    for i, (d, vs) in enumerate(zip(drivers, inputs), 1):
        v0 = 0.0 if vs(0.0) > d.vdd / 2 else d.vdd
        nodes = [f"n{i}_{k}" for k in range(nseg + 1)] if mode == "ladder" else [f"n{i}_0"]
        nodes += [f"m{i}_{k}" for k in range(nseg)] if mode == "ladder" else [far[i - 1]]
        ics += [f"v({x})={_f(v0)}" for x in nodes]
    for k in range(0, len(ics), 8):
        body.append(".ic " + " ".join(ics[k:k + 8]))
    for i in range(n):
        body.append(f"Cl{i + 1} {far[i]} 0 {_f(max(loads[i], 1e-21))}")
    vecs = ([f"v({x})" for x in far] + [f"v(n{i + 1}_0)" for i in range(n)]
            + [f"i(Vsup{i + 1})" for i in range(n)])
    run_dir = Path(run_dir)
    name = f"ref_{mode}{tag}"
    tstep = tstep or t_stop / 2000
    t0 = time.perf_counter()
    run_template(template_path("fdtd", "ladder_tran.sp"), run_dir, deck_name=f"{name}.sp",
                 title=f"{mode}, {n} lines, {length_m * 1e3:g} mm, {nseg} segments",
                 reltol=_f(reltol), options=options, netlist="\n".join(body),
                 tstep=_f(tstep), tstop=_f(t_stop), tmax=_f(tmax or tstep),
                 outfile=f"{name}.dat", vectors=" ".join(vecs))
    wall = time.perf_counter() - t0
    d = read_wrdata(run_dir / f"{name}.dat", names=[f"c{i}" for i in range(len(vecs))])
    cols = np.array([d[f"c{i}"] for i in range(len(vecs))])
    t = d["x"]
    # ngspice may repeat a time point at breakpoints; keep the last of equal times
    keep = np.r_[np.diff(t) > 0, True]
    return {"t": t[keep], "v_far": cols[:n][:, keep], "v_near": cols[n:2 * n][:, keep],
            "i_supply": -cols[2 * n:][:, keep], "wall": wall, "deck": str(run_dir / f"{name}.sp")}
