"""Wall time of one `hushwire rlc` call (two Magic extractions), target < 5 s.

    python bench/rlc_time.py [layer] [repeats]
"""
import subprocess
import sys
import tempfile
import time

TARGET_S = 5.0


def main(layer="met2", repeats=3):
    times = []
    with tempfile.TemporaryDirectory() as td:
        for k in range(int(repeats)):
            t0 = time.perf_counter()
            subprocess.run(["hushwire", "rlc", "--layer", layer, "--pitch", "min", "--lines", "3",
                            "-o", f"{td}/r{k}.json"], check=True, capture_output=True,
                           env={**__import__("os").environ, "HUSHWIRE_RUNS": td})
            times.append(time.perf_counter() - t0)
            print(f"run {k}: {times[-1]:.2f} s", file=sys.stderr)
    best, worst = min(times), max(times)
    print(f"hushwire rlc --layer {layer} --lines 3: best {best:.2f} s, worst {worst:.2f} s; "
          f"target {TARGET_S:g} s -> worst/target = {worst / TARGET_S:.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
