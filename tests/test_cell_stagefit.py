"""cell.stagefit: numerics without ngspice (the charge table and the weighted nth-power fit
recover known functions; independent reference: the analytic inputs), and the cascade model of
a multi-stage cell against the transistor-level cell in ngspice (slow), with planted faults."""
import numpy as np
import pytest

from hushwire.cell.stagefit import charge_table, fit_network
from hushwire.device.nthpower import NthPower


def test_charge_table_recovers_a_known_charge_function():
    """Q(Vg, Vo) = 1e-15 (1.1 Vo + 0.2 Vo^2 - 0.8 Vg Vo + 0.3 sin(2 Vg)); from its two
    partial derivatives on a 0.1 V grid, the table matches Q - Q(0,0) within 0.5% of its range
    and the edge residual (non-conservative part) is below 1%."""
    v = np.linspace(0, 1.8, 19)
    g, o = np.meshgrid(v, v, indexing="ij")
    q = 1e-15 * (1.1 * o + 0.2 * o ** 2 - 0.8 * g * o + 0.3 * np.sin(2 * g))
    cdd = 1e-15 * (1.1 + 0.4 * o - 0.8 * g)             # dQ/dVo
    cdg = -1e-15 * (-0.8 * o + 0.6 * np.cos(2 * g))     # -dQ/dVg
    got, rel = charge_table(v, cdg, cdd)
    ref = q - q[0, 0]
    assert np.max(np.abs(got - ref)) <= 0.005 * np.ptp(ref)
    assert rel < 0.01


def test_weighted_fit_recovers_known_nthpower_parameters():
    """A surface made by a known NthPower (W = 2 um) and one falling-edge path: the fit started
    from perturbed parameters returns currents within 1% over the path and the grid."""
    true = NthPower(B=4e-5, n=1.4, K=0.55, m=0.6, Vt=0.55, lam=0.2, W=2.0, L=0.15, type="n")
    v = np.linspace(0, 1.8, 73)
    g, o = np.meshgrid(v, v, indexing="ij")
    with np.errstate(invalid="ignore"):
        surf = true.ids(g, o)
    t = np.linspace(0, 100e-12, 200)
    path = {"edge": "fall", "slew_in": 6e-11, "load": 1e-14, "t": t,
            "vg": np.clip(1.8 * t / 50e-12, 0, 1.8), "vo": 1.8 - 1.6 * (t / 100e-12) ** 2}
    meas = {"v": v, "In": surf, "Ip": surf, "paths": [path]}
    start = NthPower(B=3e-5, n=1.6, K=0.4, m=0.8, Vt=0.65, lam=0.1, W=2.0, L=0.15, type="n")
    got, info = fit_network(meas, "n", start, 1.8)
    sel = surf > 0.01 * surf[-1, -1]
    with np.errstate(invalid="ignore"):
        err = (got.ids(g[sel], o[sel]) - surf[sel]) / surf[sel]
    assert np.max(np.abs(err)) < 0.01
    assert info["weighted_rms"] < 0.01 < info["weighted_rms_start"]


# ---- cascade model (behav gate mode 'cascade', stagefit.predriver_fit) against the
# transistor-level cell in ngspice (independent reference: the kit netlist)

CASCADE_LOADS = (1e-15, 10e-15, 30e-15, 250e-15)     # 10 fF (the gate table's load) not in worst


def shared_cascade(cell):
    """compare(cell, tt, 25 C, gate mode 'cascade', fit loads driver.CASCADE_FIT_LOADS) once per
    session, shared between xdist workers through a file lock in the run root."""
    from hushwire.cell.behav import compare
    from hushwire.cell.driver import CASCADE_FIT_LOADS
    from shared_runs import once
    return once("test-cell-cascade", cell,
                lambda d: compare(cell, "tt", 25.0, d, loads=CASCADE_LOADS, modes=("cascade",),
                                  stage_fit=True, charge=True, fit_loads=CASCADE_FIT_LOADS))


@pytest.mark.slow
@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_cascade_buf4_within_5pct_of_transistor_level(quantity, record_property):
    """buf_4 tt/25 C as a cascade of stage-fitted nth-power stages (pre-driver driving the
    output stage's gate node, loaded by Qg(Vg, Vo) and its own charge Qp): bound 5% on every
    50% delay (or 20-80% slew) of both edges, loads 1, 30, 250 fF (none is a fit load), input
    slews 20, 60, 150 ps, against the kit netlist in ngspice. Before the cascade (stage fit +
    Q(V), 10 fF gate table) the slew missed by 15.6% (reports/cell_fit.md)."""
    from hushwire.cell.behav import BOUND
    r = shared_cascade("buf_4")
    w = r[f"worst_{quantity}"]
    record_property(f"buf_4 cascade worst |err| {quantity}", w)
    assert w <= BOUND


@pytest.mark.slow
@pytest.mark.parametrize("stage", ["output", "pre-driver"])
def test_cascade_planted_fault_b_times_four_is_caught(stage, tmp_path, record_property):
    """Planted fault on the cascade: B of the nMOS of the output stage (or of the pre-driver)
    scaled by four. Value check: |delay error| <= 5% per case on the arc that nMOS drives
    (output stage nMOS: falling output; pre-driver nMOS pulls the gate node down: rising
    output), on the cases the nominal cascade passes; every one of them must fail, too fast."""
    import copy

    from hushwire.cell.behav import BOUND, compare
    from hushwire.cell.driver import C_REF
    nominal = shared_cascade("buf_4")
    edge = "fall" if stage == "output" else "rise"
    ok = [i for i, row in enumerate(nominal["rows"])
          if abs(row["load"] - C_REF) > 1e-21 and abs(row[f"err_delay_{edge}"]) <= BOUND]
    assert len(ok) >= 3, "too few nominal cases within the bound to test the check on"
    rec = copy.deepcopy(nominal["model"].stage_fit)
    kw = {}
    if stage == "output":
        kw["b_scale"] = {"n": 4.0}
    else:
        rec["cascade"]["nmos"]["B"] *= 4.0
    fault = compare("buf_4", "tt", 25.0, tmp_path, char=nominal["char"], loads=CASCADE_LOADS,
                    modes=("cascade",), stage_fit=True, stage_rec=rec, charge=True, **kw)
    errs = [fault["rows"][i][f"err_delay_{edge}"] for i in ok]
    record_property(f"buf_4 cascade, {stage} nMOS B x4: {edge}-delay |err| (min)",
                    min(abs(e) for e in errs))
    assert all(abs(e) > BOUND for e in errs)
    assert all(e < 0 for e in errs)


# ---- table-current diagnostic (behav current='table'): the nth-power currents replaced by the
# networks' own ngspice DC current grid, everything else as in the model

@pytest.mark.slow
def test_table_current_inv2_1ff_within_5pct_of_transistor_level(tmp_path, record_property):
    """inv_2 tt/25 C at 1 fF is a row the stage fit + Q(V) misses (+5.5% rise slew at
    150 ps, reports/cell_fit.md). The same deck with the stage-fit nth-power currents replaced
    by the pull-down / pull-up networks' own ngspice DC current table (same charge table
    Q(Vg, Vo), same input ramp) must be within 5% on every 50% delay and 20-80% slew of both
    edges at 1 fF, input slews 20 and 150 ps (the row's worst cases sit at these), against the
    kit netlist in ngspice. The table model has no fitted parameter, so the fit loads only set
    the trajectories the current table does not use (one, 10 fF, keeps the run short).
    Measured: 0.9% (bench/cell_table_diag.py on the full load set: 0.5% delay / 0.9% slew)."""
    from hushwire.cell.behav import BOUND, compare
    from hushwire.cell.driver import C_REF
    r = compare("inv_2", "tt", 25.0, tmp_path, slews=(20e-12, 150e-12), loads=(1e-15,),
                modes=("wave",), stage_fit=True, charge=True, fit_loads=(C_REF,),
                current="table")
    w = r["worst"]
    record_property("inv_2 tt/25 C 1 fF table-current worst |err|", w)
    assert all(abs(row["load"] - 1e-15) < 1e-21 or abs(row["load"] - C_REF) < 1e-21
               for row in r["rows"])
    assert w <= BOUND
