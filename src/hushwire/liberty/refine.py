"""Index refinement of one combinational arc: insert index points where the table interpolates badly.

An STA tool interpolates NLDM tables bilinearly between index points. Where the delay or
transition bends between two index points (slow input ramps through a multi-stage cell, loads so
light that the cell's own capacitance dominates), a fixed index misses the arc's true value there.

Rule (written down, applied per arc):
1. Simulate the arc on its index (slews x loads), one ngspice session.
2. Simulate the *edge midpoints*: geometric midpoints between neighbouring slews at every index
   load, and between neighbouring loads at every index slew (one ngspice session).
3. Where the table, interpolated bilinearly, misses an edge midpoint by more than `tol` (relative,
   on any of cell_rise/cell_fall/rise_transition/fall_transition), that midpoint's slew (or load)
   becomes a new index point. Its row/column is already simulated in step 2; only the crossing
   points of new slews and new loads are new.
   The refinement's own error measure divides by max(|simulated|, FLOOR): a delay that passes
   through zero (an inverter with a slow ramp and almost no load switches when the ramp crosses
   50 %) has no meaningful relative error and would otherwise eat every index point. The check
   against direct ngspice is NOT changed by this: it stays relative, and reports such points.
4. Repeat until no edge midpoint misses or an axis holds `max_points` values (then the worst edge
   error left is reported, not hidden).

The *centre* midpoints (between two slews AND two loads) are never simulated here; they remain
the independent check (bench/liberty_report.py --direct, tests/test_liberty.py).
"""
import time

import numpy as np

from .char import job_comb_arc

QUANTS = (2, 3, 4, 5)       # RES columns: d_r, d_f, s_r, s_f
FLOOR = 10e-12              # s; refinement criterion only (see rule 3 above)


def _mid(v):
    v = np.asarray(v, dtype=float)
    return list(np.sqrt(v[:-1] * v[1:]))


def _key(s, l):
    return (round(float(s), 9), round(float(l), 12))


def _simulate(job, pts, cache, tag):
    """Simulate the (slew ns, load pF) points not yet in `cache` in one ngspice session."""
    need = sorted({_key(s, l) for s, l in pts} - set(cache))
    if not need:
        return
    sl = sorted({s for s, _ in need})
    ld = sorted({l for _, l in need})
    idx = [(sl.index(s), ld.index(l)) for s, l in need]
    sub = dict(job, slews=tuple(sl), loads=tuple(ld), points=idx,
               deck=job["deck"].replace(".sp", f"__{tag}.sp"))
    for r in job_comb_arc(sub)["rows"]:
        cache[_key(sl[int(r[0])], ld[int(r[1])])] = list(r[2:])


def _tables(cache, slews, loads):
    """(n_slews, n_loads, 4) array of the four timing quantities on the grid."""
    return np.array([[[cache[_key(s, l)][q - 2] for q in QUANTS] for l in loads]
                     for s in slews])


def _interp(slews, loads, T, s, l):
    """Bilinear interpolation (as an STA tool does) of T at (s, l), inside the grid."""
    i = min(max(np.searchsorted(slews, s) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, l) - 1, 0), len(loads) - 2)
    a = (s - slews[i]) / (slews[i + 1] - slews[i])
    b = (l - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - a) * (1 - b) * T[i, j] + a * (1 - b) * T[i + 1, j] +
            (1 - a) * b * T[i, j + 1] + a * b * T[i + 1, j + 1])


NAMES = ("d_in_rise", "d_in_fall", "s_in_rise", "s_in_fall")


def _point_err(cache, slews, loads, T, s, l):
    """(error, quantity index, simulated s, interpolated s) at one point; error relative to
    max(|simulated|, FLOOR)."""
    ref = np.asarray(cache[_key(s, l)][:4])
    val = _interp(slews, loads, T, s, l)
    e = np.abs(val - ref) / np.maximum(np.abs(ref), FLOOR)
    k = int(np.argmax(e))
    return float(e[k]), k, float(ref[k]), float(val[k])


def refine_arc(job):
    """Pool job: refine the index of one combinational arc; returns rows on the final grid
    (same layout as job_comb_arc, i/j into the returned slews/loads) and a refinement log."""
    t0 = time.time()
    tol, nmax = job["refine_tol"], job["refine_max"]
    slews, loads = list(job["slews"]), list(job["loads"])
    cache, log, it = {}, [], 0
    _simulate(job, [(s, l) for s in slews for l in loads], cache, "grid")
    while True:
        T = _tables(cache, slews, loads)
        sm, lm = _mid(slews), _mid(loads)
        edge = [(s, l) for s in sm for l in loads] + [(s, l) for s in slews for l in lm]
        _simulate(job, edge, cache, f"edge{it}")
        err = {pt: _point_err(cache, slews, loads, T, *pt) for pt in edge}
        es = {s: max(err[(s, l)][0] for l in loads) for s in sm}
        el = {l: max(err[(s, l)][0] for s in slews) for l in lm}
        (ws, wl), (worst, wk, wref, wval) = max(err.items(), key=lambda kv: kv[1][0])
        add_s = sorted((s for s in sm if es[s] > tol), key=lambda s: -es[s])
        add_l = sorted((l for l in lm if el[l] > tol), key=lambda l: -el[l])
        add_s = add_s[:max(0, nmax - len(slews))]
        add_l = add_l[:max(0, nmax - len(loads))]
        log.append(dict(iteration=it, n_slews=len(slews), n_loads=len(loads),
                        worst_edge_err=worst, add_slews=len(add_s), add_loads=len(add_l),
                        worst_at=dict(slew_ns=float(ws), load_pf=float(wl),
                                      quantity=NAMES[wk], simulated_s=wref,
                                      interpolated_s=wval)))
        if not add_s and not add_l:
            break
        slews, loads = sorted(slews + add_s), sorted(loads + add_l)
        _simulate(job, [(s, l) for s in slews for l in loads], cache, f"grid{it + 1}")
        it += 1
    rows = [[i, j] + cache[_key(s, l)] for i, s in enumerate(slews)
            for j, l in enumerate(loads)]
    return dict(rows=rows, slews=tuple(slews), loads=tuple(loads), refine_log=log,
                seconds=time.time() - t0)
