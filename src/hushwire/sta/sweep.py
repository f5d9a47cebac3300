"""report_dcalc / report_checks vs the ngspice replay over lengths, loads, slews and corners.

Each job: extract-free (the line parameters are extracted once per layer), write the SPEF for the
length, time in OpenSTA, replay both edges in ngspice. Jobs run in a ProcessPoolExecutor; a line
per finished job goes to stderr.
"""
import itertools
import json
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from ..errors import HushwireError
from ..fsio import atomic_write_json
from .netlist import Bus
from .replay import replay
from .run import lib_info, time_bus


def _job(a):
    lib, spef, slew, load, run_dir, tag = a
    bus = Bus()
    try:
        res = time_bus(lib, spef, bus, slew, load, run_dir)
        rows = replay(res, run_dir)
    except HushwireError as e:          # reported as a failed job, never given a value
        return str(e)
    for r in rows:
        r.update(tag)
    return rows


def write_length_spefs(bus, line, lengths_um, nseg, out_dir):
    from .run import _spef_writer
    out = {}
    for L in lengths_um:
        if L == 0:          # no wire: the cells alone (Liberty vs the models, nothing else)
            out[L] = None
            continue
        out[L] = _spef_writer(Path(out_dir) / f"bus_{L:g}um.spef", bus, line, L * 1e-6, nseg)
    return out


def sweep(libs, line, lengths_um, loads_pf, slews_ns, out_dir, nseg=20, workers=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    bus = Bus()
    spefs = write_length_spefs(bus, line, lengths_um, nseg, out_dir)
    jobs = []
    for lib, L, load, slew in itertools.product(libs, lengths_um, loads_pf, slews_ns):
        info = lib_info(lib)
        tag = {"liberty": info["name"], "corner": info["corner"], "temp": info["temp"],
               "length_um": L, "load_pf": load, "slew_ns": slew}
        rd = out_dir / f"{info['name']}_L{L:g}_C{load:g}_S{slew:g}"
        jobs.append((info["path"], spefs[L] and str(spefs[L]), slew, load, str(rd), tag))
    rows, failed = [], []
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(_job, j): j for j in jobs}
        for k, f in enumerate(as_completed(futs), 1):
            rr = f.result()
            if isinstance(rr, str):
                failed.append({"job": Path(futs[f][4]).name, "error": rr})
                print(f"[{k}/{len(jobs)}] {Path(futs[f][4]).name}: FAILED: {rr}", file=sys.stderr)
                continue
            rows += rr
            p = [r for r in rr if r["arc"] == "path"]
            print(f"[{k}/{len(jobs)}] {Path(futs[f][4]).name}: path err "
                  + ", ".join(f"{r['edge']} {r['delay_err_pct']:+.1f}%" for r in p), file=sys.stderr)
    atomic_write_json(out_dir / "sweep.json", {"rows": rows, "failed": failed})
    return rows, failed
