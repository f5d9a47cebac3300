"""Fold a cell's output stage into one effective nMOS and one effective pMOS width.

Folding rule (stated once, used everywhere):
  * the output stage is every transistor whose drain or source touches the output pin, plus the
    transistors reached through its series-stack nodes (nodes touched only by diffusions of
    the same transistor type) down to the rail;
  * side inputs are held at the values (found by switch-level evaluation of the whole cell)
    that let the chosen input pin switch the output; transistors held OFF are dropped from the
    current path (they still load the output and are measured in Cd), transistors held ON stay
    in the path;
  * parallel fingers add:   W_eff = sum W_i
  * series stacks combine as conductances: 1/W_eff = sum 1/W_i (a stack of k equal W folds to W/k)
  * every folded transistor must share one channel length and one device flavour; a network
    that is not series-parallel, mixes types or flavours, crosses rails (pass gates,
    tri-states) or has more than one switching gate net cannot be folded: HushwireError.
"""
import itertools
from collections import Counter
from dataclasses import dataclass, asdict

from ..errors import HushwireError
from .netlist import RAIL_HI, RAIL_LO, pick_pins, read_cell

MAX_SIDE_PINS = 6


def evaluate(cell, values):
    """Switch-level evaluation of a static CMOS cell: {pin: 0/1} -> {net: 0/1} (unknown nets absent)."""
    val = {RAIL_HI: 1, RAIL_LO: 0, "VPB": 1, "VNB": 0}
    val.update(values)
    for _ in range(len(cell.fets) + 2):
        on = [f for f in cell.fets if f.g in val and val[f.g] == (1 if f.type == "n" else 0)]
        adj = {}
        for f in on:
            adj.setdefault(f.d, set()).add(f.s)
            adj.setdefault(f.s, set()).add(f.d)

        def reach(start):
            seen, todo = {start}, [start]
            while todo:
                x = todo.pop()
                for y in adj.get(x, ()):
                    if y not in seen:
                        seen.add(y)
                        todo.append(y)
            return seen
        hi, lo = reach(RAIL_HI), reach(RAIL_LO)
        new = dict(val)
        for net in cell.nets():
            if net in values or net in (RAIL_HI, RAIL_LO, "VPB", "VNB"):
                continue
            if net in hi and net not in lo:
                new[net] = 1
            elif net in lo and net not in hi:
                new[net] = 0
            else:
                new.pop(net, None)
        if new == val:
            break
        val = new
    return val


def side_values(cell, inp, out):
    """Values of the other input pins that let `inp` switch `out`; and whether the cell inverts."""
    others = [p for p in cell.input_pins if p != inp]
    if len(others) > MAX_SIDE_PINS:
        raise HushwireError(f"cell {cell.name}: {len(others)} side inputs; too many to evaluate")
    for combo in itertools.product((1, 0), repeat=len(others)):
        side = dict(zip(others, combo))
        v0 = evaluate(cell, {**side, inp: 0})
        v1 = evaluate(cell, {**side, inp: 1})
        if out in v0 and out in v1 and v0[out] != v1[out]:
            return side, v1[out] == 0, v0, v1
    raise HushwireError(f"cell {cell.name}: no side-input values let pin {inp} switch {out} "
                        f"(not a static CMOS path); cannot fold")


def stage_fets(cell, out):
    """Transistors of the output stage: diffusion-connected to `out`, through stack nodes."""
    gates = {f.g for f in cell.fets}
    stage, nodes, todo = [], {out}, [out]
    while todo:
        x = todo.pop()
        for f in cell.fets:
            if f in stage or x not in (f.d, f.s):
                continue
            stage.append(f)
            other = f.s if f.d == x else f.d
            if other in (RAIL_HI, RAIL_LO) or other in nodes:
                continue
            if other in cell.pins:
                raise HushwireError(f"cell {cell.name}: output stage transistor {f.name} connects "
                                    f"{out} to pin {other}; cannot fold")
            if other in gates:
                raise HushwireError(f"cell {cell.name}: stack node {other} of the output stage "
                                    f"also drives a gate; cannot fold")
            nodes.add(other)
            todo.append(other)
    for f in stage:
        ends = {f.d, f.s}
        if f.type == "n" and RAIL_HI in ends or f.type == "p" and RAIL_LO in ends:
            raise HushwireError(f"cell {cell.name}: {f.type}fet {f.name} of the output stage "
                                f"connects {out} towards the wrong rail (pass gate?); cannot fold")
    for node in nodes - {out}:
        types = {f.type for f in stage if node in (f.d, f.s)}
        if len(types) > 1:
            raise HushwireError(f"cell {cell.name}: output-stage node {node} joins nfet and pfet "
                                f"diffusions (transmission gate/tri-state); cannot fold")
    return stage


def reduce_sp(edges, a, b, what):
    """Series-parallel reduction of a conductance network between nodes a and b.
    edges: list of (n1, n2, W). Returns W_eff; raises if not series-parallel."""
    edges = [tuple(e) for e in edges if e[0] != e[1]]
    while True:
        # parallel merge
        merged = {}
        for n1, n2, w in edges:
            k = tuple(sorted((n1, n2)))
            merged[k] = merged.get(k, 0.0) + w
        edges = [(k[0], k[1], w) for k, w in merged.items()]
        deg = Counter()
        for n1, n2, _ in edges:
            deg[n1] += 1
            deg[n2] += 1
        # drop dead ends (branches that lead nowhere)
        dead = [n for n, d in deg.items() if d == 1 and n not in (a, b)]
        if dead:
            edges = [e for e in edges if e[0] not in dead and e[1] not in dead]
            continue
        ser = [n for n, d in deg.items() if d == 2 and n not in (a, b)]
        if ser:
            n = ser[0]
            two = [e for e in edges if n in e[:2]]
            ends = [e[0] if e[1] == n else e[1] for e in two]
            w = 1.0 / (1.0 / two[0][2] + 1.0 / two[1][2])
            edges = [e for e in edges if e not in two] + [(ends[0], ends[1], w)]
            continue
        break
    if len(edges) == 1 and set(edges[0][:2]) == {a, b}:
        return edges[0][2]
    if not edges:
        raise HushwireError(f"{what}: no conducting path; cannot fold")
    raise HushwireError(f"{what}: network is not series-parallel; cannot fold")


@dataclass
class Folded:
    cell: str
    input_pin: str
    output_pin: str
    inverting: bool            # does the output fall when the input pin rises?
    stage_input: str           # net at the output-stage gates (the input pin or an internal net)
    stage_input_rises: bool    # does the stage input rise when the input pin rises?
    multi_stage: bool
    side_pins: dict
    nmos: dict                 # device, W_eff, L, w_finger, fingers, rule
    pmos: dict
    stage_fets: list           # names of output-stage transistors
    static_nets: dict          # stage gate nets held static, with values
    rule: str

    def as_dict(self):
        return asdict(self)


RULE = ("parallel fingers add (W_eff = sum W); series stacks combine as 1/W_eff = sum 1/W "
        "(k equal fingers in series -> W/k); side inputs held at their non-controlling values; "
        "transistors held off dropped from the path (kept in Cd)")


def fold(cell, input_pin=None, output_pin=None):
    """Fold the output stage of `cell` (name or Cell) for the arc input_pin -> output_pin."""
    c = read_cell(cell) if isinstance(cell, str) else cell
    inp, out = pick_pins(c, input_pin, output_pin)
    return _fold_at(c, inp, out)


def fold_predriver(cell, folded):
    """The pre-driver of a multi-stage cell folded by the same rule: the stage whose diffusions
    drive the output stage's gate net (folded.stage_input), for the same arc and side inputs.
    Its output_pin is that internal net, its stage_input the pre-driver's own gate net (the
    input pin, or an earlier internal net: multi_stage)."""
    c = read_cell(cell) if isinstance(cell, str) else cell
    if not folded.multi_stage:
        raise HushwireError(f"cell {c.name}: single-stage arc, no pre-driver")
    return _fold_at(c, folded.input_pin, folded.stage_input)


def _fold_at(c, inp, out):
    side, inverting, v0, v1 = side_values(c, inp, out)
    stage = stage_fets(c, out)
    gnets = sorted({f.g for f in stage})
    switching = [g for g in gnets if v0.get(g) is None or v1.get(g) is None or v0[g] != v1[g]]
    if len(switching) != 1:
        raise HushwireError(f"cell {c.name}: output stage has {len(switching)} switching gate nets "
                            f"({', '.join(switching) or 'none'}) for input {inp}; cannot fold "
                            f"into one driver")
    sin = switching[0]
    static = {g: v0[g] for g in gnets if g != sin}
    nets = {}
    for typ, rail in (("n", RAIL_LO), ("p", RAIL_HI)):
        on_val = 1 if typ == "n" else 0
        path = [f for f in stage if f.type == typ and (f.g == sin or static.get(f.g) == on_val)]
        if not any(f.g == sin for f in path):
            raise HushwireError(f"cell {c.name}: no {typ}fet of the output stage is driven by {sin}; "
                                f"cannot fold")
        models = {f.model for f in path}
        lengths = {f.l for f in path}
        if len(models) > 1:
            raise HushwireError(f"cell {c.name}: {typ}fet path mixes flavours {sorted(models)}; "
                                f"cannot fold")
        if len(lengths) > 1:
            raise HushwireError(f"cell {c.name}: {typ}fet path mixes channel lengths "
                                f"{sorted(lengths)} um; cannot fold")
        weff = reduce_sp([(f.d, f.s, f.w) for f in path], out, rail, f"cell {c.name} {typ}fet path")
        fw = Counter(f.w for f in path if f.g == sin).most_common(1)[0][0]
        nets[typ] = {"device": models.pop(), "W_eff": round(weff, 6), "L": lengths.pop(),
                     "w_finger": fw, "fingers": sorted("X" + f.name for f in path)}
    return Folded(cell=c.name, input_pin=inp, output_pin=out, inverting=inverting,
                  stage_input=sin, stage_input_rises=bool(v1[sin]) if sin in v1 else True,
                  multi_stage=(sin != inp), side_pins=side, nmos=nets["n"], pmos=nets["p"],
                  stage_fets=sorted(f.name for f in stage), static_nets=static, rule=RULE)
