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

The R+C network is then reduced (``reduce_rc``; the unreduced dfrtp_1 netlist, 228 R and 2846 C,
made each flop constraint deck exceed the job timeout): resistors below R_SHORT = 1 ohm shorted,
capacitor ends on supply sub-nodes moved to the supply port, internal degree <= 2 sub-nodes
eliminated exactly (series R add, their capacitance split by conductance), parallel elements
combined. Per-net capacitance totals are checked equal to the input (an error otherwise).
dfrtp_1: nodes 208 -> 167, R 228 -> 176, C 2846 -> 977; buf_4 tt/25 5x5 reduced vs unreduced
worst delay 0.04 %, transition 0.24 % (R_SHORT = 10 ohm moved dfrtp_1 CLK->Q by 0.25 ps, 1 ohm
by 0.08 ps; reports/liberty_extracted.md).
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
    """(ports, device lines, cap lines [(a, b, farad)]) of the first .subckt `name` in text
    (a capacitance-only extraction: a resistor line is an error)."""
    ports, devs, res, caps = split_subckt_rc(text, name, allow_r=False)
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


def check_devices(c, ports, dev_lines, what, where):
    """Error naming the cell unless the extracted device lines match the plain netlist
    (device_mismatch: model, gate, drain/source unordered, bulk, W, L)."""
    _, ext_trs = cellmod.parse_subckt(f".subckt {c.name} {' '.join(ports)}\n"
                                      + "\n".join(dev_lines), c.name)
    bad = device_mismatch(c.transistors, ext_trs)
    if bad:
        raise HushwireError(f"cell {c.short}: {what} devices differ from the plain netlist "
                            f"({len(bad)} differences, first: {bad[0]}; {where})")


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
    proc, log = _run_magic(script, run_dir, f"cell {c.short}", timeout)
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
    check_devices(c, ports, devs, "extracted", out)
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


def split_subckt_rc(text, name, allow_r=True):
    """(ports, device lines, resistors [(a, b, ohm)], caps [(a, b, farad)]) of .subckt `name`."""
    what = "extracted R+C netlist" if allow_r else "extracted netlist"
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s([^\n]*)\n(.*?)^\.ends", text,
                  re.M | re.S | re.I)
    if not m:
        raise HushwireError(f"{what}: no .subckt {name}")
    devs, res, caps = [], [], []
    for ln in m.group(2).splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        kind = tok[0][0].upper()
        if kind == "X":
            devs.append(s)
        elif kind == "R" and len(tok) == 4 and allow_r:
            res.append((tok[1], tok[2], spice_number(tok[3])))
        elif kind == "C" and len(tok) == 4:
            caps.append((tok[1], tok[2], spice_number(tok[3])))
        else:
            raise HushwireError(f"{what} of {name}: line not understood: '{s}'")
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


def extract_cell_rc(cell, run_dir, timeout=120, well_r=False, reduce=True):
    """Extract one cell with resistance in `run_dir` (see the module docstring).

    Returns (subckt text with the plain port order, info) where info holds ``res`` [(a, b, ohm)]
    (the kept resistors), ``caps`` (the capacitance-only caps [(net, net, F)]) and ``node_caps``
    (the re-attached caps [(node, node, F)]). Errors (one line, naming the cell): no layout,
    Magic fails, ports or devices differ from the plain netlist's (terminals mapped to their parent
    nets), a port absent from the R+C netlist, a net whose resistors do not connect its
    sub-nodes. `well_r`: keep Magic's well (bulk-only net) resistors instead of collapsing those
    nets to their port (a diagnostic; not used by --netlist extracted-rc). `reduce`: apply
    reduce_rc (the --netlist extracted-rc default); False keeps the full network (the reference
    the reduction is checked against); info ``reduction`` holds reduce_rc's stats (or None)."""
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
    check_devices(c, ports, mapped, "R+C extracted", where)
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
    red, note = None, "unreduced"
    if reduce:
        devs, res, node_caps, red = reduce_rc(devs, res, node_caps, c.ports, par,
                                              label=f"cell {c.short} ({where})")
        note = (f"reduced by reduce_rc (R < {R_SHORT:g} ohm shorted, supply capacitor ends on "
                f"the supply ports, degree <= 2 internal nodes eliminated): nodes "
                f"{red['nodes'][0]} -> {red['nodes'][1]}, resistors {red['resistors'][0]} -> "
                f"{red['resistors'][1]}, capacitors {red['capacitors'][0]} -> "
                f"{red['capacitors'][1]}")
    body = "\n".join(devs + [f"R{k} {a} {b} {v:.6g}" for k, (a, b, v) in enumerate(res)]
                     + [f"C{k} {a} {b} {v:.6g}" for k, (a, b, v) in enumerate(node_caps)])
    sub = (f"* {c.name}: extracted by hushwire from {mag} with Magic (extresist tolerance "
           f"{RC_TOLERANCE}, rthresh 0: {len(res)} resistors; capacitors of the "
           f"capacitance-only extraction re-attached to the sub-nodes; wells {sorted(wells)} "
           f"collapsed to their ports)\n* {note}\n"
           f".subckt {c.name} {' '.join(c.ports)}\n{body}\n.ends\n")
    return sub, dict(res=res, caps=caps, node_caps=node_caps, wells=sorted(wells),
                     reduction=red)


# ---------------------------------------------------------------------------------------------
# RC network reduction (issue 6: the unreduced dfrtp_1 R+C netlist is too slow to characterise)

R_SHORT = 1.0       # ohm: sub-nodes joined by a resistor below this are merged (see reduce_rc)
SUPPLY_NETS = ("VPWR", "VGND", "VPB", "VNB")


def check_net_caps(before, after, par, label):
    """Error (naming `label` and the net) unless every parent net's capacitance total (capacitors
    [(a, b, F)] summed on the parent nets of both ends) is the same, within 1e-9 relative, in
    `after` as in `before`."""
    tot = [Counter(), Counter()]
    for k, caps in enumerate((before, after)):
        for a, b, c in caps:
            tot[k][par(a)] += c
            tot[k][par(b)] += c
    for net in sorted(set(tot[0]) | set(tot[1])):
        want, got = tot[0][net], tot[1][net]
        if abs(got - want) > 1e-9 * max(abs(want), 1e-18):
            raise HushwireError(f"{label}: RC reduction changed the capacitance of net {net} "
                                f"({want:.6g} -> {got:.6g} F)")


def reduce_rc(devs, res, caps, ports, par, r_short=R_SHORT, supplies=SUPPLY_NETS, label="cell"):
    """Reduce an R+C sub-node netlist; returns (devs, res, caps, stats).

    `devs` device lines (terminals on sub-nodes), `res` [(a, b, ohm)], `caps` [(a, b, F)],
    `ports` the subckt ports (kept), `par` maps a sub-node to its parent net. Steps, in order
    (each is exact or has the stated error, none is tuned against the kit):
      1. short: sub-nodes joined by a resistor < `r_short` are merged (union-find; a port or a
         device terminal names the merged node; two ports are never merged). Error: the shorted
         resistance in series with a device path, <= r_short per resistor against device
         on-resistances of >= ~500 ohm (sky130 hd output devices), i.e. <~0.2 % per resistor.
      2. supply ends: a capacitor end on a sub-node of a supply net (`supplies`) is moved to that
         supply's port node (the rails are AC ground; the error is the rail's IR bounce between
         the port and the sub-node, mV against a 1.6-1.95 V swing). Capacitors that then have
         both ends on supply ports stay (between ports).
      3. series / dangling elimination (exact Gaussian elimination of the resistor network, i.e.
         star-mesh for degree <= 2 where it adds no fill): a sub-node that is no port and no
         device terminal, with resistors to one neighbour (dangling: its capacitors move to the
         neighbour) or two (R1 + R2 between the neighbours; each capacitor of the node is split
         to the neighbours in proportion to their conductance, g1/(g1+g2) and g2/(g1+g2),
         TICER's rule). Repeated until no such node is left. Exact at DC; the dropped pole is
         the node's own time constant C_n/(g1+g2) (reported as ``tau_max``).
      4. parallel resistors combine (conductances add), parallel capacitors add (exact).
    Every per-net capacitance total (capacitors summed on each parent net, coupling counted on
    both) is checked against the input: a relative drift > 1e-9 is an error (naming `label`),
    as is a resistor network that no longer connects a net's remaining sub-nodes."""
    ports = list(ports)
    term = {x for d in devs for x in d.split()[1:5]}
    keep = set(ports) | term
    caps_in = list(caps)
    n0 = len({x for a, b, _ in res for x in (a, b)} | {x for a, b, _ in caps for x in (a, b)}
             | term)
    r0, c0 = len(res), len(caps)

    # 1. short merge
    rep = {}

    def find(a):
        rep.setdefault(a, a)
        while rep[a] != a:
            rep[a] = rep[rep[a]]
            a = rep[a]
        return a
    rank = lambda n: (n not in ports, n not in term, n)   # noqa: E731  (port < terminal < other)
    shorted = 0
    for a, b, r in sorted(res, key=lambda t: t[2]):
        if r >= r_short:
            break
        ra, rb = find(a), find(b)
        if ra == rb or (ra in ports and rb in ports):
            continue
        if par(ra) != par(rb):
            raise HushwireError(f"{label}: resistor {a}-{b} joins two nets")
        lo, hi = sorted((ra, rb), key=rank)
        rep[hi] = lo
        shorted += 1
    m = lambda n: find(n)   # noqa: E731
    devs = [_map_device_line(d, m) for d in devs]
    res = [(m(a), m(b), r) for a, b, r in res if m(a) != m(b)]
    # 2. supply ends of capacitors to the supply port
    sup = {p for p in ports if p in supplies}
    s = lambda n: par(n) if par(n) in sup else m(n)   # noqa: E731
    caps = [(s(a), s(b), c) for a, b, c in caps]
    if any(a == b for a, b, _ in caps):
        raise HushwireError(f"{label}: capacitor with both ends on one node after merging")

    # resistor graph as conductances {a: {b: g}}
    g = {}
    for a, b, r in res:
        if r <= 0:
            raise HushwireError(f"{label}: resistor {a}-{b} of {r} ohm")
        g.setdefault(a, Counter())[b] += 1.0 / r
        g.setdefault(b, Counter())[a] += 1.0 / r
    # node -> Counter(other node -> F)
    cn = {}
    for a, b, c in caps:
        cn.setdefault(a, Counter())[b] += c
        cn.setdefault(b, Counter())[a] += c

    def move_cap(n, shares):
        """Move node n's capacitors to nodes in `shares` {node: fraction} (fractions sum to 1)."""
        for o, c in cn.pop(n, Counter()).items():
            cn[o].pop(n, None)
            for t, f in shares.items():
                if t == o:
                    raise HushwireError(f"{label}: capacitor {n}-{o} across a resistor")
                cn.setdefault(t, Counter())[o] += c * f
                cn[o][t] += c * f
    # 3. eliminate internal degree <= 2 nodes
    tau_max, elim = 0.0, 0
    todo = sorted(n for n in g if n not in keep)
    while todo:
        n = todo.pop()
        if n not in g or n in keep or len(g[n]) > 2:
            continue
        nb = g.pop(n)
        gt = sum(nb.values())
        tau_max = max(tau_max, sum(cn.get(n, {}).values()) / gt)
        for o in nb:
            g[o].pop(n)
        if len(nb) == 2:
            (a, ga), (b, gb) = nb.items()
            g[a][b] += ga * gb / gt       # series: 1/(1/ga + 1/gb)
            g[b][a] += ga * gb / gt
        move_cap(n, {o: go / gt for o, go in nb.items()})
        elim += 1
        todo.extend(o for o in nb if o not in keep)
    # 4. parallel elements combined
    res = sorted((a, b, 1.0 / gv) for a, nb in g.items() for b, gv in nb.items() if a < b)
    caps = sorted((a, b, c) for a, nb in cn.items() for b, c in nb.items() if a < b and c > 0)
    check_net_caps(caps_in, caps, par, label)
    groups = {}
    for n in {x for a, b, _ in res for x in (a, b)} | {x for d in devs for x in d.split()[1:5]}:
        groups.setdefault(par(n), set()).add(n)
    for net, nodes in groups.items():
        if len(nodes) > 1 and _connected_groups(list(nodes), res) != 1:
            raise HushwireError(f"{label}: RC reduction disconnected net {net}")
    n1 = len({x for a, b, _ in res for x in (a, b)} | {x for a, b, _ in caps for x in (a, b)}
             | {x for d in devs for x in d.split()[1:5]})
    stats = dict(nodes=(n0, n1), resistors=(r0, len(res)), capacitors=(c0, len(caps)),
                 shorted=shorted, eliminated=elim, tau_max=tau_max)
    return devs, res, caps, stats
