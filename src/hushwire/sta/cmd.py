"""`hushwire sta`, `hushwire replay`, `hushwire sdf`: parse and dispatch only."""
from pathlib import Path


def _common(p):
    p.add_argument("--liberty", required=True,
                   help="Liberty file, or a kit corner name such as tt_025C_1v80 (read in place)")
    p.add_argument("--corner", help="model corner (tt ss ff sf fs); default: from the library name")
    g = p.add_argument_group("parasitics: --spef FILE, or extract and write one")
    g.add_argument("--spef", help="SPEF of the bus (nets w0..wN-1)")
    g.add_argument("--layer", default="met2", help="layer for extraction when no --spef (default met2)")
    g.add_argument("--length-um", type=float, default=1000.0, help="line length when no --spef")
    g.add_argument("--nseg", type=int, default=20, help="RC segments per line when no --spef")
    g.add_argument("--pitch", default="min", choices=("min", "2x"))
    p.add_argument("--lines", type=int, default=3)
    p.add_argument("--victim", type=int, default=None, help="victim line (default: the middle one)")
    p.add_argument("--driver", default="sky130_fd_sc_hd__buf_4")
    p.add_argument("--receiver", default="sky130_fd_sc_hd__buf_1")
    p.add_argument("--slew", type=float, default=0.1, help="input transition, ns")
    p.add_argument("--load", type=float, default=0.01, help="output load, pF")
    p.add_argument("--run-dir", help="output folder (default: a new one under runs/)")


def register(sub):
    p = sub.add_parser("sta", help="time the bus in OpenSTA (report_dcalc, report_checks, write_path_spice)")
    _common(p)
    p.add_argument("--sdf", help="SDF to read after the SPEF")
    p.set_defaults(func=_sta)
    p = sub.add_parser("replay", help="replay OpenSTA's write_path_spice deck in ngspice; side-by-side table")
    _common(p)
    p.add_argument("--no-fdtd", action="store_true", help="skip the hushwire FDTD column")
    p.set_defaults(func=_replay)
    p = sub.add_parser("sdf", help="write a crosstalk-aware SDF; report_checks with and without it")
    _common(p)
    p.add_argument("--out", help="SDF path (default: <run folder>/bus_xtalk.sdf)")
    p.add_argument("--source", default="fdtd", choices=("fdtd", "ngspice"),
                   help="crosstalk cases from hushwire FDTD (default) or the coupled-bus ngspice run")
    p.set_defaults(func=_sdf)


def _sta(args):
    from .flow import cmd_sta
    return cmd_sta(args)


def _replay(args):
    from .flow import cmd_replay
    return cmd_replay(args)


def _sdf(args):
    from .flow import cmd_sdf
    return cmd_sdf(args)
