"""Crosstalk and delay figures of a far-end waveform (same code for FDTD and ngspice results)."""
import re
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import HushwireError
from ..liberty.header import thresholds as read_thresholds


def _crossing_times(t, v, level, rising):
    """All times v crosses `level` in the given direction (linear interpolation)."""
    t = np.asarray(t)
    v = np.asarray(v)
    if rising:
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def crossing(t, v, level, rising, after=0.0):
    """First time v crosses `level` in the given direction after `after` (linear interpolation);
    NaN if never."""
    t = np.asarray(t)
    m = t >= after
    x = _crossing_times(t[m], np.asarray(v)[m], level, rising)
    return float(x[0]) if len(x) else float("nan")


def last_crossing(t, v, level, rising):
    """Last crossing in the given direction (the settled one, after any ringing)."""
    x = _crossing_times(t, v, level, rising)
    return float(x[-1]) if len(x) else float("nan")


def trapz(y, t):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def noise(t, v, v_quiet):
    """Peak deviation from the quiet level (signed, the largest magnitude) and noise area
    (integral of |v - v_quiet| dt, V s)."""
    d = np.asarray(v) - v_quiet
    i = int(np.argmax(np.abs(d)))
    return float(d[i]), trapz(np.abs(d), np.asarray(t)), float(t[i])


def waveform_metrics(t, v_far, vdd, case, t_in50, out_rises, thr, i_supply=None):
    """Victim figures. case 'quiet': noise peak/area around the quiet rail. Switching cases:
    50% delay (input threshold crossing of the input pin -> output threshold crossing at the far
    end, last crossing after ringing), far-end slew, and the overshoot beyond the final rail as
    noise peak/area. i_supply: victim driver's pMOS current -> energy drawn from vdd."""
    out = {}
    if case == "quiet":
        pk, area, tpk = noise(t, v_far, 0.0)
        out.update(noise_peak_V=pk, noise_area_Vs=area, noise_peak_time_s=tpk)
    else:
        lvl = thr["output_threshold_pct_rise" if out_rises else "output_threshold_pct_fall"] / 100 * vdd
        tc = last_crossing(t, v_far, lvl, out_rises)
        out["delay_s"] = tc - t_in50
        lo = thr["slew_lower_threshold_pct_rise" if out_rises else "slew_lower_threshold_pct_fall"] / 100
        hi = thr["slew_upper_threshold_pct_rise" if out_rises else "slew_upper_threshold_pct_fall"] / 100
        if out_rises:
            t1, t2 = last_crossing(t, v_far, lo * vdd, True), last_crossing(t, v_far, hi * vdd, True)
        else:
            t1, t2 = last_crossing(t, v_far, hi * vdd, False), last_crossing(t, v_far, lo * vdd, False)
        out["slew_s"] = (t2 - t1) / thr.get("slew_derate_from_library", 1.0)
        final = vdd if out_rises else 0.0
        over = np.asarray(v_far) - final
        over = np.maximum(over, 0.0) if out_rises else np.minimum(over, 0.0)
        i = int(np.argmax(np.abs(over)))
        out.update(noise_peak_V=float(over[i]), noise_area_Vs=trapz(np.abs(over), np.asarray(t)),
                   noise_peak_time_s=float(t[i]))
    if i_supply is not None:
        out["energy_J"] = vdd * trapz(np.asarray(i_supply), np.asarray(t))
    return out


# ------------------------------------------------------------------ Liberty thresholds
_LIB_RE = re.compile(r"__(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)\.lib$")


def kit_liberties(lib="sky130_fd_sc_hd"):
    """[(corner, temp, volt, path)] of the kit's Liberty files (ccsnoise variants skipped)."""
    folder = kit.cell_liberty("tt_025C_1v80", lib).parent
    out = []
    for p in sorted(Path(folder).glob(f"{lib}__*.lib")):
        m = _LIB_RE.search(p.name)
        if not m:
            continue
        c, neg, t, v1, v2 = m.groups()
        out.append((c, -float(t) if neg else float(t), float(f"{v1}.{v2}"), p))
    return out


def liberty_for(corner, temp, vdd=1.8, lib="sky130_fd_sc_hd"):
    """The kit Liberty whose header gives the thresholds for (corner, temp): same corner, the
    supply nearest vdd, the nearest temperature. Returns (path, note); note says when it is
    not an exact match (other temperature, or another corner because the kit has none)."""
    libs = kit_liberties(lib)
    if not libs:
        raise HushwireError(f"no kit Liberty files found for {lib}")
    same = [x for x in libs if x[0] == corner]
    note = []
    if not same:
        same = [x for x in libs if x[0] == "tt"]
        note.append(f"kit has no {corner} Liberty; thresholds from a tt header")
    best = min(same, key=lambda x: (abs(x[2] - vdd), abs(x[1] - temp)))
    if best[1] != temp:
        note.append(f"no kit {best[0]} Liberty at {temp:g} C; thresholds from the nearest, "
                    f"{best[3].name} ({best[1]:g} C)")
    return best[3], "; ".join(note)


def thresholds_for(corner, temp, vdd=1.8):
    path, note = liberty_for(corner, temp, vdd)
    thr = read_thresholds(path)
    return thr, str(path), note
