"""Driver terminals for the FDTD: a cell's output stage as nth-power nMOS/pMOS + Cm + Cd, and
the gate waveform of that stage for an input-pin transition.

Source of the output stage, in order:
1. hushwire.cell.driver.driver_model(cell, corner, temp, vdd=vdd) (folded effective widths, Cd, Cm, Cin,
   internal-stage timing) - the normal path;
2. if the cell package does not provide it: hushwire.cell.fold.fold(cell) widths with
   hushwire.device.api.get_model models and Cm = Cd = 0, flagged in the output ("approximate").
"""
import json
from dataclasses import dataclass, field

import numpy as np

from .. import kit
from ..device.nthpower import NthPower
from ..errors import HushwireError
from .solver import PWL, Driver


@dataclass
class CellDriver:
    """A driver terminal plus how its output-stage gate moves for an input-pin edge."""
    driver: Driver
    inverting: bool = True          # output falls when the input pin rises
    stage_delay: float = 0.0        # input-pin 50% -> stage-gate 50% (s), multi-stage cells
    stage_slew: float = None        # stage-gate 0-100% ramp time (s); None: the input's ramp
    Cin: float = 0.0
    source: str = ""
    notes: list = field(default_factory=list)
    stage_fn: object = None         # (slew_in_2080, out_edge) -> (delay, slew_2080) of the gate
    wave_fn: object = None          # (slew_in_2080, out_edge) -> (t rel. input 50%, fraction)

    def gate(self, out_rises, t_in50, ramp, slew_in=None):
        """PWL of the output-stage gate for an output edge (rising/falling) whose input pin
        crosses 50% at t_in50 with a 0-100% ramp time `ramp` (20-80% slew slew_in)."""
        vdd = self.driver.vdd
        v0, v1 = (vdd, 0.0) if out_rises else (0.0, vdd)
        if self.wave_fn is not None and slew_in is not None:
            # measured shape of the internal node (cell.driver.stage_wave)
            tr, fr = self.wave_fn(slew_in, "rise" if out_rises else "fall")
            tt = t_in50 + np.asarray(tr, float)
            if tt[0] < 0:
                raise HushwireError("input edge too early for the internal-stage waveform")
            return PWL(np.r_[0.0, tt], np.r_[v0, v0 + (v1 - v0) * np.asarray(fr, float)])
        delay = self.stage_delay
        tr = self.stage_slew if self.stage_slew else ramp
        if self.stage_fn is not None and slew_in is not None:
            delay, s2080 = self.stage_fn(slew_in, "rise" if out_rises else "fall")
            tr = s2080 / 0.6          # the cell table is 20-80%, linear ramp 0-100%
        t50 = t_in50 + delay
        # the output stage inverts: gate falls when the output rises
        return PWL.ramp(v0, v1, t50 - tr / 2, tr)

    def hold(self, out_high):
        return PWL.hold(0.0 if out_high else self.driver.vdd)


def hand_driver(path_or_dict):
    """A CellDriver from a hand-made JSON (tests): nmos/pmos NthPower dicts, Cm, Cd, vdd."""
    d = path_or_dict
    if not isinstance(d, dict):
        d = json.loads(open(d).read())
    drv = Driver(NthPower.from_dict(d["nmos"]), NthPower.from_dict(d["pmos"]),
                 float(d.get("Cm", 0)), float(d.get("Cd", 0)), float(d.get("vdd", 1.8)),
                 name=d.get("cell", "hand"))
    return CellDriver(drv, inverting=bool(d.get("inverting", True)),
                      stage_delay=float(d.get("stage_delay", 0.0)),
                      stage_slew=d.get("stage_slew"), Cin=float(d.get("Cin", 0.0)),
                      source="hand-made JSON")


def full_cell_name(cell):
    return cell if cell.startswith("sky130_") else f"sky130_fd_sc_hd__{cell}"


WIDTHS = ("folded", "tuned")


def cell_driver(cell, corner, temp, widths="tuned", vdd=None):
    """The output stage of a kit cell at (corner, temp). widths: 'tuned' (default, the cell
    package's default model) = folded widths scaled so the isolated cell's delays match at
    10 fF; 'folded' = the folded output-stage widths (cell.driver tune=False). Both are
    compared in reports/fdtd.md. vdd: supply (V) of the cell's characterisation and of the
    driver terminal; None = the device family's nominal (1.8 V)."""
    if widths not in WIDTHS:
        raise HushwireError(f"--driver-widths {widths}: choose folded or tuned")
    name = full_cell_name(cell)
    try:
        from ..cell.driver import driver_model
    except ImportError:
        driver_model = None
    if driver_model is not None:
        import inspect
        params = inspect.signature(driver_model).parameters
        kw = {"tune": widths == "tuned"} if "tune" in params else {}
        if "vdd" in params:
            kw["vdd"] = vdd
        elif vdd is not None:
            raise HushwireError("hushwire.cell.driver.driver_model takes no vdd")
        dm = driver_model(name, corner, temp, **kw)
        nm, pm = dm.nmos_model(), dm.pmos_model()
        vdd = float(dm.vdd)
        g = lambda k, dflt=None: getattr(dm, k, dflt)
        d = Driver(nm, pm, float(dm.Cm), float(dm.Cd), vdd, name=name)
        multi = getattr(dm, "multi_stage", False)
        has_wave = multi and hasattr(dm, "stage_wave") and all(
            "wave_t" in (dm.input_ramp or {}).get(e, {}) for e in ("rise", "fall"))
        cdr = CellDriver(d, inverting=bool(g("inverting", True)), Cin=float(g("Cin", 0.0) or 0.0),
                         source=f"hushwire.cell.driver.driver_model ({widths} widths)" +
                                (" (measured internal-node shape)" if has_wave else ""),
                         stage_fn=dm.stage_ramp if multi else None,
                         wave_fn=dm.stage_wave if has_wave else None)
        if getattr(dm, "note", ""):
            cdr.notes.append(dm.note)
        return cdr
    # fallback: fold + fitted device models, no caps, no internal stage timing
    from ..cell.fold import fold
    from ..device.api import get_model
    f = fold(name)
    models = {}
    for typ in ("nmos", "pmos"):
        s = getattr(f, typ)
        wf = float(s.get("w_finger") or 1.0)
        m = get_model(s["device"], corner, temp, w=wf, l=float(s["L"]))
        models[typ] = m.scaled(W=float(s["W_eff"]), L=float(s["L"]))
    if vdd is None:
        vdd = kit.DEVICES[f.nmos["device"]]["vdd"]
    d = Driver(models["nmos"], models["pmos"], 0.0, 0.0, float(vdd), name=name)
    notes = ["approximate driver: hushwire.cell.driver not available; folded widths with Cm = Cd = 0"]
    if f.multi_stage:
        notes.append("multi-stage cell: internal stage delay not modelled (gate ramp = input ramp)")
    return CellDriver(d, inverting=f.inverting, source="cell.fold + device.api (fallback)",
                      notes=notes)


def ramp_from_slew(slew, thr, rising):
    """0-100% ramp time of a linear input whose lower-upper threshold slew is `slew`."""
    lo = thr["slew_lower_threshold_pct_rise" if rising else "slew_lower_threshold_pct_fall"]
    hi = thr["slew_upper_threshold_pct_rise" if rising else "slew_upper_threshold_pct_fall"]
    der = thr.get("slew_derate_from_library", 1.0)
    frac = (hi - lo) / 100.0
    if frac <= 0:
        raise HushwireError("Liberty slew thresholds: upper <= lower")
    return slew * der / frac
