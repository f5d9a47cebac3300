"""`hushwire rlc`: per-length R, L, C of parallel wires from Magic (parses and dispatches only)."""
import sys
from pathlib import Path

from ..errors import HushwireError


def register(sub):
    p = sub.add_parser("rlc", help="per-length R, L, C, Cc of N parallel wires (Magic extraction)")
    p.add_argument("--layer", required=True, help="li1, met1..met5")
    p.add_argument("--pitch", default="min", choices=["min", "2x"],
                   help="min: DRC minimum width and space; 2x: doubled minimum pitch, minimum width")
    p.add_argument("--lines", type=int, default=3, help="signal lines, 2..8")
    p.add_argument("--width", type=float, help="wire width, um (overrides --pitch)")
    p.add_argument("--space", type=float, help="wire spacing, um (overrides --pitch)")
    p.add_argument("--shields", type=int, default=0, help="grounded shield lines on each side")
    p.add_argument("--length-a", type=float, default=50.0, help="first extraction length, um")
    p.add_argument("--length-b", type=float, default=100.0, help="second extraction length, um")
    p.add_argument("--holdout", type=float, default=None,
                   help="also extract this length (um) and compare with the per-length prediction")
    p.add_argument("--spice", help="write a ladder subcircuit to this file")
    p.add_argument("--length", type=float, help="ladder length, um (with --spice)")
    p.add_argument("--segments", type=int, default=10, help="ladder segments (with --spice)")
    p.add_argument("--model", default="pi", choices=["T", "pi", "reduced"], help="ladder segment type")
    p.add_argument("-o", "--output", help="output JSON (default: <run folder>/rlc.json)")
    p.set_defaults(func=run)


def run(args):
    from .rlc import extract
    from .ladder import write_ladder
    if args.spice and not args.length:
        raise HushwireError("--spice needs --length (um)")
    lp = extract(args.layer, args.lines, args.pitch, args.width, args.space, args.shields,
                 lengths_um=(args.length_a, args.length_b), holdout_um=args.holdout)
    out = Path(args.output) if args.output else Path(lp.meta["run_dir"]) / "rlc.json"
    if args.spice:
        write_ladder(args.spice, lp, args.length * 1e-6, args.segments, args.model)
    lp.save(out)
    print(lp.text_table())
    h = lp.meta.get("holdout")
    if h:
        print(f"held-out {h['length_um']:g} um: worst error R {h['worst_err_R']:.2e}, "
              f"C {h['worst_err_C']:.2e} (with end residue {h['worst_err_C_with_end']:.2e})")
    print(f"wrote {out}" + (f" and {args.spice}" if args.spice else ""), file=sys.stderr)
    return 0
