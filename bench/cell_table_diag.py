#!/usr/bin/env python
"""Diagnostic for reports/cell_fit.md: the cascade rows still above 5 %, re-run with the
nth-power currents replaced by the networks' own ngspice DC current tables.

    python bench/cell_table_diag.py [--jobs 3] [--rows inv_2:tt:25,...] [--reuse RUN]

For each row: the transistor-level cell and the cascade model (the report's 'cascade' column:
stage fit + Q(V) at driver.CASCADE_FIT_LOADS, gate mode 'cascade' for multi-stage cells, 'wave'
for single-stage ones) on the report's load set; then the same deck with current='table'
(behav.table_funcs: output stage and pre-driver currents from the very DC grids the stage fits
are fitted to, including a signed grid beyond the rails; same charge tables, same gate drive,
same deck), and with current='table_rails' (the 0..VDD grid only, linearly extended beyond it).
Every figure is this run's own ngspice; the run folder (printed) holds results.json and each
row's decks. --reuse RUN: take each row's transistor-level table and fits from RUN's
records.pkl (no new transistor-level run or fit) and re-run the three behavioural decks.
"""
import argparse
import json
import pickle
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from hushwire.cell.behav import BOUND, LOADS, compare
from hushwire.cell.driver import CASCADE_FIT_LOADS

from cell_fit_report import worst_case   # bench/ is on sys.path when run as a script
from hushwire.fsio import atomic_write_json, new_run_dir

# the cascade column's rows above 5 % (reports/cell_fit.md, run cell-report-20261216-082713)
ROWS = (("inv_2", "tt", 25.0), ("buf_8", "tt", 25.0), ("bufbuf_8", "tt", 25.0),
        ("nand2_4", "tt", 25.0), ("inv_2", "ss", 150.0), ("bufbuf_8", "ss", 150.0),
        ("nand2_4", "ss", 150.0))


def job(cell, corner, temp, root, reuse=None):
    t0 = time.time()
    run = Path(root) / f"{cell}_{corner}_{temp:g}"
    try:
        if reuse:
            rec = pickle.loads((Path(reuse) / run.name / "records.pkl").read_bytes())
            r = compare(cell, corner, temp, run, loads=LOADS, modes=("wave",), char=rec["char"],
                        stage_fit=True, stage_rec=rec["stage_fit"], charge=True)
        else:
            r = compare(cell, corner, temp, run, loads=LOADS, modes=("wave",), stage_fit=True,
                        charge=True, fit_loads=CASCADE_FIT_LOADS)
        multi = r["model"].multi_stage
        if multi:
            r = compare(cell, corner, temp, run, loads=LOADS, modes=("cascade",),
                        char=r["char"], stage_fit=True, stage_rec=r["model"].stage_fit,
                        charge=True)
        mode = "cascade" if multi else "wave"
        t = compare(cell, corner, temp, run, loads=LOADS, modes=(mode,), char=r["char"],
                    stage_fit=True, stage_rec=r["model"].stage_fit, charge=True,
                    current="table")
        t0r = compare(cell, corner, temp, run, loads=LOADS, modes=(mode,), char=r["char"],
                      stage_fit=True, stage_rec=r["model"].stage_fit, charge=True,
                      current="table_rails")
        (run / "records.pkl").write_bytes(pickle.dumps(
            {"char": r["char"], "stage_fit": r["model"].stage_fit}))
    except Exception as e:
        return {"cell": cell, "corner": corner, "temp": temp,
                "error": f"{type(e).__name__}: {e}", "trace": traceback.format_exc()}
    wc = worst_case(r["rows"])
    key = f"err_{wc[1]}"
    at = [(a[key], b[key]) for a, b in zip(r["rows"], t["rows"])
          if a["slew_in"] == wc[2] and a["load"] == wc[3]][0]
    return {"cell": cell, "corner": corner, "temp": temp, "mode": mode,
            "seconds": time.time() - t0,
            "nth": {k: r[k] for k in ("worst_delay", "worst_slew")} | {"rows": r["rows"]},
            "table": {k: t[k] for k in ("worst_delay", "worst_slew")} | {"rows": t["rows"]},
            "table_rails": {k: t0r[k] for k in ("worst_delay", "worst_slew")}
            | {"rows": t0r["rows"], "worst_case": worst_case(t0r["rows"])},
            "table_worst_case": worst_case(t["rows"]),
            "nth_worst_case": wc, "at_nth_worst_case": {"nth": at[0], "table": at[1]}}


def line(x):
    if "error" in x:
        return f"| {x['cell']} | {x['corner']}/{x['temp']:g} C | FAILED: {x['error']} | | | |"
    n, t, wc, tc = x["nth"], x["table"], x["nth_worst_case"], x["table_worst_case"]
    a = x["at_nth_worst_case"]
    ok = "yes" if max(t["worst_delay"], t["worst_slew"]) <= BOUND else "**no**"
    r0 = x["table_rails"]
    rc = r0["worst_case"]
    return (f"| {x['cell']} | {x['corner']}/{x['temp']:g} C | {wc[1]} @{wc[2] * 1e12:g} ps/"
            f"{wc[3] * 1e15:g} fF: {a['nth'] * 100:+.1f}% -> {a['table'] * 100:+.1f}% | "
            f"{n['worst_delay'] * 100:.1f}% / {n['worst_slew'] * 100:.1f}% | "
            f"{t['worst_delay'] * 100:.1f}% / {t['worst_slew'] * 100:.1f}% | "
            f"{tc[0] * 100:+.1f}% {tc[1]} @{tc[2] * 1e12:g} ps/{tc[3] * 1e15:g} fF | {ok} | "
            f"{r0['worst_delay'] * 100:.1f}% / {r0['worst_slew'] * 100:.1f}% "
            f"({rc[0] * 100:+.1f}% {rc[1]} @{rc[2] * 1e12:g} ps/{rc[3] * 1e15:g} fF) |")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--rows", default=None, help="cell:corner:temp,... (default: ROWS)")
    ap.add_argument("--reuse", default=None, help="run folder of an earlier run: reuse its "
                                                   "transistor-level tables and fits")
    a = ap.parse_args()
    rows = ROWS if not a.rows else [(c, k, float(t)) for c, k, t in
                                     (x.split(":") for x in a.rows.split(","))]
    root = new_run_dir("cell-tablediag")
    print(f"run folder {root}", file=sys.stderr)
    out = []
    with ProcessPoolExecutor(max_workers=min(a.jobs, 3)) as ex:
        futs = [ex.submit(job, c, k, t, str(root), a.reuse) for c, k, t in rows]
        for f in as_completed(futs):
            x = f.result()
            out.append(x)
            print(line(x), file=sys.stderr, flush=True)
            atomic_write_json(root / "results.json", out)
    order = {r: i for i, r in enumerate(rows)}
    out.sort(key=lambda x: order[(x["cell"], x["corner"], x["temp"])])
    print(f"run folder `{root.name}`" + (f" (transistor-level tables and fits reused from "
                                           f"`{Path(a.reuse).name}`)" if a.reuse else "") + "\n")
    print("| cell | corner | row's worst case: nth-power -> table | nth-power: worst delay / slew "
          "| table current: worst delay / slew | table worst case | table within 5 % "
          "| table, 0..VDD grid only: worst delay / slew (worst case) |")
    print("|---|---|---|---|---|---|---|---|")
    for x in out:
        print(line(x))


if __name__ == "__main__":
    main()
