"""Value checks of a Liberty arc against direct transistor-level ngspice runs.

`direct_arc` re-simulates one combinational arc of the kit netlist at (slew, load) points of the
caller's choice (e.g. points between the table's index points, never characterised) in one
ngspice session. `check_arc` reads the Liberty (honouring its time_unit and capacitive_load_unit),
interpolates the arc's tables bilinearly at those points, as an STA tool does, and returns the
relative errors per quantity plus a sense check. Planted faults must show up here as values
outside the tolerance on their own arc.
"""
import re
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import HushwireError
from ..fsio import new_run_dir
from . import cells as cellmod
from .char import _check_settled, _netlist_file, _nodes, job_comb_arc
from .reader import read_cells, read_library

_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "pf": 1e-12, "ff": 1e-15, "nf": 1e-9, "uf": 1e-6}


def lib_units(path):
    """(seconds per time unit, farads per capacitance unit) read from the Liberty header."""
    text = Path(path).read_text(errors="replace")
    head = text[:text.find("cell (") if "cell (" in text else len(text)]
    tm = re.search(r'time_unit\s*:\s*"?\s*([0-9.]+)\s*([a-zA-Z]+)', head)
    cm = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?([a-zA-Z]+)', head)
    if not tm or not cm:
        raise HushwireError(f"{path}: time_unit or capacitive_load_unit missing")
    return (float(tm.group(1)) * _UNIT[tm.group(2).lower()],
            float(cm.group(1)) * _UNIT[cm.group(2).lower()])


def direct_arc(cell, pin, side, corner, temp, vdd, slews, loads, run_dir=None, netlist=None):
    """Direct ngspice run of cell pin->out with side inputs fixed; slews ns, loads pF.
    Returns dict of 2-D arrays (ns): d_in_rise, d_in_fall, s_in_rise, s_in_fall, and sense."""
    c = cellmod.load_cell(cell)
    run_dir = Path(run_dir).resolve() if run_dir else new_run_dir(f"liberty-direct-{c.short}")
    net = _netlist_file(c, run_dir, {c.short: netlist} if netlist else None)
    mapping = {c.outputs[0]: "out", pin: "in", **{q: f"side_{q}" for q in side}}
    job = dict(type="comb", corner=corner, temp=float(temp), vdd=float(vdd), dir=str(run_dir),
               cell=c.name, cell_short=c.short, netlist=net,
               wp_out=cellmod.arc_pmos_width(c, pin), slews=tuple(slews), loads=tuple(loads),
               out=c.outputs[0], arc=f"{pin}->{c.outputs[0]} (direct)",
               deck=f"{c.short}__{pin}_direct.sp", pin=pin, side=side, when="",
               nodes=_nodes(c, mapping))
    rows = job_comb_arc(job)["rows"]
    n1, n2 = len(slews), len(loads)
    out = {k: np.full((n1, n2), np.nan) for k in ("d_in_rise", "d_in_fall", "s_in_rise",
                                                  "s_in_fall")}
    senses = set()
    for r in rows:
        i, j = int(r[0]), int(r[1])
        out["d_in_rise"][i, j], out["d_in_fall"][i, j] = r[2] * 1e9, r[3] * 1e9
        out["s_in_rise"][i, j], out["s_in_fall"][i, j] = abs(r[4]) * 1e9, abs(r[5]) * 1e9
        senses.add("positive_unate" if r[7] > r[6] else "negative_unate")
    if len(senses) != 1:
        raise HushwireError(f"{c.short} {pin}: direct runs disagree on the output direction")
    out["sense"] = senses.pop()
    # the reference must have settled too (same 2 % check as the characterisation)
    lo, hi = (0, 1) if out["sense"] == "positive_unate" else (1, 0)
    _check_settled(c, job["arc"], rows, [(6, lo), (7, hi), (8, lo)], float(vdd), slews, loads)
    out["v_settled"] = np.array([[r[6], r[7], r[8]] for r in rows])
    return out


def _bilinear(i1, i2, v, x1, x2):
    from scipy.interpolate import RegularGridInterpolator
    f = RegularGridInterpolator((i1, i2), v, method="linear", bounds_error=False,
                                fill_value=None)
    X1, X2 = np.meshgrid(x1, x2, indexing="ij")
    return f(np.stack([X1.ravel(), X2.ravel()], -1)).reshape(X1.shape)


def check_arc(lib, cell, pin, direct, slews, loads, when="", detail=None):
    """Relative errors (library interpolated vs direct) per quantity for one arc.

    Pairing of the direct run's edges with the Liberty tables follows the arc's timing_sense as
    written in the library; a sense that disagrees with the direct run is reported as
    'sense_ok': False. Returns dict(quantity -> max |rel err|, 'sense_ok': bool). If `detail` is
    a dict it receives, per quantity, the worst point (slew ns, load pF, direct ns, library ns)
    and the worst |rel err| over points whose direct value is at least 10 ps in magnitude."""
    name = cellmod.full_name(cell)
    ts, cs = lib_units(lib)
    g = read_cells(lib, [name])[name]
    outs = [p for p in g.find("pin") if p.attrs.get("direction") == "output"]
    tims = [t for t in outs[0].find("timing") if t.attrs.get("related_pin") == pin and
            t.attrs.get("when", "") == when]
    if len(tims) != 1:
        raise HushwireError(f"{lib}: {len(tims)} timing groups for {name} {pin} when '{when}'")
    t = tims[0]
    sense = t.attrs.get("timing_sense")
    if sense == "positive_unate":
        pair = dict(cell_rise="d_in_rise", cell_fall="d_in_fall",
                    rise_transition="s_in_rise", fall_transition="s_in_fall")
    else:
        pair = dict(cell_fall="d_in_rise", cell_rise="d_in_fall",
                    fall_transition="s_in_rise", rise_transition="s_in_fall")
    out = {"sense_ok": sense == direct["sense"]}
    x1 = np.asarray(slews) * 1e-9 / ts         # our points in the library's units
    x2 = np.asarray(loads) * 1e-12 / cs
    for q, d in pair.items():
        i1, i2, v = t.table(q)
        lib_ns = _bilinear(i1, i2, v, x1, x2) * ts / 1e-9
        rel = lib_ns / direct[d] - 1
        out[q] = float(np.max(np.abs(rel)))
        if detail is not None:
            k = np.unravel_index(int(np.argmax(np.abs(rel))), rel.shape)
            big = np.abs(direct[d]) >= 0.010
            detail[q] = dict(slew=float(slews[k[0]]), load=float(loads[k[1]]),
                             direct=float(direct[d][k]), lib=float(lib_ns[k]),
                             worst_ge_10ps=float(np.max(np.abs(rel[big]))) if big.any() else 0.0,
                             n_lt_10ps=int((~big).sum()), n=int(rel.size))
    return out
