"""Characterisation throughput: arcs per minute per core, and the share of wall time spent
loading the sky130 models vs simulating.

Model-load time is measured directly (a deck that only loads the corner's models and runs one
trivial `op`, repeated); the load share = decks x load time / summed deck (job) time.

    python bench/liberty_throughput.py [--cells inv_1,nand2_1,xor2_1,dfrtp_1] [--index 5x5] [-j N]
"""
import argparse
import os
import statistics
import sys
import time
from pathlib import Path

from hushwire import kit
from hushwire.fsio import atomic_write_text, new_run_dir
from hushwire.liberty.char import characterize
from hushwire.spice.runner import run_deck


def model_load_seconds(corner, run_dir, repeats=3):
    deck = Path(run_dir) / "load_only.sp"
    atomic_write_text(deck, f"* load only\n{kit.lib_line(corner)}\nv1 a 0 1\nr1 a 0 1k\n"
                      ".control\nop\n.endc\n.end\n")
    ts = []
    for _ in range(repeats):
        t0 = time.time()
        run_deck(deck)
        ts.append(time.time() - t0)
    return statistics.median(ts)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default="inv_1,nand2_1,xor2_1,buf_4,dfrtp_1")
    ap.add_argument("--index", default="5x5")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    d = new_run_dir("liberty-bench")
    load = model_load_seconds(a.corner, d)
    st = {}
    t0 = time.time()
    characterize(a.cells, a.corner, 25, 1.8, d / "bench.lib", index=a.index, jobs=a.jobs,
                 run_dir=d, stats=st, progress=False)
    wall = time.time() - t0
    decks = st["jobs"]
    busy = st["job_seconds"]
    share = decks * load / busy
    print(f"cells {a.cells}  index {a.index}  workers {a.jobs}")
    print(f"arcs (timing decks) {st['arcs']}, decks incl. static {decks}")
    print(f"wall {wall:.1f} s, summed deck time {busy:.1f} s")
    print(f"model load (measured, median of 3) {load:.2f} s per deck")
    print(f"arcs per minute per core: {st['arcs'] / (busy / 60):.2f}")
    print(f"share of deck time loading models: {share * 100:.1f} %, simulating: "
          f"{(1 - share) * 100:.1f} %")
    slow = sorted(st["per_job"].items(), key=lambda kv: -kv[1])[:5]
    print("slowest decks: " + ", ".join(f"{k} {v:.0f}s" for k, v in slow))
    return 0


if __name__ == "__main__":
    sys.exit(main())
