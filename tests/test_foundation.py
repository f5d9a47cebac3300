"""Foundation: kit checks, the ngspice runner's error path, atomic writes, Liberty header."""
import subprocess
import sys

import numpy as np
import pytest

from hushwire import kit, spice
from hushwire.device.nthpower import NthPower
from hushwire.errors import HushwireError, SpiceError
from hushwire.fsio import atomic_write_text
from hushwire.liberty.header import thresholds


def test_bins_read_from_models():
    # independent reference: the design rules in the issue (min L 0.15 / 0.5, min W 0.42)
    for dev, lmin in [("sky130_fd_pr__nfet_01v8", 0.15), ("sky130_fd_pr__pfet_g5v0d10v5", 0.5)]:
        bins = kit.device_bins(dev)
        assert min(b[0] for b in bins) == pytest.approx(lmin)
        assert min(b[2] for b in bins) == pytest.approx(0.42)
    with pytest.raises(HushwireError, match="no model bin"):
        kit.check_size("sky130_fd_pr__nfet_01v8", 1.0, 0.10)
    with pytest.raises(HushwireError, match="no model bin"):
        kit.check_size("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.15)


def test_bad_names():
    with pytest.raises(HushwireError, match="unknown device"):
        kit.check_device("sky130_fd_pr__nfet_99")
    with pytest.raises(HushwireError, match="unknown corner"):
        kit.check_corner("xx")
    with pytest.raises(HushwireError, match="outside"):
        kit.parse_temps("25,200")
    with pytest.raises(HushwireError, match="empty"):
        kit.parse_temps("25,,125")


def test_spice_error_names_deck(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nV1 a 0 1\nXq a 0 nosuchcell\n.tran 1n 10n\n.end\n")
    with pytest.raises(SpiceError) as e:
        spice.run_deck(deck)
    assert str(deck) in str(e.value) and "nosuchcell" in str(e.value)


def test_failed_meas_is_error(tmp_path):
    deck = tmp_path / "m.sp"
    deck.write_text("* m\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.meas tran t1 when v(a)=5 rise=1\n.end\n")
    with pytest.raises(SpiceError, match="measure"):
        spice.run_deck(deck)


def test_closed_form_rc(tmp_path):
    """Runner + wrdata against a closed form: RC step, v(t) = 1 - exp(-t/RC)."""
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nV1 a 0 pwl(0 0 1p 1)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".control\ntran 1p 5n\nwrdata rc.txt v(b)\n.endc\n.end\n")
    spice.run_deck(deck)
    d = spice.read_wrdata(tmp_path / "rc.txt", ["vb"])
    t, v = d["x"], d["vb"]
    sel = t > 0.2e-9
    assert np.max(np.abs(v[sel] - (1 - np.exp(-(t[sel] - 0.5e-12) / 1e-9)))) < 5e-3


def test_atomic_write_keeps_old_on_failure(tmp_path):
    p = tmp_path / "x.txt"
    p.write_text("old")

    with pytest.raises(TypeError):
        atomic_write_text(p, 123)  # not a str: write fails
    assert p.read_text() == "old"
    assert [f.name for f in tmp_path.iterdir()] == ["x.txt"]


def test_kit_liberty_thresholds():
    th = thresholds(kit.cell_liberty("tt_025C_1v80"))
    assert th["slew_lower_threshold_pct_rise"] < th["slew_upper_threshold_pct_rise"]
    assert 0 < th["input_threshold_pct_rise"] < 100


def test_nthpower_regions_continuous():
    m = NthPower(B=1e-4, n=1.2, K=0.6, m=0.8, Vt=0.4, lam=0.1, W=1, L=0.15)
    vgs = 1.8
    vdsat = float(m.vdsat(vgs))
    lo, hi = m.ids(vgs, vdsat * (1 - 1e-9)), m.ids(vgs, vdsat * (1 + 1e-9))
    assert float(lo) == pytest.approx(float(hi), rel=1e-6)
    assert float(m.ids(0.3, 1.0)) == 0.0
    assert float(m.ids(1.8, -0.2)) < 0


def test_cli_unknown_command_exit():
    r = subprocess.run([sys.executable, "-m", "hushwire.cli", "nosuch"], capture_output=True, text=True)
    assert r.returncode != 0
