"""Magic: what the kit's tech file says about each routing layer, batch runs, `.ext` reading.

Everything here is read from the kit (``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``): design
rules from the ``drc`` section (by rule name, e.g. ``met2.1`` width / ``met2.2`` spacing), layer
heights and thicknesses from the ``extract`` section's ``height`` lines, sheet resistance and
resistance-class order from its ``resist`` lines (nominal variant), capacitance coefficients from its
``defaultsidewall`` / ``defaultareacap`` / ``defaultperimeter`` lines.
"""
import functools
import math
import os
import re
import subprocess
import time
from importlib import resources
from pathlib import Path

from .. import kit
from ..errors import HushwireError
from ..fsio import atomic_write_text

MAGIC = os.environ.get("HUSHWIRE_MAGIC", "magic")

# hushwire layer name -> (Magic paint type, Magic type group in the extract section, plane,
#                        DRC rule prefix)
LAYERS = {
    "li1": ("locali", "allli", "locali", "li"),
    "met1": ("metal1", "allm1", "metal1", "met1"),
    "met2": ("metal2", "allm2", "metal2", "met2"),
    "met3": ("metal3", "allm3", "metal3", "met3"),
    "met4": ("metal4", "allm4", "metal4", "met4"),
    "met5": ("metal5", "allm5", "metal5", "met5"),
}
# DRC rule numbers for width / spacing per prefix (sky130 rule deck naming)
_RULE_NO = {"li": ("li.1", "li.3")}


def magic_dir():
    return kit.pdk_root() / "libs.tech" / "magic"


def tech_path():
    p = magic_dir() / f"{kit.PROCESS}.tech"
    if not p.is_file():
        raise HushwireError(f"Magic tech file not found: {p}")
    return p


def magicrc_path():
    p = magic_dir() / f"{kit.PROCESS}.magicrc"
    if not p.is_file():
        raise HushwireError(f"Magic rc file not found: {p}")
    return p


def check_layer(layer):
    if layer not in LAYERS:
        raise HushwireError(f"--layer {layer!r}: unknown layer (known: {', '.join(LAYERS)})")


def _sections(text):
    """Top-level sections of a Magic tech file: name -> list of (lineno, line) without comments."""
    out, cur = {}, None
    lines = text.splitlines()
    # join backslash continuations
    joined, buf, start = [], "", 0
    for i, ln in enumerate(lines):
        if not buf:
            start = i + 1
        if ln.rstrip().endswith("\\"):
            buf += ln.rstrip()[:-1] + " "
            continue
        joined.append((start, buf + ln))
        buf = ""
    for no, ln in joined:
        s = ln.split("#", 1)[0].strip() if not ln.lstrip().startswith("#") else ""
        if not s:
            continue
        if cur is None:
            cur = s.split()[0]
            out.setdefault(cur, [])
            continue
        if s == "end":
            cur = None
            continue
        out[cur].append((no, s))
    return out


@functools.lru_cache(maxsize=None)
def tech_info():
    """Layer data read from the Magic tech file, per hushwire layer name (um, ohm/sq, aF/um...)."""
    path = tech_path()
    secs = _sections(path.read_text(errors="replace"))
    # lambda in um: cifoutput 'scalefactor N nanometers'
    lam_um = None
    for _, s in secs.get("cifoutput", []):
        m = re.match(r"scalefactor\s+(\d+)\s+nanometers", s)
        if m:
            lam_um = int(m.group(1)) / 1000.0
            break
    if lam_um is None:
        raise HushwireError(f"{path}: no cifoutput 'scalefactor ... nanometers' line")
    # DRC section: first style's scalefactor; rules by name
    drc_scale, rules = None, {}
    for no, s in secs.get("drc", []):
        m = re.match(r"scalefactor\s+(\d+)", s)
        if m and drc_scale is None:
            drc_scale = int(m.group(1))
        m = re.match(r"(width|spacing)\s+(\S+)\s+(?:(\S+)\s+)?(\d+)\s+.*\"[^\"]*\((\S+?)\)\s*\"", s)
        if m:
            kind, val, rule = m.group(1), int(m.group(4)), m.group(5)
            rules.setdefault(rule, (kind, val, no))
    if drc_scale is None:
        raise HushwireError(f"{path}: drc section has no scalefactor")
    ext = secs.get("extract", [])
    heights, resist_order, resist_val, cap = {}, [], {}, {}
    in_nominal_res, seen_res_block = False, False
    variant = "*"
    for no, s in ext:
        tok = s.split()
        if tok[0] == "variants":
            variant = " ".join(tok[1:])
            continue
        if tok[0] == "height":
            heights[tok[1]] = (float(tok[2]), float(tok[3]))
        elif tok[0] == "resist" and "()" in variant:
            m = re.match(r"resist\s+\(?([^)\s]+)\)?/(\S+)\s+(\d+)", s)
            if m:
                resist_order.append(m.group(1))
                resist_val[m.group(1)] = int(m.group(3))
        elif tok[0].startswith("default") and "()" in variant:
            key = (tok[0], tok[1])
            cap.setdefault(key, [float(x) for x in tok[3:] if re.match(r"^[-+0-9.eE]+$", x)])
    out = {}
    for name, (paint, group, plane, prefix) in LAYERS.items():
        wno, sno = _RULE_NO.get(prefix, (f"{prefix}.1", f"{prefix}.2"))
        try:
            w = rules[wno][1] / drc_scale * lam_um
            sp = rules[sno][1] / drc_scale * lam_um
        except KeyError as e:
            raise HushwireError(f"{path}: DRC rule {e.args[0]} not found") from None
        if group not in heights or group not in resist_val:
            raise HushwireError(f"{path}: no height/resist line for {group}")
        sw = cap.get(("defaultsidewall", group), [])
        out[name] = {
            "magic_type": paint, "group": group, "plane": plane,
            "min_width_um": round(w, 6), "min_space_um": round(sp, 6),
            "width_rule": wno, "space_rule": sno,
            "bottom_um": heights[group][0], "thickness_um": heights[group][1],
            "sheet_res_ohm_sq": resist_val[group] / 1000.0,
            "resist_class": resist_order.index(group),
            "sidewall_aF_um": sw[0] if sw else None,
            "sidewall_offset_um": sw[1] if len(sw) > 1 else 0.0,
            "areacap_aF_um2": (cap.get(("defaultareacap", group)) or [None])[0],
            "perimeter_aF_um": (cap.get(("defaultperimeter", group)) or [None])[0],
        }
    return {"path": str(path), "lambda_um": lam_um, "drc_scale": drc_scale,
            "resist_classes": [resist_val[g] for g in resist_order], "layers": out}


def layer_info(layer):
    check_layer(layer)
    return tech_info()["layers"][layer]


def _tcl_template():
    p = resources.files("hushwire.wire").joinpath("templates", "wires.tcl")
    return Path(str(p)).read_text()


def run_wires(run_dir, layer, names, ylo, yhi, lengths, tags, timeout=300):
    """Draw the wires (names, y extents in um) at each length (um) in one Magic session and extract
    every cell. Returns {tag: ExtFile}."""
    info = layer_info(layer)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text = _tcl_template()
    subs = {"LAYER": info["magic_type"], "NAMES": " ".join(names),
            "YLO": " ".join(f"{y:.4f}" for y in ylo), "YHI": " ".join(f"{y:.4f}" for y in yhi),
            "TAGS": " ".join(tags), "LENGTHS": " ".join(f"{x:.4f}" for x in lengths)}
    for k, v in subs.items():
        text = text.replace(f"@{k}@", v)
    if re.search(r"@[A-Z]+@", text):
        raise HushwireError("wires.tcl template: unfilled placeholder")
    script = run_dir / "wires.tcl"
    atomic_write_text(script, text)
    for t in tags:
        for suf in (".ext", ".mag", ".spice"):
            (run_dir / f"wires_{t}{suf}").unlink(missing_ok=True)
    cmd = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(magicrc_path()), str(script.name)]
    env = dict(os.environ)
    t0 = time.time()
    try:
        proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError:
        raise HushwireError("magic not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise HushwireError(f"magic timed out after {timeout} s on {script}") from None
    log = run_dir / "magic.log"
    log.write_text(proc.stdout + "\n" + proc.stderr)
    res = {}
    for t in tags:
        p = run_dir / f"wires_{t}.ext"
        if not p.is_file():
            raise HushwireError(f"magic wrote no {p.name} (exit {proc.returncode}, log {log})")
        res[t] = read_ext(p)
    res["_seconds"] = time.time() - t0
    return res


class ExtFile:
    """What hushwire reads from one .ext file: node R/C and per-class area/perimeter, caps."""

    def __init__(self, path, scale, rclasses, nodes, caps):
        self.path, self.scale, self.rclasses, self.nodes, self.caps = path, scale, rclasses, nodes, caps

    def node_area_perim_um(self, name, rclass):
        """(area um^2, perimeter um) of a node in one resistance class."""
        a, p = self.nodes[name]["ap"][rclass]
        lu = self.scale["lscale"] * 1e-8  # lscale is in 1e-8 um (centi-nanometres... see read_ext)
        return a * lu * lu, p * lu

    def coupling(self, a, b):
        return self.caps.get(tuple(sorted((a, b))), 0.0)


def read_ext(path):
    """Read a Magic .ext file.

    Header: ``scale rscale cscale lscale``: caps are in aF*cscale; lengths in internal units of
    lscale centimicrons/100 (i.e. lscale*1e-8 um, checked against the drawn geometry by the caller).
    ``node name R C x y type a1 p1 ... aN pN``: C to substrate (aF*cscale), ai/pi area and perimeter in
    resistance class i. ``cap n1 n2 C``: coupling (aF*cscale)."""
    path = Path(path)
    scale, rclasses, nodes, caps = None, None, {}, {}
    for ln in path.read_text().splitlines():
        tok = ln.split()
        if not tok:
            continue
        if tok[0] == "scale":
            scale = {"rscale": float(tok[1]), "cscale": float(tok[2]), "lscale": float(tok[3])}
        elif tok[0] == "resistclasses":
            rclasses = [int(x) for x in tok[1:]]
        elif tok[0] == "node":
            name = tok[1].strip('"')
            vals = [float(x) for x in tok[7:]]
            nodes[name] = {"R": float(tok[2]), "C": float(tok[3]) * (scale["cscale"] if scale else 1),
                           "type": tok[6],
                           "ap": [(vals[2 * i], vals[2 * i + 1]) for i in range(len(vals) // 2)]}
        elif tok[0] == "cap":
            a, b = tok[1].strip('"'), tok[2].strip('"')
            caps[tuple(sorted((a, b)))] = caps.get(tuple(sorted((a, b))), 0.0) + \
                float(tok[3]) * (scale["cscale"] if scale else 1)
    if scale is None or rclasses is None:
        raise HushwireError(f"{path}: not a Magic .ext file (no scale/resistclasses line)")
    return ExtFile(path, scale, rclasses, nodes, caps)


def bar_resistance(area_um2, perim_um, rsq):
    """Resistance of a rectangle known only by area A and perimeter P (the .ext node data):
    L and W are the roots of t^2 - (P/2) t + A = 0 (L >= W) and R = rsq * L / W."""
    half = perim_um / 2.0
    disc = half * half - 4.0 * area_um2
    if disc < 0:
        raise HushwireError(f"area {area_um2} / perimeter {perim_um} is not a rectangle")
    L = (half + math.sqrt(disc)) / 2.0
    W = (half - math.sqrt(disc)) / 2.0
    return rsq * L / W, L, W
