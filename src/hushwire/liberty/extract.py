"""Layout-extracted cell netlists: Magic extracts a kit cell's layout with parasitic capacitance.

The kit's plain netlists (libs.ref/<lib>/spice) hold transistors only: no wiring capacitance and no
diffusion area/perimeter (so no junction capacitance). Here Magic (batch, the kit's magicrc) loads
the kit's cell layout ``libs.ref/<lib>/mag/<cell>.mag``, runs ``extract all`` and
``ext2spice cthresh 0`` (every coupling and substrate capacitance kept; resistance NOT extracted:
extresist is not run) in the run folder. The subckt written keeps the plain netlist's port order;
devices keep the kit's model names with w/l/ad/as/pd/ps in the kit's scaled units (um, with the
models' ``.option scale=1u``). Before use, the extracted devices are checked against the plain
netlist (same model, W, L and terminal nets per device): a mismatch is an error naming the cell.

R+C variant (``extract_cell_rc``, ``--netlist extracted-rc``; templates/extract_cell_rc.tcl): the
same Magic extraction is written once capacitance-only and once after ``ext2sim`` + ``extresist
all`` with ``ext2spice extresist on``, ``rthresh 0``. extresist splits every signal net into
sub-nodes (``X.t3`` at a device terminal, ``X.n7`` inside the wiring; an internal net
``a_27_47#`` becomes ``a_27_47.*``) joined by resistors of wiring, poly and contacts. hushwire keeps
  * the resistor network and the devices on their sub-nodes. For the device check every terminal
    is mapped back to its parent net (suffix ``.t<k>``/``.n<k>`` removed; ``#`` restored where the
    plain net has it) and compared with the plain netlist as above;
  * NOT the well resistances: nets that are only device bulks (VPB, VNB) are collapsed to their
    port node (the body is tied by tap cells outside the cell; Magic's well resistance from the
    cell's label point is not a property of the cell);
  * NOT Magic's capacitors of the R+C file (extresist turns coupling into substrate capacitance at
    both ends and keeps some couplings too: buf_8 12.1 fF total vs 7.0 fF capacitance-only).
    Instead each capacitor of the capacitance-only extraction between nets N and M is split in
    halves: half over N's sub-nodes in proportion to extresist's sub-node capacitance (the
    ``rnode`` weights of the .res.ext file), each piece tied to the nearest sub-node of M by
    layout position, and the other half the same way from M's side. Per-net and coupling totals
    therefore equal the capacitance-only netlist; only the resistance is added.
Each net's resistor network must connect all its sub-nodes and every port must be a node of the
netlist, otherwise the cell is refused.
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


def _template(name="extract_cell.tcl"):
    p = resources.files("hushwire.liberty").joinpath("templates", name)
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


def extracted_netlists(cells, run_dir, rc=False):
    """{short name: path of the extracted subckt file} for Cell objects, written in run_dir.
    `rc`: with the extresist resistor network (extract_cell_rc) instead of capacitance only."""
    run_dir = Path(run_dir)
    out = {}
    for c in cells:
        sub, _ = (extract_cell_rc if rc else extract_cell)(c, run_dir)
        p = run_dir / f"{c.name}.sp"
        atomic_write_text(p, sub)
        out[c.short] = p
    return out


# ---------------------------------------------------------------------------------------------
# R+C extraction (extresist)

RC_TOLERANCE = 1      # extresist tolerance; at 1 every net of the sample cells is extracted
_SUFFIX = re.compile(r"\.[tn]\d+$")


def _run_magic(script, run_dir, label, timeout):
    """Run Magic on `script` (in run_dir); returns the log path. Errors name `label`."""
    cmd = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name]
    try:
        proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise HushwireError("magic not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise HushwireError(f"{label}: magic timed out after {timeout} s ({script})") from None
    log = run_dir / f"{script.stem}.magic.log"
    log.write_text(proc.stdout + "\n" + proc.stderr)
    return proc, log


def split_subckt_rc(text, name):
    """(ports, device lines, resistors [(a, b, ohm)], caps [(a, b, farad)]) of .subckt `name`."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s([^\n]*)\n(.*?)^\.ends", text,
                  re.M | re.S | re.I)
    if not m:
        raise HushwireError(f"extracted R+C netlist: no .subckt {name}")
    devs, res, caps = [], [], []
    for ln in m.group(2).splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        kind = tok[0][0].upper()
        if kind == "X":
            devs.append(s)
        elif kind == "R" and len(tok) == 4:
            res.append((tok[1], tok[2], spice_number(tok[3])))
        elif kind == "C" and len(tok) == 4:
            caps.append((tok[1], tok[2], spice_number(tok[3])))
        else:
            raise HushwireError(f"extracted R+C netlist of {name}: line not understood: '{s}'")
    return m.group(1).split(), devs, res, caps


def read_rnodes(path):
    """{node: [capacitance aF, x, y]} from extresist's .res.ext ``rnode`` lines (a name given
    more than once, e.g. a port with several labels: capacitances summed, first position)."""
    out = {}
    for ln in Path(path).read_text().splitlines():
        if not ln.startswith("rnode "):
            continue
        tok = ln.split()
        name = tok[1].strip('"')
        cap, x, y = float(tok[3]), float(tok[4]), float(tok[5])
        if name in out:
            out[name][0] += cap
        else:
            out[name] = [cap, x, y]
    return out


def parent_net(node, nets):
    """The net a sub-node of extresist belongs to: ``X.t3`` -> ``X``, ``a_27_47.n2`` ->
    ``a_27_47#`` when `nets` (the capacitance-only / plain net names) has the ``#`` form."""
    base = _SUFFIX.sub("", node)
    if base in nets:
        return base
    if base + "#" in nets:
        return base + "#"
    return base


def _map_device_line(line, fn):
    tok = line.split()
    return " ".join([tok[0]] + [fn(t) for t in tok[1:5]] + tok[5:])


def _connected_groups(nodes, res):
    parent = {n: n for n in nodes}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for a, b, _ in res:
        if a in parent and b in parent:
            parent[find(a)] = find(b)
    return len({find(n) for n in nodes})


def distribute_caps(caps, groups, coords):
    """Re-attach capacitance-only caps [(net a, net b, F)] to R+C sub-nodes.

    `groups`: {net: {node: weight}} (weights need not sum to 1; all zero -> equal weights);
    `coords`: {node: (x, y)} where known. Each cap is split in halves, one per end: that end's
    half is spread over its net's nodes by weight, each piece tied to the nearest node of the other
    net (by position; no position: the other net's heaviest node). Returns [(node a, node b, F)]
    with equal pairs merged; the sum per net pair equals the input."""
    def norm(net):
        g = groups.get(net) or {net: 1.0}
        tot = sum(g.values())
        return {n: (w / tot if tot > 0 else 1.0 / len(g)) for n, w in g.items()}

    def nearest(node, net):
        g = groups.get(net) or {net: 1.0}
        if node in coords:
            cand = [n for n in g if n in coords]
            if cand:
                x, y = coords[node]
                return min(cand, key=lambda n: ((coords[n][0] - x) ** 2 + (coords[n][1] - y) ** 2,
                                                n))
        return max(g, key=lambda n: (g[n], n))

    out = Counter()
    for a, b, c in caps:
        for near, far in ((a, b), (b, a)):
            for n, w in norm(near).items():
                m = nearest(n, far)
                out[tuple(sorted((n, m)))] += 0.5 * c * w
    return [(a, b, c) for (a, b), c in sorted(out.items()) if a != b]


def extract_mag_rc(mag, name, run_dir, timeout=120, tolerance=RC_TOLERANCE):
    """Magic R+C extraction of one layout (.mag) in run_dir: returns dict with the
    capacitance-only netlist text ``c_text``, the R+C netlist text ``rc_text`` and the .res.ext
    path ``res_ext``. Errors name the layout and the script/log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cout, rcout = run_dir / f"{name}.ext.spice", run_dir / f"{name}.rc.spice"
    for f in (cout, rcout, run_dir / f"{name}.res.ext"):
        f.unlink(missing_ok=True)
    text = (_template("extract_cell_rc.tcl").replace("@MAG@", str(mag))
            .replace("@COUT@", cout.name).replace("@RCOUT@", rcout.name)
            .replace("@TOL@", f"{tolerance:g}"))
    if re.search(r"@[A-Z]+@", text):
        raise HushwireError("extract_cell_rc.tcl template: unfilled placeholder")
    script = run_dir / f"{name}.extract_rc.tcl"
    atomic_write_text(script, text)
    proc, log = _run_magic(script, run_dir, f"layout {mag}", timeout)
    for f in (cout, rcout, run_dir / f"{name}.res.ext"):
        if not f.is_file():
            tail = (proc.stderr.strip().splitlines() or proc.stdout.strip().splitlines()
                    or [""])[-1]
            raise HushwireError(f"layout {mag}: magic wrote no {f.name} (exit {proc.returncode}, "
                                f"script {script}, log {log}: {tail})")
    return dict(c_text=cout.read_text(), rc_text=rcout.read_text(),
                res_ext=run_dir / f"{name}.res.ext", c_path=cout, rc_path=rcout)


def extract_cell_rc(cell, run_dir, timeout=120, well_r=False):
    """Extract one cell with resistance in `run_dir` (see the module docstring).

    Returns (subckt text with the plain port order, info) where info holds ``res`` [(a, b, ohm)]
    (the kept resistors), ``caps`` (the capacitance-only caps [(net, net, F)]) and ``node_caps``
    (the re-attached caps [(node, node, F)]). Errors (one line, naming the cell): no layout,
    Magic fails, ports or devices differ from the plain netlist's (terminals mapped to their parent
    nets), a port absent from the R+C netlist, a net whose resistors do not connect its
    sub-nodes. `well_r`: keep Magic's well (bulk-only net) resistors instead of collapsing those
    nets to their port (a diagnostic; not used by --netlist extracted-rc)."""
    c = cell if isinstance(cell, cellmod.Cell) else cellmod.load_cell(cell)
    mag = mag_path(c.name)
    r = extract_mag_rc(mag, c.name, run_dir, timeout)
    for key in ("c_text", "rc_text"):
        if re.search(r"^\s*\.option", r[key], re.M | re.I):
            raise HushwireError(f"cell {c.short}: extracted netlist in {run_dir} sets .option "
                                "(would override the models' scale)")
    where = r["rc_path"]
    _, _, caps = split_subckt(r["c_text"], c.name)
    ports, devs, res, _magic_caps = split_subckt_rc(r["rc_text"], c.name)
    if sorted(ports) != sorted(c.ports):
        raise HushwireError(f"cell {c.short}: extracted ports {ports} differ from the plain "
                            f"netlist's {c.ports} ({where})")
    nets = set(c.ports) | {x for t in c.transistors for x in (t.d, t.g, t.s, t.b)}
    nets |= {x for a, b, _ in caps for x in (a, b)}
    par = lambda n: parent_net(n, nets)   # noqa: E731
    # device check with every terminal mapped back to its parent net
    mapped = [_map_device_line(d, par) for d in devs]
    _, ext_trs = cellmod.parse_subckt(f".subckt {c.name} {' '.join(ports)}\n"
                                      + "\n".join(mapped), c.name)
    bad = device_mismatch(c.transistors, ext_trs)
    if bad:
        raise HushwireError(f"cell {c.short}: R+C extracted devices differ from the plain netlist "
                            f"({len(bad)} differences, first: {bad[0]}; {where})")
    unknown = sorted({par(n) for a, b, _ in res for n in (a, b)} - nets)
    if unknown:
        raise HushwireError(f"cell {c.short}: R+C netlist has nets {unknown[:3]} unknown to the "
                            f"capacitance-only extraction ({where})")
    # wells: nets that are only bulks are collapsed onto their port node
    signal = {x for t in c.transistors for x in (t.d, t.g, t.s)}
    wells = set() if well_r else {t.b for t in c.transistors} - signal
    node = lambda n: par(n) if par(n) in wells else n   # noqa: E731
    devs = [_map_device_line(d, node) for d in devs]
    res = [(node(a), node(b), v) for a, b, v in res if par(a) not in wells or par(b) not in wells]
    # sub-nodes per net and their extresist weights
    rn = read_rnodes(r["res_ext"])
    allnodes = {node(x) for d in devs for x in d.split()[1:5]} | {x for a, b, _ in res
                                                                   for x in (a, b)}
    missing = [p for p in c.ports if p not in allnodes and p not in wells]
    if missing:
        raise HushwireError(f"cell {c.short}: ports {missing} are not connected in the R+C "
                            f"netlist ({where})")
    groups = {}
    for n in allnodes | set(c.ports):
        groups.setdefault(par(n), {})[n] = rn[n][0] if n in rn else 0.0
    for net, g in groups.items():
        if len(g) > 1 and _connected_groups(list(g), res) != 1:
            raise HushwireError(f"cell {c.short}: resistors of net {net} do not connect its "
                                f"{len(g)} sub-nodes ({where})")
    coords = {n: (v[1], v[2]) for n, v in rn.items()}
    node_caps = distribute_caps(caps, groups, coords)
    body = "\n".join(devs + [f"R{k} {a} {b} {v:.6g}" for k, (a, b, v) in enumerate(res)]
                     + [f"C{k} {a} {b} {v:.6g}" for k, (a, b, v) in enumerate(node_caps)])
    sub = (f"* {c.name}: extracted by hushwire from {mag} with Magic (extresist tolerance "
           f"{RC_TOLERANCE}, rthresh 0: {len(res)} resistors; capacitors of the "
           f"capacitance-only extraction re-attached to the sub-nodes; wells {sorted(wells)} "
           f"collapsed to their ports)\n"
           f".subckt {c.name} {' '.join(c.ports)}\n{body}\n.ends\n")
    return sub, dict(res=res, caps=caps, node_caps=node_caps, wells=sorted(wells))
