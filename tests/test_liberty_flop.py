"""dfrtp_1 constraint decks: the reference clk->Q delay must not depend on the transient step.

Issue 6, ff/150 C/1.95 V: hold_rising rise_constraint at 1.6 ns / 1.6 ns was refused
("reference capture failed") because the deck's max step (10 ps + ramps/20 = 277 ps) put Q's
50 % crossing 276 ps early (reference delay -114 ps instead of +162 ps). Independent reference
here: the same deck at a 2 ps max step (converged: 10 ps and 3 ps agree within 0.3 ps).
"""
import shutil

import pytest

from hushwire.liberty import cells as cellmod
from hushwire.liberty.char import (Index, _flop_jobs, _netlist_file, job_dff_constraint)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

TOL_DREF = 3e-12    # s: production step vs 2 ps step (one bisection step here is 8.8 ps)


def _hold_job(tmp_path, **extra):
    c = cellmod.load_cell("dfrtp_1")
    c.seq = cellmod.sequential_roles(c.name)
    run_dir = tmp_path
    net = _netlist_file(c, run_dir, None)
    idx = Index(slews=(1.6,), load_frac=(0.1,), cons_slews=(1.6,), nbis=0)
    common = dict(corner="ff", temp=150.0, vdd=1.95, dir=str(run_dir), cell=c.name,
                  cell_short=c.short, netlist=net, wp_out=cellmod.output_pmos_width(c),
                  slews=idx.slews, loads=idx.loads(c), out=c.outputs[0])
    job = [j for j in _flop_jobs(c, common, idx)
           if j["type"] == "cons" and j["kind"] == "hold_rising" and j["cdir"] == "rise"][0]
    job.update(extra)
    job["deck"] = job["deck"].replace(".sp", f"_{len(extra)}.sp")
    return job


def test_hold_reference_delay_independent_of_time_step(tmp_path, record_property):
    # production step; raises HushwireError ("reference capture failed") with the old step
    prod = job_dff_constraint(_hold_job(tmp_path))["rows"][0]
    fine = job_dff_constraint(_hold_job(tmp_path, tmax=2e-12))["rows"][0]
    dref, dref_fine = prod[4], fine[4]
    record_property("dref_ps", dref * 1e12)
    record_property("dref_fine_ps", dref_fine * 1e12)
    assert dref_fine > 0, f"converged clk->Q reference {dref_fine * 1e12:.1f} ps"
    assert abs(dref - dref_fine) <= TOL_DREF, \
        f"reference delay {dref * 1e12:.1f} ps vs {dref_fine * 1e12:.1f} ps at a 2 ps step"
