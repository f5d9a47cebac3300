"""Read a Liberty library header: thresholds and units hushwire measures by.

Only the top-level simple attributes before the first ``cell (`` group are read; this is enough
for ``input_threshold_pct_*``, ``output_threshold_pct_*``, ``slew_lower/upper_threshold_pct_*``,
``slew_derate_from_library``, ``nom_*`` and the units.
"""
import re
from pathlib import Path

from ..errors import HushwireError

THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
_ATTR_RE = re.compile(r'^\s*([A-Za-z_]\w*)\s*:\s*"?([^";]*)"?\s*;', re.M)


def read_header(path):
    """Dict of the header's simple attributes (strings; numbers converted where they parse)."""
    path = Path(path)
    if not path.is_file():
        raise HushwireError(f"Liberty file not found: {path}")
    text = []
    with open(path, errors="replace") as f:
        for line in f:
            if re.match(r"\s*cell\s*\(", line):
                break
            text.append(line)
    head = "".join(text)
    head = re.sub(r"/\*.*?\*/", "", head, flags=re.S)
    out = {}
    for k, v in _ATTR_RE.findall(head):
        v = v.strip()
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = v
    return out


def thresholds(path):
    """The eight threshold percentages and slew_derate_from_library; a missing one is an error."""
    h = read_header(path)
    missing = [k for k in THRESHOLD_KEYS if k not in h]
    if missing:
        raise HushwireError(f"{path}: Liberty header lacks {', '.join(missing)}")
    out = {k: float(h[k]) for k in THRESHOLD_KEYS}
    out["slew_derate_from_library"] = float(h.get("slew_derate_from_library", 1.0))
    return out
