"""Sakurai–Newton nth-power law (Sakurai & Newton 1991; active-shielding paper eqs (8)–(13)).

For an nMOS (pMOS: use magnitudes |Vgs|, |Vds| and the returned current is the magnitude):

    Idsat = B * (W/L) * (Vgs - Vt)^n                 (12)/(13)
    Vdsat = K * (Vgs - Vt)^m                          (10)/(11)
    Id    = 0                                          Vgs <= Vt          (off)
          = Idsat (1 + lam Vds) (2 - Vds/Vdsat) Vds/Vdsat   Vds < Vdsat  (lin)
          = Idsat (1 + lam Vds)                        Vds >= Vdsat       (sat)

Units: volts, amperes, W and L in um (B is then A/V^n for W/L = 1). This module is the one
place the equations live; device fitting, the folded cell drivers, the FDTD driver terminal and
the ngspice B-source export all call it.
"""
from dataclasses import dataclass, asdict

import numpy as np


@dataclass
class NthPower:
    B: float      # A / V^n, per unit W/L
    n: float
    K: float      # V / V^m
    m: float
    Vt: float     # V (magnitude for pMOS)
    lam: float    # 1/V
    W: float = 1.0   # um
    L: float = 1.0   # um
    type: str = "n"

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, d):
        keys = cls.__dataclass_fields__
        return cls(**{k: d[k] for k in keys if k in d})

    def scaled(self, W=None, L=None):
        d = self.as_dict()
        if W is not None:
            d["W"] = W
        if L is not None:
            d["L"] = L
        return NthPower(**d)

    def idsat(self, vgs):
        vov = np.maximum(np.asarray(vgs, float) - self.Vt, 0.0)
        return self.B * (self.W / self.L) * vov ** self.n

    def vdsat(self, vgs):
        vov = np.maximum(np.asarray(vgs, float) - self.Vt, 0.0)
        return self.K * vov ** self.m

    def ids(self, vgs, vds):
        """Drain current magnitude for gate and drain voltage magnitudes (arrays broadcast).
        Negative vds is handled by source/drain symmetry (returns a negative current)."""
        vgs = np.asarray(vgs, float)
        vds = np.asarray(vds, float)
        sgn = np.where(vds < 0, -1.0, 1.0)
        # swap source/drain for vds < 0: vgs' = vgs - vds, vds' = -vds
        vg = np.where(vds < 0, vgs - vds, vgs)
        vd = np.abs(vds)
        isat = self.idsat(vg)
        vsat = self.vdsat(vg)
        with np.errstate(divide="ignore", invalid="ignore"):
            x = np.where(vsat > 0, vd / np.where(vsat > 0, vsat, 1.0), np.inf)
        with np.errstate(invalid="ignore"):   # inf*0 where off; masked just below
            lin = isat * (1 + self.lam * vd) * (2 - x) * x
            sat = isat * (1 + self.lam * vd)
            i = np.where(x < 1.0, lin, sat)
            i = np.where(vg > self.Vt, i, 0.0)
        return sgn * i
