"""Independent references on the machine, read (never copied) to compare hushwire's extraction with.

* the kit's tech LEF (sky130_fd_sc_hd__nom.tlef): RESISTANCE RPERSQ, WIDTH, THICKNESS per layer;
* the OpenROAD flow's sky130hd platform: ``setRC.tcl`` (set_layer_rc: per-layer wire R in kohm/um and
  C in pF/um, correlated on routed designs) and ``rcx_patterns.rules`` (OpenRCX pattern tables:
  "Metal k OVER 0" rows ``dist Cc fringe res`` per um; Metal 1 = li1 ... Metal 6 = met5).
"""
import functools
import os
import re
from pathlib import Path

from .. import kit
from ..errors import HushwireError

RCX_METAL = {"li1": 1, "met1": 2, "met2": 3, "met3": 4, "met4": 5, "met5": 6}


def tech_lef():
    p = kit.pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not p.is_file():
        raise HushwireError(f"tech LEF not found: {p}")
    return p


@functools.lru_cache(maxsize=None)
def lef_layers():
    out, cur = {}, None
    for ln in tech_lef().read_text().splitlines():
        s = ln.split("#", 1)[0].strip()
        m = re.match(r"LAYER\s+(\S+)\s*$", s)
        if m:
            cur = m.group(1)
            out.setdefault(cur, {})
            continue
        if cur is None:
            continue
        if re.match(rf"END\s+{re.escape(cur)}\b", s):
            cur = None
            continue
        for key, pat in (("rpersq", r"RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)"), ("width", r"^WIDTH\s+([\d.]+)"),
                         ("thickness", r"THICKNESS\s+([\d.]+)")):
            m = re.match(pat, s)
            if m and key not in out[cur]:
                out[cur][key] = float(m.group(1))
    return out


def orfs_platform():
    cands = [os.environ.get("HUSHWIRE_ORFS_PLATFORM", ""),
             os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "sky130hd"),
             "/opt/orfs/flow/platforms/sky130hd", "/OpenROAD-flow-scripts/flow/platforms/sky130hd"]
    for c in cands:
        if c and Path(c, "setRC.tcl").is_file():
            return Path(c)
    raise HushwireError("OpenROAD flow sky130hd platform not found (set HUSHWIRE_ORFS_PLATFORM)")


@functools.lru_cache(maxsize=None)
def setrc():
    """layer -> {'R_ohm_per_m', 'C_F_per_m'} from setRC.tcl (units: kohm/um, pF/um)."""
    out = {}
    for ln in (orfs_platform() / "setRC.tcl").read_text().splitlines():
        m = re.match(r"\s*set_layer_rc\s+-layer\s+(\S+)\s+-capacitance\s+(\S+)\s+-resistance\s+(\S+)", ln)
        if m:
            out[m.group(1)] = {"C_F_per_m": float(m.group(2)) * 1e-12 / 1e-6,
                               "R_ohm_per_m": float(m.group(3)) * 1e3 / 1e-6}
    return out


@functools.lru_cache(maxsize=None)
def rcx_over0(layer):
    """(width_um, rows[(dist_um, Cc_F_per_m, fringe_F_per_m)]) of 'Metal k OVER 0' (pF/um)."""
    path = orfs_platform() / "rcx_patterns.rules"
    k = RCX_METAL[layer]
    lines = path.read_text().splitlines()
    for i, ln in enumerate(lines):
        if ln.strip() == f"Metal {k} OVER 0":
            m = re.match(r"DIST count (\d+) width ([\d.]+)", lines[i + 1].strip())
            cnt, w = int(m.group(1)), float(m.group(2))
            rows = []
            for r in lines[i + 2:i + 2 + cnt]:
                d, cc, fr = (float(x) for x in r.split()[:3])
                rows.append((d, cc * 1e-6, fr * 1e-6))
            return w, rows
    raise HushwireError(f"{path}: no 'Metal {k} OVER 0' table")


def rcx_at(layer, space_um):
    """Cc and fringe (F/m) of the OpenRCX pattern at exactly this spacing (None if not tabulated)."""
    w, rows = rcx_over0(layer)
    for d, cc, fr in rows:
        if abs(d - space_um) < 1e-6:
            return {"width_um": w, "dist_um": d, "Cc_F_per_m": cc, "fringe_F_per_m": fr}
    return None
