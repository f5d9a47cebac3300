"""Benchmark: all 6 devices x 5 corners x 4 temperatures (sweep + fit) against one bare model load.

    python bench/device_sweep.py          # prints the measured ratio (target <= 3x on 8 cores)

The bare model load is spice/templates/probe_op.sp (one transistor, one operating point), timed in
the same run. The sweep runs one ngspice session per corner (all six devices in it, temperatures
looped in .control), the five corners in parallel, then the 120 fits in parallel.
"""
import os
import sys
import tempfile
import time
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")   # one BLAS thread per worker process

from hushwire import kit
from hushwire.device.api import default_l, fit_all
from hushwire.device.sweep import sweep
from hushwire.spice.runner import run_template, template_path

TEMPS = [-40.0, 25.0, 125.0, 150.0]


def bare_load(run_dir):
    t0 = time.time()
    run_template(template_path("spice", "probe_op.sp"), run_dir, lib_line=kit.lib_line("tt"),
                 vdd=1.8, temp=25, device="sky130_fd_pr__nfet_01v8", w=1, l=0.15)
    return time.time() - t0


def main():
    with tempfile.TemporaryDirectory() as td:
        td = Path(td)
        t_load = bare_load(td / "probe")
        t0 = time.time()
        sweep({"tt": [(d, 1.0, default_l(d)) for d in kit.DEVICES]}, TEMPS, run_dir=td / "one",
              progress=False)
        t_one = time.time() - t0
        t0 = time.time()
        timing = {}
        res = fit_all(list(kit.DEVICES), list(kit.CORNERS), TEMPS, out_dir=td / "sweep",
                      progress=False, timing=timing)
        t_all = time.time() - t0
    n = sum(len(ms.temps) for ms, _, _ in res.values())
    print(f"cores: {os.cpu_count()}")
    print(f"one bare model load (probe_op.sp): {t_load:.2f} s")
    print(f"one corner alone (6 devices x 4 temperatures, one session): {t_one:.2f} s "
          f"= {t_one / t_load:.2f}x one load")
    print(f"6 devices x 5 corners x 4 temperatures ({n} fitted models), sweep + fit: {t_all:.2f} s")
    print(f"  of which ngspice sweeps (5 corner sessions in parallel): {timing['sweep']:.2f} s, "
          f"fits (parallel): {timing['fit']:.2f} s")
    print(f"machine load average (1 min) at the end: {os.getloadavg()[0]:.1f}")
    print(f"ratio: {t_all / t_load:.2f}x one model load (target <= 3x on 8 cores)")
    return t_load, t_all


if __name__ == "__main__":
    main()
    sys.exit(0)
