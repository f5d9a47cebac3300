"""Value checks of fitted models against ngspice, and the planted fault that they must catch.

idsat_check: the model's Id at Vgs = Vds = VDD against the ngspice (BSIM) current of the same
device, corner and temperature; passes when the relative error is within `bound` (5 %).
"""
import copy

from .. import kit

IDSAT_BOUND = 0.05


def idsat_check(model, sweep, bound=IDSAT_BOUND):
    """Compare NthPower `model` with a measured Sweep at Vgs = Vds = VDD. Never raises on a miss:
    returns a dict with the figures and `passed`."""
    spice = float(sweep.id[-1, -1])
    mod = float(model.ids(sweep.vdd, sweep.vdd))
    err = mod / spice - 1.0
    return {"device": sweep.device, "corner": sweep.corner, "temp": sweep.temp,
            "idsat_spice_A": spice, "idsat_model_A": mod, "err": err, "bound": bound,
            "passed": bool(abs(err) <= bound),
            "extrapolates_kit_models": kit.extrapolated(sweep.temp)}


def plant_vt_at_25(ms, temp=150.0):
    """Planted fault: a copy of ModelSet ms whose model at `temp` carries the threshold voltage
    fitted at 25 C (all other parameters untouched)."""
    bad = copy.deepcopy(ms)
    bad.params[float(temp)]["Vt"] = ms.params[25.0]["Vt"]
    return bad
