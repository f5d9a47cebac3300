"""Write reports/device_fit.md (+ one residual PNG): fit quality of 6 devices x 5 corners x
(-40, 25, 125, 150 C), held-out 85/140 C, corner labels, level-6 playback, planted fault, time.

    python bench/device_report.py      # ~1 min on 8 idle cores
"""
import os
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")

from hushwire.device.report import build  # noqa: E402

if __name__ == "__main__":
    build(*(sys.argv[1:2] or []))
