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


def ladder_cards(line, length_m, nseg, far_names, prefix=""):
    """RLCG ladder exactly as the FDTD grid: node k of line i is {prefix}n{i}_{k}."""
    n = line.n
    dx = length_m / nseg
    cg, cc = _cap_split(line.C)
    G = line.G if line.G is not None else np.zeros((n, n))
    gg, gc = _cap_split(G)
    out = []
    for k in range(nseg + 1):
        w = 0.5 if k in (0, nseg) else 1.0
        for i in range(n):
            node = f"{prefix}n{i + 1}_{k}"
            if cg[i] != 0:
                out.append(f"Cg{prefix}{i + 1}_{k} {node} 0 {_f(cg[i] * dx * w)}")
            if gg[i] != 0:
                out.append(f"Rg{prefix}{i + 1}_{k} {node} 0 {_f(1 / (gg[i] * dx * w))}")
            for j in range(i + 1, n):
                if cc[i, j] != 0:
                    out.append(f"Cc{prefix}{i + 1}_{j + 1}_{k} {node} {prefix}n{j + 1}_{k} {_f(cc[i, j] * dx * w)}")
                if gc[i, j] != 0:
                    out.append(f"Rc{prefix}{i + 1}_{j + 1}_{k} {node} {prefix}n{j + 1}_{k} {_f(1 / (gc[i, j] * dx * w))}")
    for k in range(nseg):
        for i in range(n):
            a, m, b = f"{prefix}n{i + 1}_{k}", f"{prefix}m{i + 1}_{k}", f"{prefix}n{i + 1}_{k + 1}"
            out.append(f"R{prefix}{i + 1}_{k} {a} {m} {_f(line.R[i] * dx)}")
            out.append(f"L{prefix}{i + 1}_{k} {m} {b} {_f(line.L[i, i] * dx)}")
        for i in range(n):
            for j in range(i + 1, n):
                kk = line.L[i, j] / np.sqrt(line.L[i, i] * line.L[j, j])
                if kk != 0:
                    out.append(f"K{prefix}{i + 1}_{j + 1}_{k} L{prefix}{i + 1}_{k} L{prefix}{j + 1}_{k} {_f(kk)}")
    for i in range(n):
        far_names.append(f"{prefix}n{i + 1}_{nseg}")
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


# ------------------------------------------------------------------ proof 2: kit cells
def subckt_pins(cell):
    """Pin order of a kit standard cell's .subckt line."""
    from ..kitcells import ports
    return ports(cell)


def cell_cards(cell, pins, in_node, out_node, sup_node, name):
    """An X card of a single-input kit cell: supplies to sup/0, input and output by name."""
    m = {"VGND": "0", "VNB": "0", "VPWR": sup_node, "VPB": sup_node}
    nodes = []
    for p in pins:
        if p in m:
            nodes.append(m[p])
        elif p in ("X", "Y"):
            nodes.append(out_node)
        elif p == "A":
            nodes.append(in_node)
        else:
            raise HushwireError(f"cell {cell}: pin {p}: only single-input cells (A -> X/Y)")
    return f"X{name} {' '.join(nodes)} {cell}"


def run_cells(buses, temps, corner, run_dir, cell, reltol=1e-4, points=4000, tag="cells"):
    """Transistor-level reference: every bus (its own copy of the ladder) driven by the kit
    cell `cell` on every track, input pins ramped as bus.pins; one ngspice session, all
    temperatures looped. Returns {temp: [dict(t, v_far (n,T), i_supply (n,T)) per bus]}."""
    from .. import kit
    pins = subckt_pins(cell)
    body, vecs, layout = [], [], []
    t_stop = max(b.t_stop for b in buses)
    for j, b in enumerate(buses):
        p = f"b{j}_"
        far = []
        n = len(b.roles)
        for i in range(n):
            vdd = b.drivers[i].driver.vdd
            pts = " ".join(f"{_f(t)} {_f(v)}" for t, v in zip(b.pins[i].t, b.pins[i].v) if t <= t_stop)
            body.append(f"Vin{p}{i + 1} {p}in{i + 1} 0 PWL({pts})")
            body.append(f"Vsup{p}{i + 1} {p}sup{i + 1} 0 {_f(vdd)}")
            body.append(cell_cards(cell, pins, f"{p}in{i + 1}", f"{p}n{i + 1}_0",
                                   f"{p}sup{i + 1}", f"{p}{i + 1}"))
        body += ladder_cards(Line.of(b.line), b.length_m, b.nseg, far, prefix=p)
        for i in range(n):
            body.append(f"Cl{p}{i + 1} {far[i]} 0 {_f(b.loads[i])}")
        layout.append((len(vecs), n))
        vecs += [f"v({x})" for x in far] + [f"i(Vsup{p}{i + 1})" for i in range(n)]
    run_dir = Path(run_dir)
    tstep = t_stop / points
    t0 = time.perf_counter()
    run_template(template_path("fdtd", "bus_cells_tran.sp"), run_dir, deck_name=f"{tag}.sp",
                 title=f"{cell} x {sum(len(b.roles) for b in buses)} tracks, {corner}",
                 lib_line=kit.lib_line(corner), cell_spice=str(kit.cell_spice()),
                 reltol=_f(reltol), netlist="\n".join(body), temps=" ".join(f"{t:g}" for t in temps),
                 tstep=_f(tstep), tstop=_f(t_stop), tmax=_f(tstep), outfile=tag,
                 vectors=" ".join(vecs))
    wall = time.perf_counter() - t0
    out = {}
    for temp in temps:
        d = read_wrdata(run_dir / f"{tag}_t{temp:g}", names=[f"c{i}" for i in range(len(vecs))])
        cols = np.array([d[f"c{i}"] for i in range(len(vecs))])
        t = d["x"]
        keep = np.r_[np.diff(t) > 0, True]
        res = []
        for start, n in layout:
            res.append({"t": t[keep], "v_far": cols[start:start + n][:, keep],
                        "i_supply": -cols[start + n:start + 2 * n][:, keep]})
        out[temp] = res
    out["wall"] = wall
    return out


def hold_iv(device, corner, temps, w, l, vgs, run_dir, vds=(0.1, 0.9, 0.1), tag="hold_iv"):
    """BSIM drain current of `device` (nMOS) at Vgs = vgs for Vds in vds (start, stop, step),
    per temperature: {temp: (vds array, id array)}."""
    from .. import kit
    run_dir = Path(run_dir)
    run_template(template_path("fdtd", "hold_iv.sp"), run_dir, deck_name=f"{tag}.sp",
                 lib_line=kit.lib_line(corner), device=device, w=_f(w), l=_f(l), vgs=_f(vgs),
                 temps=" ".join(f"{t:g}" for t in temps), vstart=_f(vds[0]), vstop=_f(vds[1]),
                 vstep=_f(vds[2]), outfile=tag)
    out = {}
    for t in temps:
        d = read_wrdata(run_dir / f"{tag}_t{t:g}", names=["id"])
        out[t] = (d["x"], d["id"])
    return out
