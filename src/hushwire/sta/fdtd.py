"""hushwire FDTD of the victim: delay from the driver's input (threshold crossing) to the far end
(the receiver's input pin), for the quiet / in-phase / out-of-phase aggressor cases, both edges.

Built from hushwire.fdtd's public pieces (bus.build, run_fdtd, figures, cell_driver). The far-end
load is the receiver's input pin capacitance as OpenSTA reported it (net.txt). The drivers run at
the Liberty's nom_voltage (info['vdd']), like the ngspice decks beside them.
"""
import dataclasses
import re
from pathlib import Path

from ..errors import HushwireError

CASES = ("quiet", "in-phase", "out-of-phase")


def available():
    try:
        from ..fdtd import bus, drivers  # noqa: F401
        return True, ""
    except ImportError as e:
        return False, f"hushwire.fdtd not importable ({e})"


def pin_cap_F(net_txt):
    m = re.search(r"Pin capacitance: ([0-9.]+)(?:-([0-9.]+))?", Path(net_txt).read_text())
    if not m:
        raise HushwireError(f"{net_txt}: no pin capacitance line")
    lo = float(m.group(1))
    hi = float(m.group(2) or lo)
    return 0.5 * (lo + hi) * 1e-12


def victim_delays(line, length_m, bus_sta, info, slew_ns, load_F, nseg=None, cases=CASES):
    """{case: {edge: {'delay': ns, 'slew': ns}}} of the victim's far end."""
    from ..fdtd import bus as B
    from ..fdtd.drivers import cell_driver
    roles = ["victim" if i == bus_sta.v else "aggressor" for i in range(bus_sta.lines)]
    # the Liberty's nom_voltage: the same supply as the ngspice replay / coupled-bus decks
    cd = cell_driver(bus_sta.driver, info["corner"], info["temp"], vdd=float(info["vdd"]))
    thr = info["thresholds"]
    out = {}
    for case in cases:
        out[case] = {}
        for edge in ("rise", "fall"):
            base = B.build(line, length_m, roles, "in-phase", cd, load_F, slew_ns * 1e-9, thr, nseg=nseg)
            up = edge == "rise"
            gates, rises = [], []
            for r, d in zip(roles, base.drivers):
                if r == "victim" or case == "in-phase":
                    want = up
                elif case == "out-of-phase":
                    want = not up
                else:
                    want = None
                if want is None:
                    gates.append(d.hold(out_high=False))   # quiet: held low, as in the coupled-bus deck
                    rises.append(None)
                    continue
                in_rises = want != d.inverting
                ramp = B._ramp(slew_ns * 1e-9, thr, in_rises)
                t50 = B.T_START + ramp / 2
                gates.append(d.gate(want, t50, ramp, slew_in=slew_ns * 1e-9))
                rises.append(want)
                if r == "victim":
                    t_in50 = t50
            bb = dataclasses.replace(base, case=case if case != "quiet" else "victim-alone",
                                     gates=gates, out_rises=rises, t_in50=t_in50)
            r = B.run_fdtd(bb)
            f = B.figures(bb, r.t, r.v_far, r.i_supply)
            out[case][edge] = {"delay": f["delay_s"] * 1e9, "slew": f["slew_s"] * 1e9,
                               "notes": list(bb.notes)}
    return out


def replay_column(fd):
    """{edge: {'drv+wire': ns}} for replay's FDTD column (quiet aggressors)."""
    return {edge: {"drv+wire": v["delay"]} for edge, v in fd["quiet"].items()}
