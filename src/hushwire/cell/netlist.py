"""Read a standard cell's transistor netlist from the kit's cell SPICE file.

Only the kit's own file is read (kit.cell_spice()) through the shared reader hushwire.kitcells;
nothing is copied into the repo. Every size is in um (rounded to 1e-6 um here).
"""
from dataclasses import dataclass, field

from .. import kit
from ..errors import HushwireError
from ..kitcells import (LIB, POWER_PINS, Transistor, full_name, parse_subckt,  # noqa: F401
                        spice_number, subckts)

RAIL_HI, RAIL_LO = "VPWR", "VGND"

# one kit-level reader for both users of the kit netlist (see kitcells.py)
Fet = Transistor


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


def read_cell(cell, path=None):
    """Parse one .subckt of the kit's cell SPICE file into a Cell."""
    name = full_name(cell)
    path = path or kit.cell_spice(LIB)
    subs = subckts(str(path))
    if name not in subs:
        raise HushwireError(f"cell {name} not in the kit's netlist {path}")
    pins, fets = parse_subckt(subs[name], f"{path}: cell {name}", ndigits=6)
    c = Cell(name=name, pins=pins, fets=fets, source=str(path))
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
