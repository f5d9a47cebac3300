"""One expensive computation per test session, shared between xdist workers through a file lock
and a pickle in the run root (tests/conftest.py points the run root at a temporary folder)."""
import fcntl
import os
import pickle
from pathlib import Path

from hushwire.fsio import run_root


def once(tag, name, compute):
    """compute(run_dir) the first time (tag, name) is asked for in this run root; later calls,
    from any worker, read its pickled result."""
    d = Path(run_root()) / tag
    d.mkdir(parents=True, exist_ok=True)
    pkl = d / f"{name}.pkl"
    with open(d / f"{name}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if pkl.is_file():
            return pickle.loads(pkl.read_bytes())
        r = compute(d / name)
        tmp = pkl.with_suffix(".tmp")
        tmp.write_bytes(pickle.dumps(r))
        os.replace(tmp, pkl)
        return r
