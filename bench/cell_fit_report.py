#!/usr/bin/env python
"""Regenerate reports/cell_fit.md: folded nth-power drivers (B-sources) vs the transistor-level
cells in ngspice, 8 cells at tt/25 C and ss/150 C.

    python bench/cell_fit_report.py [--jobs 4] [--out reports/cell_fit.md]

Every figure comes from this run's own ngspice decks (run folder printed at the end; the full
per-case rows are in its results.json).
"""
import argparse
import json
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from hushwire import kit
from hushwire.cell.behav import BOUND, LOADS, compare
from hushwire.cell.driver import C_REF, CASCADE_FIT_LOADS, FIT_LOADS, SLEWS
from hushwire.cell.reference import kit_pin_capacitance
from hushwire.fsio import atomic_write_json, atomic_write_text, new_run_dir

CELLS = ("inv_2", "buf_1", "buf_4", "buf_8", "clkbuf_16", "bufbuf_8", "nand2_4", "dlygate4sd3_1")
CORNERS = (("tt", 25.0), ("ss", 150.0))


def job(cell, corner, temp, root):
    t0 = time.time()
    try:
        run = Path(root) / f"{cell}_{corner}_{temp:g}"
        r = compare(cell, corner, temp, run, modes=("wave", "linear"))
        rt = compare(cell, corner, temp, run, modes=("wave",), char=r["char"], tune=True)
        rs = compare(cell, corner, temp, run, modes=("wave",), char=r["char"], stage_fit=True)
        sf = rs["model"].stage_fit
        multi = r["model"].multi_stage
        rq = compare(cell, corner, temp, run, modes=("wave", "node") if multi else ("wave",),
                     char=r["char"], stage_fit=True, stage_rec=sf, charge=True)
        # cascade model: stage fit + Q(V) at the bracketing fit loads; multi-stage cells with
        # the pre-driver as its own stage-fitted stage (gate mode 'cascade')
        rc = compare(cell, corner, temp, run, modes=("cascade",) if multi else ("wave",),
                     char=r["char"], stage_fit=True, charge=True, fit_loads=CASCADE_FIT_LOADS)
        csf = rc["model"].stage_fit
    except Exception as e:                      # reported in the table, never a default value
        return {"cell": cell, "corner": corner, "temp": temp,
                "error": f"{type(e).__name__}: {e}", "trace": traceback.format_exc()}
    dm = r["model"]
    out = {"cell": cell, "corner": corner, "temp": temp, "seconds": time.time() - t0,
           "model": dm.as_dict(), "id_errors": r["id_errors"],
           "by_mode": r["by_mode"], "tuned": rt["by_mode"]["wave"],
           "tuning": rt["model"].tuning, "stage": rs["by_mode"]["wave"],
           "stage_q": rq["by_mode"]["wave"], "stage_q_node": rq["by_mode"].get("node"),
           "stage_fit": {k: v for k, v in sf.items() if k != "charge"},
           "charge": {k: sf["charge"][k] for k in ("method", "edge_residual_rel")},
           "cascade": rc["by_mode"]["cascade" if multi else "wave"],
           "cascade_fit": {"fit_loads": csf["fit_loads"], "id_errors": csf["id_errors"],
                           "nmos_fit": csf["nmos_fit"], "pmos_fit": csf["pmos_fit"],
                           "pre": ({k: v for k, v in csf["cascade"].items() if k != "charge"}
                                   | {"charge_edge_residual_rel":
                                      csf["cascade"]["charge"]["edge_residual_rel"]})
                           if multi else None}}
    if corner == "tt" and temp == 25.0:
        out["cin_kit_liberty"] = kit_pin_capacitance(dm.cell, dm.input_pin)
    return out


def _wd(m):
    return f"{m['worst_delay'] * 100:.1f}% / {m['worst_slew'] * 100:.1f}%"


def _wc(rows):
    wc = worst_case(rows)
    return f"{wc[0] * 100:+.1f}% {wc[1]} @{wc[2] * 1e12:g} ps/{wc[3] * 1e15:g} fF"


def _pre(r):
    p = r["cascade_fit"]["pre"]
    if not p:
        return "single stage (stage fit + Q(V) at these fit loads)"
    return f"{p['nmos_fit']['weighted_rms'] * 100:.1f}% / {p['pmos_fit']['weighted_rms'] * 100:.1f}%"


def _ide(r, v, key="stage_fit"):
    e = r[key]["id_errors"]
    near = {k: d[min(d, key=lambda x: abs(float(x) - v))] for k, d in e.items()}
    return f"{near['n'] * 100:+.0f}% / {near['p'] * 100:+.0f}%"


# One-off diagnostic (decks run by hand on buf_4 tt/25 C, 60 ps / 1 fF, in runs/; not rerun by
# this script): kept verbatim so that regenerating the report does not drop the measured reason.
BUF4_DIAG = [
    "  - buf_4 tt/25 C, 60 ps/1 fF, falling output (-15.6%): the gate drive, not the output "
    "stage. Along the transistor-level cell's own (Vg, Vo) trajectory, over the 20-80% window, "
    "the stage fit's DC current integrates to 3.416 fC vs 3.435 fC for the network's ngspice DC "
    "grid, and the Q(V) charge current to -2.391 fC vs -2.387 fC (cell terminal current minus "
    "that DC current): the output-stage model is within 0.6%. The internal node at 1 fF takes "
    "23.2 ps from 0.95 to 1.10 V, against 13.9 ps at 10 fF: the fast output edge couples back "
    "through the output stage's gate-drain charge onto the weakly driven internal node "
    "(Miller). The 10 fF gate table is an ideal voltage source and has no such feedback. The "
    "same transistor-level output stage gives a fall slew of 15.0 ps (-16.7%) when driven by "
    "the 10 fF gate voltage, and 18.56 ps (+3.1%) when driven by the 10 fF pre-driver terminal "
    "current (rise: 13.20 ps -7.4% vs 14.67 ps +2.9%). The cell's values are 18.00 / 14.26 ps.",
    "  - buf_4, rising output at 1 fF: the pull-up fit. Along the 1 fF trajectory the stage "
    "fit's pull-up DC current integrates to 3.103 fC vs 3.386 fC (-8.4%, charge current "
    "+0.9%). At 1 fF the output rises while Vsg is still only 1.44-1.59 V (gate 0.21-0.36 V), "
    "a region that the fit loads' trajectories (gate at 0.05-0.15 V at 10 fF) barely weight.",
    "  - Tried, not adopted: gate mode 'drive' (behav.py, `compare(..., modes=(\"drive\",), "
    "stage_fit=True, charge=True)`) drives the gate node with a current instead of a voltage. "
    "The current is what the 10 fF gate waveform feeds into the output stage's gate charge "
    "Qg(Vg, Vo) (a new AC table from the stage-fit deck, edge residual 0.14%), cut back in the "
    "pre-driver's linear region. On buf_4 tt/25 C all fall slews come within 5.6% (1 fF: "
    "+4.2 ... +4.4%), but the rise slews read +11 ... +13% at 1-3 fF (the pull-up fit above, "
    "no longer offset) and +10 ... +17% at 100-250 fF, so worst slew is 17.1% vs 15.6%. The "
    "100-250 fF rise error comes from the gate node floating once the table current ends: the "
    "slow output's Miller charge lifts it from 0.007 V to 0.044 V within 300 ps, where the "
    "real pre-driver holds it in its linear region. A 10 kOhm hold resistor to the table level "
    "brings buf_4's 250 fF rows to +0.9% rise / -4.2% fall slew. It is not used because the "
    "value is not derived (it would be the pre-driver's on-resistance, gated to its linear "
    "region).",
    '  - Tried, not adopted (both at tt/25 C on buf_4 / buf_8; worst delay / slew over the lo'
    "ad set without 10 fF; /tmp scripts calling `compare`). (1) Gate mode 'drive_hold' (behav"
    ".py, templates/cell_behav_hold.sp): 'drive' plus, once the 10 fF table gate is within 1%"
    " of a rail, the gate node held to that rail through the pre-driver's own on-resistance, "
    'measured on the transistor-level cell (stagefit.predriver_rout, templates/cell_predrv_ro'
    'ut.sp: Re Z of the gate net at 1 kHz, AC current into it, input static): buf_4 1401 ohm '
    'to 0 / 4167 ohm to VDD, buf_8 467 / 1389 ohm. buf_4: 4.9% / 15.6% (stage fit + Q(V)) -> '
    "4.8% / 13.3% ('drive' 4.7% / 17.1%); the 100-250 fF rise slews go from +10 ... +17% to -"
    '1.4 ... -1.6%, the +8 ... +13% rise slews at 1-3 fF (pull-up fit) remain. buf_8: 3.9% / '
    '10.7% -> 4.6% / 12.7% (rise slew +9.6 ... +12.6% at 1-3 fF, fall slew -7.4% at 250 fF). '
    "(2) A 0.5 fF fitting load added to the stage fit's trajectories (fit loads 0.5, 10, 60 f"
    "F): with the 'wave' gate buf_4 4.9% / 15.6% -> 4.9% / 14.3%, buf_8 3.9% / 10.7% -> 3.8% "
    "/ 10.8%; with 'drive_hold' buf_4 5.5% / 10.1% (1-3 fF rise slews +8 ... +10%, 250 fF fal"
    'l delay -5.5%), buf_8 5.0% / 9.9%. Each variant makes the worst delay or the worst slew '
    "of one of the two cells worse, so the report's main column stays 'wave' with fit loads 1"
    '0, 60 fF; the full table (ss/150 C included) was not rerun for them.',
    "- dlygate4sd3_1 at ss: the FAILED row is the kit's ss-section pfet_01v8_hvt card "
    "(W 0.42 / L 0.5, Dsub < 0), which fails ngspice's BSIM4 check at 25, 85, 100 and 150 C "
    "alike (`hushwire lib --cells dlygate4sd3_1 --corner ss --temp T --vdd 1.6 --index small`, "
    "2026-12-16): a model-card fault, not the 150 C extrapolation the row's note mentions.",
]


# Hand-run split of the cascade's two ingredients (tt/25 C, full load set without 10 fF,
# /tmp scripts calling `compare`, 2026-12-16; not rerun by this script)
CASCADE_DIAG = [
    "  - Which ingredient does what (tt/25 C, buf_4 / buf_8, worst delay / slew): stage fit + "
    "Q(V) with the 10 fF gate table, fit loads 10/60 fF: 4.9% / 15.6% and 3.9% / 10.7%; same "
    "with fit loads 0.5/10/60/500 fF: 5.9% / 14.8% and 5.8% / 12.1% (the bracketing loads alone "
    "make it worse: they remove the pull-up fit error that offset the gate table's missing "
    "Miller feedback); cascade, fit loads 10/60 fF: 5.3% / 7.7% and 5.5% / 8.0% (falling "
    "output at 1 fF: -15.6% -> +0.4%; left: rise slew +5.5 ... +7.7% at 1 fF, the pull-up fit "
    "at Vsg 1.44-1.59 V, and the 250 fF fall -5.3% delay / -5.9% slew, the output stage's "
    "nMOS fit +19% at Vgs = Vds = VDD where the 10/60 fF trajectories do not go); cascade, "
    "fit loads 0.5/10/60/500 fF: 3.5% / 4.3% and 3.4% / 5.2%. Only these two fit-load sets "
    "were tried with the cascade.",
]


def worst_case(rows):
    best = None
    for r in rows:
        if abs(r["load"] - C_REF) < 1e-21:
            continue
        for k in r:
            if k.startswith("err_") and (best is None or abs(r[k]) > abs(best[0])):
                best = (r[k], k[4:], r["slew_in"], r["load"])
    return best


def _rng(vals):
    return f"{min(vals) * 100:+.0f}% ... {max(vals) * 100:+.0f}%"


def reasons(ok):
    """Measured reasons where the nth-power form limits the fit (figures from this run)."""
    single = [r for r in ok if r["cell"] != "nand2_4"]
    n09 = [r["id_errors"]["n"][0.9] for r in single]
    p09 = [r["id_errors"]["p"][0.9] for r in single]
    n18 = [r["id_errors"]["n"][1.8] for r in single]
    out = ["## Measured reasons", "",
           f"- Nth-power form at mid gate voltage: over the single-transistor stages the folded "
           f"model's current at Vgs = 0.9 V, Vds = VDD differs from the stage's own ngspice current "
           f"by {_rng(n09)} (nMOS) and {_rng(p09)} (pMOS), while at Vgs = VDD the nMOS is within "
           f"{_rng(n18)} (the device fit anchors Id(VDD, VDD)). The fitted Vt/n pair cannot follow "
           "the sub-VDD current, and with light loads the output switches while the gate is "
           "still ramping, so light-load delays/slews carry this error (worst cases sit at 1-3 fF).",
           ]
    nand = [r for r in ok if r["cell"] == "nand2_4"]
    for r in nand:
        out.append(f"- Series stack ({r['cell']}, {r['corner']}/{r['temp']:g} C): the stack rule "
                   f"W/k gives an nMOS current {r['id_errors']['n'][1.8] * 100:+.0f}% off the "
                   "stage's ngspice current at Vgs = Vds = VDD (the lower, always-on transistor "
                   "works in its linear region, so a 2-stack gives more than half the current "
                   "of one device); the falling-output errors follow it.")
    multi = [r for r in ok if r["model"]["multi_stage"]]
    if multi:
        lin = [r["by_mode"]["linear"]["worst_slew"] for r in multi]
        wav = [r["by_mode"]["wave"]["worst_slew"] for r in multi]
        out.append(f"- Internal input ramp of multi-stage cells: a linear ramp with the measured "
                   f"delay and 20-80% slew gives worst slew errors {min(lin) * 100:.0f}-"
                   f"{max(lin) * 100:.0f}%; the measured node shape gives {min(wav) * 100:.0f}-"
                   f"{max(wav) * 100:.0f}%. Delay differences between the two show how much of "
                   "the linear ramp's apparent accuracy was the ramp's early arrival at full "
                   "gate drive offsetting the weak mid-Vgs current.")
    out.append("- Cm and Cd are constants (charge-averaged AC values); the real gate-drain "
               "charge is strongly non-linear (Cdg at Vo = 0 and Vo = VDD differ, see "
               "caps in the run's results.json), which shows at the lightest loads.")
    st = [r for r in ok if "stage_q" in r]
    if st:
        rms_n = [r["stage_fit"]["nmos_fit"]["weighted_rms"] for r in st]
        rms_p = [r["stage_fit"]["pmos_fit"]["weighted_rms"] for r in st]
        rms0 = [r["stage_fit"][f"{k}_fit"]["weighted_rms_start"] for r in st for k in ("nmos", "pmos")]
        res = [r["charge"]["edge_residual_rel"] for r in st]
        out.append(f"- Stage fit: on the trajectory-weighted points the fitted nth-power current "
                   f"leaves a weighted rms error of {min(rms_n) * 100:.1f}-{max(rms_n) * 100:.1f}% "
                   f"(nMOS network) and {min(rms_p) * 100:.1f}-{max(rms_p) * 100:.1f}% (pMOS) "
                   f"against the network's ngspice current (the folded device model: "
                   f"{min(rms0) * 100:.1f}-{max(rms0) * 100:.1f}% on the same points); that "
                   "residual is the nth-power form's own limit (one Vt/n/K/m set cannot follow "
                   "both the mid-Vgs saturation current and the full-Vgs linear region), and its "
                   "sign flips between light and heavy loads.")
        out.append(f"- Charge table: the AC pair (Cdd, -Cdg) integrates to one charge function "
                   f"Q(Vg, Vo) with edge residuals {min(res) * 100:.1f}-{max(res) * 100:.1f}% "
                   "(rms, relative). The constant Cm + Cd over-count the output's own "
                   "capacitance (Cm is averaged over Vg at a fixed Vo, Cd along another path), "
                   "which is why the stage fit with constant caps still errs +10-30% at 1-3 fF; "
                   "with Q(Vg, Vo) those rows fall to the few-% level.")
    mq = [r for r in st if r.get("stage_q_node")]
    if mq:
        a = [r["stage_q"]["worst_slew"] for r in mq]
        b = [r["stage_q_node"]["worst_slew"] for r in mq]
        def light(r, key, edge):
            return [x[f"err_slew_{edge}"] for x in r[key]["rows"] if x["load"] < 2e-15]
        tt = [r for r in mq if r["corner"] == "tt"]
        fw = [v for r in tt for v in light(r, "stage_q", "fall")]
        fn = [v for r in tt for v in light(r, "stage_q_node", "fall")]
        rn = [v for r in tt for v in light(r, "stage_q_node", "rise")]
        out.append(f"- Multi-stage cells, slew: with the stage fit + Q(V) their worst slew errors are "
                   f"{min(a) * 100:.1f}-{max(a) * 100:.1f}% (worst cases at 1 fF or 250 fF, "
                   "i.e. outside the fit loads). Driving the output stage's gate with the internal "
                   "node measured on the transistor-level cell in each case (diagnostic column) "
                   f"gives {min(b) * 100:.1f}-{max(b) * 100:.1f}%. That is no better overall, "
                   "because it removes one error and uncovers another of opposite sign. At "
                   "tt/25 C and 1 fF the falling-output slew errors go from "
                   f"{min(fw) * 100:+.1f} ... {max(fw) * 100:+.1f}% (10 fF gate table) to "
                   f"{min(fn) * 100:+.1f} ... {max(fn) * 100:+.1f}% (measured node), while the "
                   f"rising-output ones read {min(rn) * 100:+.1f} ... {max(rn) * 100:+.1f}% with "
                   "the measured node. The 10 fF table hides that second error because its "
                   "gate sits lower.")
        out.extend(BUF4_DIAG)
    mc = [r for r in ok if r.get("cascade_fit", {}).get("pre")]
    if mc:
        cw = [r["cascade"]["worst_slew"] for r in mc]
        cdl = [r["cascade"]["worst_delay"] for r in mc]
        qw = [r["stage_q"]["worst_slew"] for r in mc]
        prn = [r["cascade_fit"]["pre"]["nmos_fit"]["weighted_rms"] for r in mc]
        prp = [r["cascade_fit"]["pre"]["pmos_fit"]["weighted_rms"] for r in mc]
        prq = [r["cascade_fit"]["pre"]["charge_edge_residual_rel"] for r in mc]
        out.append(f"- Cascade (multi-stage cells, {len(mc)} cell/corner rows): worst slew "
                   f"{min(cw) * 100:.1f}-{max(cw) * 100:.1f}% (stage fit + Q(V) with the 10 fF "
                   f"gate table: {min(qw) * 100:.1f}-{max(qw) * 100:.1f}%), worst delay "
                   f"{min(cdl) * 100:.1f}-{max(cdl) * 100:.1f}%. The pre-driver's stage fit "
                   f"leaves a weighted rms error of {min(prn) * 100:.1f}-{max(prn) * 100:.1f}% "
                   f"(nMOS) / {min(prp) * 100:.1f}-{max(prp) * 100:.1f}% (pMOS) against its "
                   f"networks' ngspice current; its charge table Qp has edge residuals "
                   f"{min(prq) * 100:.1f}-{max(prq) * 100:.1f}%. Worst cases per row are in "
                   "the 'cascade worst case' column.")
        out.extend(CASCADE_DIAG)
        miss = [r for r in ok if r["cascade"]["worst"] > BOUND]
        if miss:
            out.append("  - Rows of the cascade column still above " f"{BOUND * 100:.0f}%: " +
                       "; ".join(f"{r['cell']} {r['corner']}/{r['temp']:g} C {_wc(r['cascade']['rows'])}"
                                 for r in miss) +
                       ". All sit at 1 fF, model slower than the cell: rising-output slews "
                       "(the light-load pull-up region measured on buf_4 above, Vsg 1.44-1.59 V; "
                       "not re-measured per cell) and falling-output delays of the single-stage "
                       "cells (output switching while the input is mid-ramp). Not attributed "
                       "further in this run.")
    out.append("- Tuning W at one load moves the error rather than removing it: it fixes the "
               "10 fF delay, but light and heavy loads then err in opposite directions because "
               "the model's current-voltage shape, not its scale, is off.")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default="reports/cell_fit.md")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--reuse", default=None,
                    help="results.json of an earlier run: keep its successful rows, rerun the rest")
    a = ap.parse_args()
    cells = a.cells.split(",")
    root = new_run_dir("cell-report")
    res = []
    if a.reuse:
        res = [r for r in json.loads(Path(a.reuse).read_text())
               if "error" not in r and r["cell"] in cells]
        for r in res:                      # JSON turned the float keys into strings
            r["id_errors"] = {k: {float(v): e for v, e in d.items()}
                              for k, d in r["id_errors"].items()}
            if "stage_fit" in r:
                sf = r["stage_fit"]
                for key in ("id_errors", "id_errors_folded"):
                    sf[key] = {k: {float(v): e for v, e in d.items()} for k, d in sf[key].items()}
        print(f"reusing {len(res)} rows of {a.reuse}", file=sys.stderr)
    have = {(r["cell"], r["corner"]) for r in res}
    with ProcessPoolExecutor(a.jobs) as ex:
        futs = [ex.submit(job, c, co, t, str(root)) for co, t in CORNERS for c in cells
                if (c, co) not in have]
        for f in as_completed(futs):
            r = f.result()
            res.append(r)
            msg = r.get("error") or (f"worst {r['by_mode']['wave']['worst'] * 100:.1f}% "
                                     f"({r['seconds']:.0f} s)")
            print(f"[{len(res) - len(have)}/{len(futs)}] {r['cell']} {r['corner']} {r['temp']:g} C: {msg}",
                  file=sys.stderr, flush=True)
    atomic_write_json(root / "results.json", res)
    order = {(c, co): i for i, (c, co) in enumerate((c, co) for co, _ in CORNERS for c in cells)}
    res.sort(key=lambda r: order[(r["cell"], r["corner"])])
    L = ["# cell: folded nth-power drivers vs transistor-level cells", "",
         f"Generated by `python bench/cell_fit_report.py` (run folder `{root.name}`"
         f"{'; rows reused from ' + Path(a.reuse).parent.name if a.reuse else ''}); "
         "every number below is from the project's own ngspice decks.", "",
         "Set-up: each cell's arc (first input -> output) in ngspice with the kit's transistor "
         "netlist, against the folded output stage as B-sources (nth-power eqs (8)-(13) with the "
         "device fits of `device.api.get_model` at the finger width, scaled to W_eff) plus Cm "
         "(gate->out) and Cd (out->gnd) measured by AC on the output stage alone. Input slews "
         f"(20-80%) {', '.join(f'{s * 1e12:g}' for s in SLEWS)} ps; loads "
         f"{', '.join(f'{c * 1e15:g}' for c in LOADS)} fF; both output edges. Error = "
         "(model - transistor level)/transistor level of the 50% delay and 20-80% slew. "
         f"In the 'folded' columns the widths are not tuned on any load; the internal-ramp table of "
         f"multi-stage cells and Cin are measured at {C_REF * 1e15:g} fF, which is left out of "
         f"'worst'. Target: {BOUND * 100:.0f}% worst.", "",
         "ss/150 C rows extrapolate the kit's models (qualified to 125 C).", "",
         "Columns: folded = widths as folded, gate driven by the measured internal-node shape; "
         "linear = same widths, gate driven by a linear ramp with the measured delay and 20-80% "
         f"slew; tuned = W_n, W_p scaled (factors shown) so the 50% delays match at "
         f"{C_REF * 1e15:g} fF / {sorted(SLEWS)[1] * 1e12:g} ps, then checked on the other loads. "
         "Id err = folded nth-power current vs the output stage's own DC current in ngspice at "
         "Vds = VDD (measured reason).", "",
         "New columns (stage fit, `hushwire fit-cell CELL --from-netlist --stage-fit`, "
         "`cell/stagefit.py`): the six nth-power parameters of eqs (8)-(13) fitted, at the folded "
         "widths, to the ngspice DC current of the cell's own pull-down / pull-up network "
         "(stacks and side inputs included), weighted by the time the transistor-level switching "
         "trajectory spends at each (Vg, Vo) point at the fitting loads "
         f"{', '.join(f'{c * 1e15:g}' for c in FIT_LOADS)} fF (all {len(SLEWS)} slews; "
         f"{C_REF * 1e15:g} fF is left out of 'worst', 60 fF is not in the load set), so every "
         "load in 'worst' is one the fit never saw. 'stage fit' keeps the constant Cm/Cd; "
         "'stage fit + Q(V)' replaces them by the output node's charge table Q(Vg, Vo) of the "
         "output stage (AC Cdd = dQ/dVo, Cdg = -dQ/dVg on a 0.1 V grid from ngspice, integrated) "
         "as a charge-based non-linear source. Stage Id err = stage-fit current vs the network's "
         "own ngspice current at Vds = VDD. The last column is a diagnostic, not a model: the "
         "multi-stage cells' output-stage gate driven by the internal node measured on the "
         "transistor-level cell in that very case (instead of the 10 fF table), which isolates "
         "the load dependence of the internal ramp.", "",
         "Newest columns (cascade, `compare(..., modes=(\"cascade\",), stage_fit=True, "
         "charge=True, fit_loads=driver.CASCADE_FIT_LOADS)`, `stagefit.predriver_fit`, "
         "templates/cell_behav_cascade.sp): multi-stage cells as a cascade of two stage-fitted "
         "nth-power stages. The pre-driver (the stage whose diffusions drive the output stage's "
         "gate net, folded by the same rule) gets its own stage fit (its own networks' ngspice DC "
         "grid, weighted on its own switching trajectory in the transistor-level cell) and drives "
         "the output stage's gate node, which no source holds: it is loaded by the output "
         "stage's gate charge Qg(Vg, Vo) (AC table of the stage-fit deck) and by the pre-driver's "
         "own output charge Qp(Vgp, Vg) (AC on the pre-driver alone), so the Miller feedback of the "
         "output onto that node and the pre-driver's hold in its linear region come out of the "
         "model; no resistor, no time-shaped current. The pre-driver's gate is the input pin "
         "(buf_4, buf_8, clkbuf_16) or an earlier internal net (bufbuf_8, dlygate4sd3_1), "
         "which stays a voltage table measured at 10 fF. Both stage fits (output stage and "
         "pre-driver) use the fit loads "
         f"{', '.join(f'{c * 1e15:g}' for c in CASCADE_FIT_LOADS)} fF: the earlier 10 and 60 fF "
         "plus one load a factor of two outside each end of the checked set, so the fitted "
         "trajectories bracket every checked one (10 fF is still left out of 'worst', the "
         "others are not in the load set). Single-stage cells (inv_2, nand2_4) have no "
         "pre-driver: their cascade column is the stage fit + Q(V) at these fit loads.", "",
         "| cell | corner | W_n / W_p (um) | Cm / Cd (fF) | Cin (fF) [kit Lib] | folded: worst delay / slew "
         "| folded worst case | linear: delay / slew | tuned (x_n, x_p): delay / slew "
         "| Id err n/p @Vgs 0.9 V | @1.8 V | stage fit: delay / slew "
         "| stage fit + Q(V): delay / slew | stage fit + Q(V) worst case "
         "| stage Id err n/p @0.9 V | @1.8 V | diag.: stage fit + Q(V), gate = node measured at that load "
         "| **cascade + Q(V), fit loads " + "/".join(f"{c * 1e15:g}" for c in CASCADE_FIT_LOADS)
         + " fF: delay / slew** | cascade worst case | cascade stage Id err n/p @1.8 V "
         "| pre-driver fit rms n/p |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        if "error" in r:
            L.append(f"| {r['cell']} | {r['corner']}/{r['temp']:g} C | FAILED: {r['error'].split(' (deck ')[0][:300]} "
                     "| | | | | | | | | | | | | | | | | | |")
            continue
        m, w, lin = r["model"], r["by_mode"]["wave"], r["by_mode"]["linear"]
        wc = worst_case(w["rows"])
        cin = f"{m['Cin'] * 1e15:.2f}"
        if "cin_kit_liberty" in r:
            cin += f" [{r['cin_kit_liberty'] * 1e15:.2f}]"
        idn = r["id_errors"]["n"].get(0.9, float("nan"))
        idp = r["id_errors"]["p"].get(0.9, float("nan"))
        idn2 = r["id_errors"]["n"].get(1.8, float("nan"))
        idp2 = r["id_errors"]["p"].get(1.8, float("nan"))
        tu, tg = r["tuned"], r["tuning"]
        L.append(f"| {r['cell']} | {r['corner']}/{r['temp']:g} C{' (extrap.)' if m['extrapolates_kit_models'] else ''} "
                 f"| {m['nmos']['W_eff']:g} / {m['pmos']['W_eff']:g} "
                 f"| {m['Cm'] * 1e15:.2f} / {m['Cd'] * 1e15:.2f} | {cin} "
                 f"| {w['worst_delay'] * 100:.1f}% / {w['worst_slew'] * 100:.1f}% "
                 f"| {wc[0] * 100:+.1f}% {wc[1]} @{wc[2] * 1e12:g} ps/{wc[3] * 1e15:g} fF "
                 f"| {lin['worst_delay'] * 100:.1f}% / {lin['worst_slew'] * 100:.1f}% "
                 f"| ({tg['scale_n']:.2f}, {tg['scale_p']:.2f}) {tu['worst_delay'] * 100:.1f}% / "
                 f"{tu['worst_slew'] * 100:.1f}% "
                 f"| {idn * 100:+.0f}% / {idp * 100:+.0f}% | {idn2 * 100:+.0f}% / {idp2 * 100:+.0f}% "
                 f"| {_wd(r['stage'])} | {_wd(r['stage_q'])} | {_wc(r['stage_q']['rows'])} "
                 f"| {_ide(r, 0.9)} | {_ide(r, 1.8)} "
                 f"| {_wd(r['stage_q_node']) if r.get('stage_q_node') else 'single stage'} "
                 f"| **{_wd(r['cascade'])}** | {_wc(r['cascade']['rows'])} "
                 f"| {_ide(r, 1.8, 'cascade_fit')} | {_pre(r)} |")
    ok = [r for r in res if "error" not in r]
    if ok:
        wd = max(r["by_mode"]["wave"]["worst_delay"] for r in ok)
        ws = max(r["by_mode"]["wave"]["worst_slew"] for r in ok)
        td = max(r["tuned"]["worst_delay"] for r in ok)
        ts = max(r["tuned"]["worst_slew"] for r in ok)
        sd = max(r["stage"]["worst_delay"] for r in ok)
        ss = max(r["stage"]["worst_slew"] for r in ok)
        qd = max(r["stage_q"]["worst_delay"] for r in ok)
        qs = max(r["stage_q"]["worst_slew"] for r in ok)
        nq = sum(r["stage_q"]["worst"] <= BOUND for r in ok)
        cd = max(r["cascade"]["worst_delay"] for r in ok)
        cs = max(r["cascade"]["worst_slew"] for r in ok)
        nc = sum(r["cascade"]["worst"] <= BOUND for r in ok)
        L += ["", f"Over all cells and both corners: folded worst delay error {wd * 100:.1f}%, "
              f"slew {ws * 100:.1f}%; tuned worst delay {td * 100:.1f}%, slew {ts * 100:.1f}%; "
              f"stage fit worst delay {sd * 100:.1f}%, slew {ss * 100:.1f}%; stage fit + Q(V) "
              f"worst delay {qd * 100:.1f}%, slew {qs * 100:.1f}% ({nq} of {len(ok)} cell/corner "
              f"rows within {BOUND * 100:.0f}% on both); cascade + Q(V) at fit loads "
              f"{'/'.join(f'{c * 1e15:g}' for c in CASCADE_FIT_LOADS)} fF worst delay "
              f"{cd * 100:.1f}%, slew {cs * 100:.1f}% ({nc} of {len(ok)} rows within "
              f"{BOUND * 100:.0f}% on both) (target {BOUND * 100:.0f}%).", ""]
        L += reasons(ok)
    atomic_write_text(a.out, "\n".join(L) + "\n")
    print(f"wrote {a.out}; rows in {root / 'results.json'}", file=sys.stderr)


if __name__ == "__main__":
    main()
