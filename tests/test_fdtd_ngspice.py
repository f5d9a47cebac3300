"""Proof 1 (solver alone) and the planted faults: FDTD vs ngspice .tran on the identical ladder
(same segments, R, L with mutual K, Cg, Cc, nth-power drivers as B-sources, same Cm, Cd, loads,
gate ramps). Independent reference: ngspice. Bound: 1% on 50% delay and noise peak (issue #5),
2% on noise area, 2% of vdd on the victim far-end waveform.
Line: Magic extraction of 3 (5 with active shields) met2 min-pitch wires (hushwire.wire.rlc);
driver: a hand-made nth-power buf_4-like output stage (the driver does not matter for solver
error; the real cell driver is used in proof 2 and in the Vt fault)."""
import copy
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hushwire.errors import HushwireError
from hushwire.fdtd import bus as B
from hushwire.fdtd import metrics
from hushwire.fdtd.drivers import CellDriver, cell_driver, hand_driver
from hushwire.fdtd.flow import compare
from hushwire.fdtd.solver import Driver
from hushwire.fdtd.spef import verilog_for, write_spef
from hushwire.wire.rlc import check_maxwell, extract

CASES = Path(__file__).parent / "cases" / "fdtd"
LENGTH = 2e-3
BOUND_DELAY = BOUND_PEAK = 0.01


@pytest.fixture(scope="module")
def thr():
    return metrics.thresholds_for("tt", 25)[0]


@pytest.fixture(scope="module")
def lines():
    return {3: extract("met2", 3), 5: extract("met2", 5)}


@pytest.fixture(scope="module")
def cd():
    return hand_driver(CASES / "driver_buf4_hand.json")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("fdtd-ngspice")


@pytest.fixture(scope="module")
def refs(lines, cd, thr, runs):
    """ngspice ladder references, one per (shield, case)."""
    out = {}
    for shield, case in [("none", "quiet"), ("none", "in-phase"), ("none", "out-of-phase"),
                         ("active", "quiet")]:
        roles = B.layout(3, 2, shield)
        b = B.build(lines[len(roles)], LENGTH, roles, case, cd, 10e-15, 50e-12, thr)
        r = B.run_fdtd(b)
        ref = B.run_ngspice(b, runs, tag=f"_{shield}_{case}")
        out[(shield, case)] = (b, r, ref)
    return out


def figs(b, r):
    return B.figures(b, r.t, r.v_far, r.i_supply)


@pytest.mark.parametrize("key", [("none", "quiet"), ("none", "in-phase"),
                                 ("none", "out-of-phase"), ("active", "quiet")])
def test_fdtd_matches_ngspice_ladder(refs, key, record_property):
    b, r, ref = refs[key]
    c = compare(b, r, ref)
    e = c["rel_err"]
    for name, v in e.items():
        record_property(f"{key[0]}_{key[1]}_{name}_rel_err", f"{float(v):+.5f}")
    assert c["victim_far_max_abs_diff_V"] < 0.02 * b.vdd
    assert abs(e["noise_peak_V"]) < BOUND_PEAK or abs(c["fdtd"]["noise_peak_V"]) < 1e-3
    if "delay_s" in e:
        assert abs(e["delay_s"]) < BOUND_DELAY
    if key[1] == "quiet":
        assert abs(e["noise_area_Vs"]) < 0.02
    assert abs(e["energy_J"]) < 0.02 or c["ref"]["energy_J"] == 0


def test_active_shield_reduces_noise(refs):
    # the paper's claim, checked on the ngspice references (independent of the FDTD)
    _, _, ref_n = refs[("none", "quiet")]
    _, _, ref_a = refs[("active", "quiet")]
    bn, ba = refs[("none", "quiet")][0], refs[("active", "quiet")][0]
    pn = abs(B.figures(bn, ref_n["t"], ref_n["v_far"], ref_n["i_supply"])["noise_peak_V"])
    pa = abs(B.figures(ba, ref_a["t"], ref_a["v_far"], ref_a["i_supply"])["noise_peak_V"])
    assert pa < 0.7 * pn


@pytest.mark.xfail(strict=True, reason=(
    "measured: CPL victim delay +129% vs FDTD/ladder and the victim far end settles at 2.18 V "
    "for a 1.8 V swing (quiet case: aggressors settle at 2.08 V) because ngspice-45 CPL does not "
    "reproduce the DC solution of these lossy on-chip lines (R*len = 1.8 kohm >> Z0); with the "
    "default step it stops with 'Timestep too small' at 0.435 ns. See reports/fdtd.md"))
def test_fdtd_matches_ngspice_cpl(refs, runs):
    b, r, _ = refs[("none", "in-phase")]
    cpl = B.run_ngspice(b, runs, mode="cpl", tmax=1e-12, tag="_cpl")
    # CPL is the continuous line: the 40-segment ladder's own spatial error is < 0.1%
    c = compare(b, r, cpl)
    assert abs(c["rel_err"]["delay_s"]) < BOUND_DELAY
    assert abs(cpl["v_far"][b.victim][-1] - b.vdd) < 0.01 * b.vdd


# ---------------------------------------------------------------- planted faults
def test_fault_c_sign_flip(refs, lines, cd, thr):
    b, _, ref = refs[("none", "quiet")]
    bad = copy.deepcopy(lines[3])
    off = ~np.eye(3, dtype=bool)
    bad.C = bad.C.copy()
    bad.C[off] *= -1
    assert check_maxwell(bad.C), "wire.rlc.check_maxwell must flag the flipped matrix"
    bf = B.build(bad, LENGTH, b.roles, "quiet", cd, 10e-15, 50e-12, thr)
    rf = B.run_fdtd(bf)
    c = compare(bf, rf, ref)           # against the reference of the correct line
    assert abs(c["rel_err"]["noise_peak_V"]) > BOUND_PEAK     # the noise value check fails


def test_fault_victim_b_x4(refs, lines, cd, thr):
    b, _, ref = refs[("none", "in-phase")]
    d = cd.driver
    strong = CellDriver(Driver(d.nmos.scaled(), d.pmos.scaled(), d.Cm, d.Cd, d.vdd),
                        inverting=cd.inverting)
    strong.driver.nmos.B *= 4
    strong.driver.pmos.B *= 4
    bf = B.build(lines[3], LENGTH, b.roles, "in-phase", cd, 10e-15, 50e-12, thr,
                 victim_driver=strong)
    rf = B.run_fdtd(bf)
    c = compare(bf, rf, ref)
    assert abs(c["rel_err"]["delay_s"]) > BOUND_DELAY


@pytest.mark.slow
def test_fault_vt_25c_in_150c_run(lines, thr, runs):
    """Real buf_4 driver at tt 150 C (cell.driver + device.api); the fault puts the 25 C Vt of
    both devices into the 150 C driver. The correct FDTD meets 1% on delay against the ngspice
    ladder with the 150 C driver; the faulty one fails it."""
    from hushwire.cell.driver import driver_model
    from hushwire.device.api import get_model
    from hushwire.device.nthpower import NthPower
    hot = cell_driver("buf_4", "tt", 150)
    dm = driver_model("sky130_fd_sc_hd__buf_4", "tt", 150)
    vt25 = {k: get_model(getattr(dm, k)["device"], "tt", 25, w=getattr(dm, k)["w_finger"],
                         l=getattr(dm, k)["L"]).Vt for k in ("nmos", "pmos")}
    roles = B.layout(3, 2, "none")
    b = B.build(lines[3], LENGTH, roles, "out-of-phase", hot, 10e-15, 50e-12, thr)
    r = B.run_fdtd(b)
    ref = B.run_ngspice(b, runs, tag="_vt150")
    assert abs(compare(b, r, ref)["rel_err"]["delay_s"]) < BOUND_DELAY
    d = hot.driver
    assert vt25["nmos"] != d.nmos.Vt
    bad_n = NthPower(**{**d.nmos.as_dict(), "Vt": vt25["nmos"]})
    bad_p = NthPower(**{**d.pmos.as_dict(), "Vt": vt25["pmos"]})
    bad = CellDriver(Driver(bad_n, bad_p, d.Cm, d.Cd, d.vdd), inverting=hot.inverting,
                     stage_fn=hot.stage_fn, wave_fn=hot.wave_fn)
    bf = B.build(lines[3], LENGTH, roles, "out-of-phase", bad, 10e-15, 50e-12, thr)
    rf = B.run_fdtd(bf)
    assert abs(compare(bf, rf, ref)["rel_err"]["delay_s"]) > BOUND_DELAY


# ---------------------------------------------------------------- SPEF read by OpenSTA
def test_spef_read_by_opensta_without_warning(lines, tmp_path):
    from hushwire import kit
    nets = ["aggr1", "victim2", "aggr3"]
    line = lines[3]
    write_spef(tmp_path / "bus.spef", nets, line, LENGTH, 40)
    (tmp_path / "bus.v").write_text(verilog_for(nets))
    (tmp_path / "t.tcl").write_text(
        f"read_liberty {kit.cell_liberty('tt_025C_1v80')}\nread_verilog bus.v\n"
        "link_design hushwire_bus\nread_spef bus.spef\nreport_net -digits 5 victim2\n")
    p = subprocess.run(["sta", "-no_init", "-exit", "t.tcl"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    text = p.stdout + p.stderr
    assert p.returncode == 0, text
    assert "warning" not in text.lower() and "error" not in text.lower(), text
    # value check: OpenSTA's wire capacitance of the victim = C_ii * length (ground + both
    # couplings) from the extraction, within 0.1%
    wire = [l for l in text.splitlines() if "Wire capacitance" in l][0]
    c_sta = float(wire.split(":")[1].split("-")[0]) * 1e-12     # pF (liberty units)
    assert c_sta == pytest.approx(line.C[1, 1] * LENGTH, rel=1e-3)
