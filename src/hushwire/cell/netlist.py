"""Read a standard cell's transistor netlist from the kit's cell SPICE file.

Only the kit's own file is read (kit.cell_spice()); nothing is copied into the repo. Sizes in the
kit file are written as ``w=650000u`` = 0.65 in the kit's unit, um (the sky130 device
subcircuits take w, l in um); here every size is in um.
"""
import functools
import re
from dataclasses import dataclass, field

from .. import kit
from ..errors import HushwireError

LIB = "sky130_fd_sc_hd"
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
RAIL_HI, RAIL_LO = "VPWR", "VGND"

_NUM_RE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """'650000u' -> 0.65 (SI value); raises HushwireError on nonsense."""
    m = _NUM_RE.match(text.strip())
    if not m:
        raise HushwireError(f"bad SPICE number '{text}'")
    suf = m.group(2).lower()
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(k):
            return float(m.group(1)) * _SCALE[k]
    return float(m.group(1))


@dataclass
class Fet:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float   # um
    l: float   # um

    @property
    def type(self):
        if "nfet" in self.model:
            return "n"
        if "pfet" in self.model:
            return "p"
        raise HushwireError(f"transistor {self.name}: model {self.model} is neither nfet nor pfet")

    def line(self, rename=None):
        """SPICE instance line (sizes in um), nets renamed through `rename` (dict)."""
        r = rename or {}
        n = [r.get(x, x) for x in (self.d, self.g, self.s, self.b)]
        return f"X{self.name} {' '.join(n)} {self.model} w={self.w:g} l={self.l:g}"


@dataclass
class Cell:
    name: str
    pins: list
    fets: list = field(default_factory=list)
    source: str = ""

    @property
    def signal_pins(self):
        return [p for p in self.pins if p not in POWER_PINS]

    @property
    def output_pins(self):
        diff = {f.d for f in self.fets} | {f.s for f in self.fets}
        return [p for p in self.signal_pins if p in diff]

    @property
    def input_pins(self):
        return [p for p in self.signal_pins if p not in self.output_pins]

    def nets(self):
        s = set()
        for f in self.fets:
            s |= {f.d, f.g, f.s, f.b}
        return s


def full_name(cell):
    """'buf_8' or 'sky130_fd_sc_hd__buf_8' -> 'sky130_fd_sc_hd__buf_8'; refuses other libraries."""
    cell = str(cell).strip()
    if not cell:
        raise HushwireError("empty cell name")
    if "__" in cell:
        lib, short = cell.split("__", 1)
        if lib != LIB or not short:
            raise HushwireError(f"unknown cell '{cell}': hushwire reads {LIB} cells "
                                f"(e.g. {LIB}__buf_8)")
        return cell
    if not re.fullmatch(r"[a-z0-9]+(_[a-z0-9]+)*", cell):
        raise HushwireError(f"unknown cell '{cell}': not a {LIB} cell name (e.g. buf_8)")
    return f"{LIB}__{cell}"


@functools.lru_cache(maxsize=4)
def _read_lines(path):
    out, cur = [], None
    with open(path) as f:
        for raw in f:
            s = raw.rstrip("\n")
            if s.startswith("+"):
                if cur is not None:
                    cur += " " + s[1:].strip()
                continue
            if cur is not None:
                out.append(cur)
            cur = s.strip()
    if cur is not None:
        out.append(cur)
    return tuple(out)


def read_cell(cell, path=None):
    """Parse one .subckt of the kit's cell SPICE file into a Cell."""
    name = full_name(cell)
    path = path or kit.cell_spice(LIB)
    try:
        lines = _read_lines(str(path))
    except OSError as e:
        raise HushwireError(f"cannot read cell netlist {path}: {e.strerror}") from None
    inside, c = False, None
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            if len(tok) > 1 and tok[1] == name:
                inside = True
                c = Cell(name=name, pins=tok[2:], source=str(path))
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            break
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0][0].upper() != "X" or len(tok) < 6:
            raise HushwireError(f"{path}: cell {name}: cannot read line '{s}'")
        params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        if "w" not in params or "l" not in params:
            raise HushwireError(f"{path}: cell {name}: transistor {tok[0]} lacks w= or l=")
        c.fets.append(Fet(name=tok[0][1:], d=tok[1], g=tok[2], s=tok[3], b=tok[4],
                          model=tok[5], w=round(spice_number(params["w"]), 6),
                          l=round(spice_number(params["l"]), 6)))
    if c is None:
        raise HushwireError(f"cell {name} not in the kit's netlist {path}")
    if not c.fets:
        raise HushwireError(f"cell {name} in {path} has no transistors")
    for p in (RAIL_HI, RAIL_LO):
        if p not in c.pins:
            raise HushwireError(f"cell {name}: no {p} pin in {path}")
    return c


def pick_pins(c, input_pin=None, output_pin=None):
    """Choose (input, output) pins; defaults: the first input pin and the only output pin."""
    if output_pin is None:
        outs = c.output_pins
        if len(outs) != 1:
            raise HushwireError(f"cell {c.name}: {len(outs)} output pins ({', '.join(outs)}); "
                                f"name one with --output-pin")
        output_pin = outs[0]
    elif output_pin not in c.output_pins:
        raise HushwireError(f"cell {c.name}: no output pin '{output_pin}' "
                            f"(outputs: {', '.join(c.output_pins) or 'none'})")
    if input_pin is None:
        ins = c.input_pins
        if not ins:
            raise HushwireError(f"cell {c.name}: no input pin")
        input_pin = ins[0]
    elif input_pin not in c.input_pins:
        raise HushwireError(f"cell {c.name}: no input pin '{input_pin}' "
                            f"(inputs: {', '.join(c.input_pins) or 'none'})")
    return input_pin, output_pin
