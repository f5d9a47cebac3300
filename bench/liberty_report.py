"""Build reports/liberty_vs_kit.md (+ histogram PNG) from hushwire Liberty files.

    python bench/liberty_report.py runs/libs/sky130_fd_sc_hd__tt_025C_1v80.lib \
        runs/libs/sky130_fd_sc_hd__ss_100C_1v60.lib runs/libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
        [--direct runs/libs/sky130_fd_sc_hd__tt_025C_1v80.lib] [--hot lib ...]

1. Kit comparison per corner (bilinear interpolation of the KIT table at OUR index points).
2. Direct transistor-level ngspice runs of every combinational arc of the --direct library at
   the geometric midpoints between its index points (points never characterised); the library
   is interpolated bilinearly there; worst |relative error| per arc and quantity.
"""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from hushwire.fsio import atomic_savefig, atomic_write_text, new_run_dir
from hushwire.liberty import cells as cellmod
from hushwire.liberty.compare import compare_files, summarize
from hushwire.liberty.reader import cell_names, read_cells, read_library
from hushwire.liberty.verify import check_arc, direct_arc

REPORT = Path("reports/liberty_vs_kit.md")
NOTES = """## Method (what the numbers mean)

- Decks: `src/hushwire/liberty/templates/*.sp`; every (slew, load) point of an arc runs inside ONE
  ngspice session (`alter` of the input PULSE and the load in a `.control` loop), so a 7x7 arc
  costs one model load; arcs run in parallel processes (`ProcessPoolExecutor`).
- Transient step: combinational decks cap the step at 3 ps, flop decks at 10 ps. (Until
  2026-12-16 the cap grew with the input ramp, up to 93 ps at 1.6 ns; buf_4's fall_transition
  between index points was then 40 % off for that reason alone; reports/liberty_flop.md for the
  flop decks.)
- Index refinement (`--refine TOL`, liberty/refine.py): per arc, edge midpoints (between two
  slews at an index load, or two loads at an index slew) are simulated; where the bilinear table
  misses one by more than TOL (relative to max(|value|, 10 ps)), that slew/load becomes an index
  point; repeated up to 20 points per axis (`--refine-max`). Each table carries its own index_1/index_2 and a
  comment with the rounds, size and the worst edge error left.
- Thresholds: delay 50 % -> 50 %, transition 20-80 %, `slew_derate_from_library` 1; inputs are
  linear ramps whose 20-80 % time is the index slew.
- Index (ours, not the kit's): `full` slews 0.015 0.04 0.1 0.22 0.45 0.9 1.6 ns; loads = fractions
  0.004 0.012 0.035 0.09 0.22 0.5 1.0 of 0.15 pF per um of output-stage pMOS width (`5x5`:
  slews 0.02 0.08 0.25 0.7 1.6 ns, fractions 0.005 0.03 0.12 0.4 1.0).
- Function and timing sense: DC truth table from ngspice (`op` for every input state); the sense
  is re-checked against the transient's output direction. The flop's roles (clock, data, clear)
  come from the kit's Verilog UDP instance; its arcs then verify them in simulation.
- Pin capacitance: charge delivered by the input source over one full input ramp / vdd, at the
  middle slew and middle load, averaged over the pin's arcs (includes Miller charge).
- Constraints: bisection (11 halvings of [-xr, xr], xr = 1 ns + 1.5*(both ramps)); PASS = Q
  crosses 50 % before t_clk + 1.10 * reference clk->Q delay AND ends beyond 90 % (10 %) of vdd;
  removal: Q stays below 10 % vdd. Load on Q 5 fF. min_pulse_width: same criterion, bisection
  on the pulse width at 0.04 ns ramps.
- internal_power: supply energy per edge minus leakage x window, minus C_load*vdd^2 for rising
  outputs (pJ).
- The ss/100 C medians that miss 25 % are attributed in reports/liberty_corner_step.md (`python bench/liberty_corner_step.py`): our ss/tt slow-down is 12-17 % smaller than the kit Liberty's on every cell (corner step), while the ss 100/-40 C temperature step agrees within -5 ... +1 %; the multi-stage buffers add a netlist offset (-15 ... -35 % at tt too).
- Relative errors of delays explode where the kit's delay is near zero (slow input, tiny load):
  see the 'worst' column; medians are the figure of merit asked for.
"""
HIST = Path("reports/liberty_vs_kit_hist.png")


def _corner_of(lib):
    g = read_library_header(lib)
    return g


def read_library_header(lib):
    import re
    text = Path(lib).read_text()[:4000]
    corner = re.search(r"corner (\w+), ([-0-9.]+) C, ([0-9.]+) V", text)
    return corner.group(1), float(corner.group(2)), float(corner.group(3))


def _direct_job(args):
    lib, cell, pin, side, when, corner, temp, vdd, slews, loads, rd = args
    d = direct_arc(cell, pin, side, corner, temp, vdd, slews, loads, run_dir=rd)
    det = {}
    err = check_arc(lib, cell, pin, d, slews, loads, when=when, detail=det)
    err["detail"] = det
    err["size"] = (len(slews) + 1, len(loads) + 1)
    return cell, pin, when, err


def direct_checks(lib, jobs):
    corner, temp, vdd = read_library_header(lib)
    names = cell_names(lib)
    cells = read_cells(lib, names)
    tasks = []
    rd = new_run_dir("liberty-direct")
    for n, g in cells.items():
        outs = [p for p in g.find("pin") if p.attrs.get("direction") == "output"]
        if g.find("ff"):
            continue
        for t in outs[0].find("timing"):
            pin = t.attrs["related_pin"]
            when = t.attrs.get("when", "")
            c = cellmod.load_cell(n)
            others = [q for q in c.inputs if q != pin]
            if when:
                side = {q: (0 if f"!{q}" in when.split("&") else 1) for q in others}
            else:
                # the single sensitising state: from the function (checked by the direct run)
                side = _side_for(c, g, pin)
            i1, i2, _ = t.table("cell_rise")
            slews = tuple(np.sqrt(i1[:-1] * i1[1:]))
            loads = tuple(np.sqrt(i2[:-1] * i2[1:]))
            tasks.append((str(lib), n, pin, side, when, corner, temp, vdd, slews, loads,
                          str(rd / f"{cellmod.short_name(n)}_{pin}_{len(tasks)}")))
    out = []
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        for r in ex.map(_direct_job, tasks):
            print(f"[liberty-report] direct {cellmod.short_name(r[0])} {r[1]} {r[2]} done",
                  file=sys.stderr, flush=True)
            out.append(r)
    return out, len(tasks[0][8]) * len(tasks[0][9]) if tasks else 0


def _side_for(c, g, pin):
    import itertools
    outs = [p for p in g.find("pin") if p.attrs.get("direction") == "output"]
    expr = outs[0].attrs["function"]
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    others = [q for q in c.inputs if q != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, map(bool, bits)))
        a = eval(py, {}, {**env, pin: False})
        b = eval(py, {}, {**env, pin: True})
        if a != b:
            return dict(zip(others, bits))
    raise SystemExit(f"no sensitising state for {c.short} {pin}")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--direct", default=None)
    ap.add_argument("--hot", nargs="*", default=[])
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    md = ["# hushwire Liberty vs the kit's shipped Liberty, and vs direct ngspice", "",
          f"Generated by `python bench/liberty_report.py {' '.join(sys.argv[1:] if argv is None else argv)}`"
          f" on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}.", "",
          "Kit tables are interpolated **bilinearly at our index points** (points outside the "
          "kit's index range are skipped, no extrapolation). Relative error = ours/kit - 1; "
          "constraints and min_pulse_width are absolute differences (ps) because they cross zero. "
          "Nothing from the kit's Liberty enters our files.", ""]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(a.libs), figsize=(5 * len(a.libs), 3.6), squeeze=False)
    for ax, lib in zip(axes[0], a.libs):
        rows = compare_files(lib)
        s = summarize(rows)
        md += [f"## {Path(lib).name}", "",
               "| arc | quantity | n | median | worst |", "|---|---|---|---|---|"]
        for (arc, q, unit), d in s.items():
            if unit == "rel":
                md.append(f"| {arc} | {q} | {d['n']} | {d['median'] * 100:.1f} % | "
                          f"{d['worst'] * 100:.1f} % |")
            else:
                md.append(f"| {arc} | {q} | {d['n']} | {d['median']:.1f} ps | "
                          f"{d['worst']:.1f} ps |")
        allrel = [abs(r["rel"]) for r in rows if "rel" in r]
        md += ["", f"All relative figures: median {np.median(allrel) * 100:.1f} %, "
               f"worst {np.max(allrel) * 100:.1f} % over {len(allrel)} values.", ""]
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = [r["rel"] * 100 for r in rows if r.get("quantity") == q and "rel" in r]
            ax.hist(np.clip(v, -100, 150), bins=40, histtype="step", label=q)
        v = [r["rel"] * 100 for r in rows if r.get("arc") == "pin_capacitance" and "rel" in r]
        ax.hist(v, bins=20, histtype="step", label="pin cap")
        ax.set_title(Path(lib).stem.split("__")[-1])
        ax.set_xlabel("ours / kit - 1  [%]  (clipped to -100..150)")
        ax.legend(fontsize=7)
    fig.tight_layout()
    atomic_savefig(fig, HIST, dpi=90)
    md += [f"![histogram]({HIST.name})", ""]
    if a.direct:
        res, npts = direct_checks(a.direct, a.jobs)
        md += [f"## Direct ngspice at points between the index points ({Path(a.direct).name})", "",
               f"Each combinational arc re-simulated at the geometric midpoints between "
               f"neighbouring index points of its own table (centre midpoints: between two "
               "slews AND two loads; never characterised, and never used by the index "
               "refinement, which looks at edge midpoints only); our table interpolated "
               "bilinearly there. Bound: worst <= 5 % relative (not widened). In brackets: worst "
               "over the points whose direct value is >= 10 ps in magnitude (information only).",
               "",
               "| cell | pin | when | table | cell_rise | cell_fall | rise_transition | fall_transition | sense ok | worst point |",
               "|---|---|---|---|---|---|---|---|---|---|"]
        worst, worst10 = 0.0, 0.0
        Q = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        for cell, pin, when, e in res:
            det = e["detail"]
            qw = max(Q, key=lambda q: e[q])
            w = det[qw]
            md.append(f"| {cellmod.short_name(cell)} | {pin} | {when or '-'} | "
                      f"{e['size'][0]}x{e['size'][1]} | " +
                      " | ".join(f"{e[q] * 100:.1f} % ({det[q]['worst_ge_10ps'] * 100:.1f} %)"
                                 for q in Q)
                      + f" | {e['sense_ok']} | {qw} at {w['slew']:.3g} ns / "
                      f"{w['load'] * 1e3:.3g} fF: direct {w['direct'] * 1e3:.2f} ps, "
                      f"table {w['lib'] * 1e3:.2f} ps |")
            worst = max([worst] + [e[q] for q in Q])
            worst10 = max([worst10] + [det[q]["worst_ge_10ps"] for q in Q])
        md += ["", f"Worst over all arcs: **{worst * 100:.1f} %** "
               f"({'meets' if worst <= 0.05 else 'MISSES'} the 5 % bound); over points whose "
               f"direct value is >= 10 ps: {worst10 * 100:.1f} %.", ""]
    md += [NOTES, ""]
    if a.hot:
        md += ["## Hot corners (no kit reference; models extrapolated above 125 C)", ""]
        for lib in a.hot:
            md.append(f"- `{Path(lib).name}` written; every value carries the extrapolation note.")
        md.append("")
    atomic_write_text(REPORT, "\n".join(md) + "\n")
    print(REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
