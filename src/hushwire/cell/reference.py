"""Independent references read from the kit's Liberty (never copied into hushwire's outputs):
pin capacitance of a cell's input pin, in F. Used only to compare against measured Cin."""
import re

from .. import kit
from ..errors import HushwireError

_UNIT_RE = re.compile(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)')
_UNITS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


def kit_pin_capacitance(cell, pin, corner_name="tt_025C_1v80"):
    path = kit.cell_liberty(corner_name)
    try:
        text = path.read_text()
    except OSError as e:
        raise HushwireError(f"cannot read kit Liberty {path}: {e.strerror}") from None
    m = _UNIT_RE.search(text)
    if not m:
        raise HushwireError(f"{path}: no capacitive_load_unit")
    unit = float(m.group(1)) * _UNITS[m.group(2).lower()]
    i = text.find(f'cell ("{cell}")')
    if i < 0:
        raise HushwireError(f"{path}: no cell {cell}")
    j = text.find(f'pin ("{pin}")', i)
    nxt = text.find("cell (", i + 5)
    if j < 0 or (0 <= nxt < j):
        raise HushwireError(f"{path}: cell {cell} has no pin {pin}")
    m = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", text[j:j + 4000])
    if not m:
        raise HushwireError(f"{path}: cell {cell} pin {pin}: no capacitance")
    return float(m.group(1)) * unit
