"""A minimal SPEF writer for the bus (IEEE 1481 subset), used until/unless hushwire.fdtd.spef is there.

Each line is cut into `nseg` equal pi-sections: node 0 is the driver pin, node nseg the receiver pin.
Coupling capacitances (Cc, positive) between lines i<j are written once, in net i's *CAP section.
"""
import time

import numpy as np

from ..errors import HushwireError
from ..fsio import atomic_write_text


def _arr(line, key):
    v = line[key] if isinstance(line, dict) else getattr(line, key)
    return np.asarray(v, dtype=float)


def write_spef(path, bus, line, length_m, nseg=10):
    """line: LineParams-like with R (n,) ohm/m, Cg (n,) F/m, Cc (n,n) F/m (positive coupling)."""
    R, Cg, Cc = _arr(line, "R"), _arr(line, "Cg"), _arr(line, "Cc")
    n = bus.lines
    if R.shape != (n,) or Cg.shape != (n,) or Cc.shape != (n, n):
        raise HushwireError(f"line parameters are for {R.shape[0]} lines, the bus has {n}")
    if length_m <= 0 or nseg < 1:
        raise HushwireError(f"bad length {length_m} m or nseg {nseg}")
    dl = length_m / nseg

    def node(i, k):
        if k == 0:
            return f"{bus.drv(i)}:{bus.out_pin}"
        if k == nseg:
            return f"{bus.rcv(i)}:{bus.in_pin}"
        return f"{bus.net(i)}:{k}"

    def w(k):
        return 0.5 if k in (0, nseg) else 1.0
    out = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{bus.design}"',
           f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y")}"', '*VENDOR "hushwire"',
           '*PROGRAM "hushwire sta spefmini"', '*VERSION "0.1"', '*DESIGN_FLOW "EXTERNAL_LOADS"',
           '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER [ ]',
           '*T_UNIT 1 PS', '*C_UNIT 1 FF', '*R_UNIT 1 OHM', '*L_UNIT 1 HENRY', '']
    for i in range(n):
        total = (Cg[i] + sum(Cc[i, j] for j in range(n) if j != i)) * length_m
        out += [f"*D_NET {bus.net(i)} {total * 1e15:.6g}", "*CONN",
                f"*I {bus.drv(i)}:{bus.out_pin} O *D {bus.driver}",
                f"*I {bus.rcv(i)}:{bus.in_pin} I *D {bus.receiver}", "*CAP"]
        c = 1
        for k in range(nseg + 1):
            out.append(f"{c} {node(i, k)} {Cg[i] * dl * w(k) * 1e15:.6g}")
            c += 1
            for j in range(i + 1, n):
                if Cc[i, j] > 0:
                    out.append(f"{c} {node(i, k)} {node(j, k)} {Cc[i, j] * dl * w(k) * 1e15:.6g}")
                    c += 1
        out.append("*RES")
        for k in range(nseg):
            out.append(f"{k + 1} {node(i, k)} {node(i, k + 1)} {R[i] * dl:.6g}")
        out += ["*END", ""]
    return atomic_write_text(path, "\n".join(out))
