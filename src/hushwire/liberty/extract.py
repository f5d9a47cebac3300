"""Layout-extracted cell netlists: Magic extracts a kit cell's layout with parasitic capacitance.

The kit's plain netlists (libs.ref/<lib>/spice) hold transistors only: no wiring capacitance and no
diffusion area/perimeter (so no junction capacitance). Here Magic (batch, the kit's magicrc) loads
the kit's cell layout ``libs.ref/<lib>/mag/<cell>.mag``, runs ``extract all`` and
``ext2spice cthresh 0`` (every coupling and substrate capacitance kept; resistance NOT extracted:
extresist is not run) in the run folder. The subckt written keeps the plain netlist's port order;
devices keep the kit's model names with w/l/ad/as/pd/ps in the kit's scaled units (um, with the
models' ``.option scale=1u``). Before use, the extracted devices are checked against the plain
netlist (same model, W, L and terminal nets per device): a mismatch is an error naming the cell.
"""
import os
import re
import subprocess
from collections import Counter
from importlib import resources
from pathlib import Path

from .. import kit
from ..errors import HushwireError
from ..fsio import atomic_write_text
from ..kitcells import spice_number
from . import cells as cellmod

MAGIC = os.environ.get("HUSHWIRE_MAGIC", "magic")


def mag_path(cell):
    name = cellmod.full_name(cell)
    p = kit.pdk_root() / "libs.ref" / cellmod.LIB / "mag" / f"{name}.mag"
    if not p.is_file():
        raise HushwireError(f"cell '{cellmod.short_name(cell)}': no layout {p}")
    return p


def _template():
    p = resources.files("hushwire.liberty").joinpath("templates", "extract_cell.tcl")
    return Path(str(p)).read_text()


def split_subckt(text, name):
    """(ports, device lines, cap lines [(a, b, farad)]) of the first .subckt `name` in text."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s([^\n]*)\n(.*?)^\.ends", text,
                  re.M | re.S | re.I)
    if not m:
        raise HushwireError(f"extracted netlist: no .subckt {name}")
    ports = m.group(1).split()
    devs, caps = [], []
    for ln in m.group(2).splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        kind = tok[0][0].upper()
        if kind == "X":
            devs.append(s)
        elif kind == "C" and len(tok) == 4:
            caps.append((tok[1], tok[2], spice_number(tok[3])))
        else:
            raise HushwireError(f"extracted netlist of {name}: line not understood: '{s}'")
    return ports, devs, caps


def _signature(t):
    # source and drain are interchangeable; W/L rounded to 1 nm
    return (t.model, t.g, tuple(sorted((t.d, t.s))), t.b, round(t.w, 3), round(t.l, 3))


def device_mismatch(plain_trs, ext_trs):
    """Devices present in one netlist and not the other, as readable strings (empty: match).
    Each device is compared by model, gate net, drain/source nets (unordered), bulk net, W, L."""
    a = Counter(_signature(t) for t in plain_trs)
    b = Counter(_signature(t) for t in ext_trs)
    out = [f"only in plain: {k} x{n}" for k, n in (a - b).items()]
    out += [f"only in extracted: {k} x{n}" for k, n in (b - a).items()]
    return out


def net_caps(caps):
    """Total parasitic capacitance (F) attached to each net (coupling counted on both nets)."""
    tot = Counter()
    for a, b, c in caps:
        tot[a] += c
        tot[b] += c
    return dict(tot)


def extract_cell(cell, run_dir, timeout=120):
    """Extract one cell in `run_dir`. Returns (subckt text with the plain port order, caps list).

    Errors (one line, naming the cell): no layout, Magic fails or writes nothing, ports differ
    from the plain netlist's, devices differ from the plain netlist's."""
    c = cell if isinstance(cell, cellmod.Cell) else cellmod.load_cell(cell)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    mag = mag_path(c.name)
    out = run_dir / f"{c.name}.ext.spice"
    out.unlink(missing_ok=True)
    text = _template().replace("@MAG@", str(mag)).replace("@OUT@", out.name)
    if re.search(r"@[A-Z]+@", text):
        raise HushwireError("extract_cell.tcl template: unfilled placeholder")
    script = run_dir / f"{c.name}.extract.tcl"
    atomic_write_text(script, text)
    cmd = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name]
    try:
        proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise HushwireError("magic not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise HushwireError(f"cell {c.short}: magic timed out after {timeout} s ({script})") \
            from None
    log = run_dir / f"{c.name}.magic.log"
    log.write_text(proc.stdout + "\n" + proc.stderr)
    if not out.is_file():
        raise HushwireError(f"cell {c.short}: magic wrote no {out.name} "
                            f"(exit {proc.returncode}, log {log})")
    raw = out.read_text()
    if re.search(r"^\s*\.option", raw, re.M | re.I):
        raise HushwireError(f"cell {c.short}: extracted netlist {out} sets .option "
                            "(would override the models' scale)")
    ports, devs, caps = split_subckt(raw, c.name)
    if sorted(ports) != sorted(c.ports):
        raise HushwireError(f"cell {c.short}: extracted ports {ports} differ from the plain "
                            f"netlist's {c.ports} ({out})")
    _, ext_trs = cellmod.parse_subckt(f".subckt {c.name} {' '.join(ports)}\n"
                                      + "\n".join(devs), c.name)
    bad = device_mismatch(c.transistors, ext_trs)
    if bad:
        raise HushwireError(f"cell {c.short}: extracted devices differ from the plain netlist "
                            f"({len(bad)} differences, first: {bad[0]}; {out})")
    body = "\n".join(devs + [f"C{k} {a} {b} {v:.6g}" for k, (a, b, v) in enumerate(caps)])
    sub = (f"* {c.name}: extracted by hushwire from {mag} with Magic "
           f"(ext2spice cthresh 0; capacitance only, no resistance)\n"
           f".subckt {c.name} {' '.join(c.ports)}\n{body}\n.ends\n")
    return sub, caps


def extracted_netlists(cells, run_dir):
    """{short name: path of the extracted subckt file} for Cell objects, written in run_dir."""
    run_dir = Path(run_dir)
    out = {}
    for c in cells:
        sub, _ = extract_cell(c, run_dir)
        p = run_dir / f"{c.name}.sp"
        atomic_write_text(p, sub)
        out[c.short] = p
    return out
