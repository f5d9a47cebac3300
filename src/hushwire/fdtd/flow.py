"""The work behind `hushwire fdtd` and `hushwire fdtd-check`."""
import json
import sys
import time
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import HushwireError
from ..fsio import atomic_write_json, atomic_savefig, new_run_dir
from . import bus as B
from . import metrics
from .drivers import cell_driver, hand_driver
from .solver import Line


def parse_inputs(args):
    """Validate every option before any work; returns a dict of parsed values."""
    roles = B.layout(args.lines, args.victim, args.shield)
    if args.case not in B.CASES:
        raise HushwireError(f"--case {args.case}: choose quiet, in-phase or out-of-phase")
    length = B.parse_si(args.length, "m", "--length")
    if length <= 0:
        raise HushwireError(f"--length {args.length}: must be positive")
    load = B.parse_si(args.load, "F", "--load")
    if load <= 0:
        raise HushwireError(f"--load {args.load}: must be positive")
    slew = B.parse_si(args.slew, "s", "--slew")
    if slew <= 0:
        raise HushwireError(f"--slew {args.slew}: must be positive")
    dt = B.parse_si(args.dt, "s", "--dt") if args.dt else None
    if dt is not None and dt <= 0:
        raise HushwireError(f"--dt {args.dt}: must be positive")
    if args.segments is not None and args.segments < 1:
        raise HushwireError(f"--segments {args.segments}: at least 1")
    if args.pitch not in ("min", "2x"):
        raise HushwireError(f"--pitch {args.pitch}: choose min or 2x")
    kit.check_corner(args.corner)
    temp = kit.check_temp(args.temp)
    for opt, p in (("--driver-json", args.driver_json), ("--line-json", args.line_json)):
        if p and not Path(p).is_file():
            raise HushwireError(f"{opt} {p}: no such file")
    return dict(roles=roles, length=length, load=load, slew=slew, dt=dt, temp=temp)


def setup(args):
    v = parse_inputs(args)
    roles = v["roles"]
    if args.line_json:
        from ..wire.rlc import LineParams
        line = LineParams.load(args.line_json)
        if line.n != len(roles):
            raise HushwireError(f"--line-json {args.line_json}: {line.n} lines, the layout "
                                f"{'/'.join(roles)} needs {len(roles)}")
        line_src = args.line_json
    else:
        from ..wire.rlc import extract
        line = extract(args.layer, len(roles), args.pitch)
        line_src = f"hushwire.wire.rlc.extract({args.layer!r}, {len(roles)}, {args.pitch!r})"
    thr, lib, lib_note = metrics.thresholds_for(args.corner, v["temp"])
    cd = hand_driver(args.driver_json) if args.driver_json else cell_driver(args.driver, args.corner,
                                                                             v["temp"])
    bus = B.build(line, v["length"], roles, args.case, cd, v["load"], v["slew"], thr,
                  nseg=args.segments)
    notes = list(bus.notes)
    if lib_note:
        notes.append(lib_note)
    if kit.extrapolated(v["temp"]):
        notes.append(kit.extrapolation_note(v["temp"]))
    ctx = {"line_source": line_src, "liberty": lib, "driver_source": cd.source,
           "notes": notes, **v}
    return bus, ctx


def _table(fig):
    rows = []
    names = [("delay_s", "50% delay", 1e12, "ps"), ("slew_s", "far-end slew", 1e12, "ps"),
             ("noise_peak_V", "noise peak", 1e3, "mV"), ("noise_area_Vs", "noise area", 1e12, "mV*ns"),
             ("noise_peak_time_s", "noise peak at", 1e12, "ps"), ("energy_J", "victim energy", 1e15, "fJ")]
    for k, label, sc, unit in names:
        if k in fig:
            rows.append(f"  {label:<16} {fig[k] * sc:>12.4f} {unit}")
    return "\n".join(rows)


def run_cli(args):
    bus, ctx = setup(args)
    t0 = time.perf_counter()
    r = B.run_fdtd(bus, dt=ctx["dt"])
    wall = time.perf_counter() - t0
    fig = B.figures(bus, r.t, r.v_far, r.i_supply)
    out = {
        "command": "hushwire fdtd", "tracks": bus.roles, "victim_track": bus.victim,
        "case": bus.case, "shield": args.shield, "driver": args.driver if not args.driver_json
        else args.driver_json, "driver_source": ctx["driver_source"], "layer": args.layer,
        "pitch": args.pitch, "line_source": ctx["line_source"], "length_m": bus.length_m,
        "corner": args.corner, "temp_C": ctx["temp"], "load_F": ctx["load"], "slew_s": ctx["slew"],
        "liberty_thresholds_from": ctx["liberty"], "thresholds": bus.thr,
        "segments": r.nseg, "dx_m": r.dx, "dt_s": r.dt, "courant_dt_s": r.courant_dt,
        "t_stop_s": float(r.t[-1]), "steps": len(r.t) - 1, "wall_s": wall,
        "driver_terminal_solve": "Newton on the near-end node equation every step",
        "newton_iterations_max": r.newton_iters_max, "figures": fig, "notes": ctx["notes"],
    }
    print(f"hushwire fdtd: {'/'.join(bus.roles)} ({args.shield} shield), victim track "
          f"{bus.victim + 1}, case {bus.case}, {bus.length_m * 1e3:g} mm {args.layer}, "
          f"{args.corner} {ctx['temp']:g} C")
    print(f"  segments {r.nseg}, dt {r.dt * 1e15:.1f} fs (Courant {r.courant_dt * 1e15:.1f} fs), "
          f"{len(r.t) - 1} steps, {wall:.2f} s")
    print(_table(fig))
    for n in ctx["notes"]:
        print(f"  note: {n}")
    if args.output:
        atomic_write_json(args.output, out)
    if args.spef:
        from .spef import write_spef
        nets = [f"{role}{i + 1}" for i, role in enumerate(bus.roles)]
        write_spef(args.spef, nets, bus.line, bus.length_m, bus.nseg)
    if args.plot:
        plot(args.plot, bus, r)
    return 0


def plot(path, bus, r):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4))
    for i, role in enumerate(bus.roles):
        ax.plot(r.t * 1e9, r.v_far[i], lw=2 if role == "victim" else 1,
                label=f"{i + 1} {role} (far end)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"{bus.case}, {bus.length_m * 1e3:g} mm")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    atomic_savefig(fig, path, dpi=110)
    plt.close(fig)


def compare(bus, r, ref):
    """FDTD vs a reference: waveform max difference on the victim far end and figure errors."""
    v = bus.victim
    vf = np.interp(r.t, ref["t"], ref["v_far"][v])
    f_fdtd = B.figures(bus, r.t, r.v_far, r.i_supply)
    f_ref = B.figures(bus, ref["t"], ref["v_far"], ref["i_supply"])
    err = {}
    for k in f_fdtd:
        a, b = f_fdtd[k], f_ref[k]
        err[k] = (a - b) / abs(b) if b else (0.0 if a == b else float("inf"))
    return {"victim_far_max_abs_diff_V": float(np.max(np.abs(vf - r.v_far[v]))),
            "fdtd": f_fdtd, "ref": f_ref, "rel_err": err}


def check_cli(args):
    bus, ctx = setup(args)
    run_dir = new_run_dir("fdtd-check")
    t0 = time.perf_counter()
    r = B.run_fdtd(bus, dt=ctx["dt"])
    wall = time.perf_counter() - t0
    out = {"tracks": bus.roles, "case": bus.case, "segments": r.nseg, "dt_s": r.dt,
           "fdtd_wall_s": wall, "notes": ctx["notes"], "run_dir": str(run_dir)}
    modes = ["ladder"] + (["cpl"] if args.cpl else [])
    for mode in modes:
        ref = B.run_ngspice(bus, run_dir, mode=mode, tmax=r.dt if mode == "ladder" else None)
        c = compare(bus, r, ref)
        c["ngspice_wall_s"] = ref["wall"]
        out[mode] = c
        print(f"FDTD vs ngspice {mode}: victim far-end max |dV| "
              f"{c['victim_far_max_abs_diff_V'] * 1e3:.2f} mV")
        for k, e in c["rel_err"].items():
            print(f"  {k:<18} fdtd {c['fdtd'][k]:.5g}  ngspice {c['ref'][k]:.5g}  err {e * 100:+.3f}%")
    for n in ctx["notes"]:
        print(f"  note: {n}")
    if args.output:
        atomic_write_json(args.output, out)
    return 0
