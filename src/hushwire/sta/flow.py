"""The work behind `hushwire sta | replay | sdf` (cmd.py only parses)."""
import sys
from pathlib import Path

from ..errors import HushwireError
from ..fsio import atomic_write_text, new_run_dir
from .netlist import Bus, check_spef, read_spef
from .run import lib_info, make_spef, time_bus
from . import replay as rp
from . import sdf as sd


def _setup(args, tag):
    bus = Bus(lines=args.lines, victim=args.lines // 2 if args.victim is None else args.victim,
              driver=args.driver, receiver=args.receiver)
    info = lib_info(args.liberty, args.corner)          # missing Liberty: one-line error, nothing written
    if args.spef:       # a SPEF that does not fit the netlist: one-line error, nothing written
        check_spef(read_spef(args.spef), bus)
    if getattr(args, "sdf", None):
        if not Path(args.sdf).is_file():
            raise HushwireError(f"SDF file not found: {args.sdf}")
    run_dir = Path(args.run_dir).resolve() if args.run_dir else new_run_dir(tag)
    run_dir.mkdir(parents=True, exist_ok=True)
    if args.spef:
        spef, note = Path(args.spef), f"SPEF {args.spef}"
    else:
        spef, line, writer = make_spef(bus, args.layer, args.length_um, run_dir, args.nseg, args.pitch)
        note = (f"SPEF {spef} ({writer}; {args.layer} {args.pitch} pitch, {args.length_um:g} um, "
                f"{args.nseg} segments; line parameters from hushwire.wire.rlc)")
    print(f"hushwire {tag}: {info['name']} ({info['corner']}, {info['temp']:g} C, {info['vdd']:g} V); "
          f"{note}; run folder {run_dir}", file=sys.stderr)
    if info["extrapolated"]:
        print(f"note: {info['temp']:g} C extrapolates the kit's models (qualified to 125 C)", file=sys.stderr)
    return bus, info, spef, run_dir


def cmd_sta(args):
    bus, info, spef, run_dir = _setup(args, "sta")
    res = time_bus(info["path"], spef, bus, args.slew, args.load, run_dir, sdf=args.sdf,
                   corner=info["corner"])
    print((run_dir / "checks.txt").read_text())
    for arc in ("driver", "receiver"):
        for edge, d in res["dcalc"][arc].items():
            print(f"report_dcalc {arc} {edge}: delay {d['delay']:.4f} ns slew {d['slew']:.4f} ns")
    print(f"write_path_spice decks: {', '.join(res['decks'].values())}")
    return 0


def cmd_replay(args):
    bus, info, spef, run_dir = _setup(args, "replay")
    res = time_bus(info["path"], spef, bus, args.slew, args.load, run_dir, corner=info["corner"])
    fd, note = None, "hushwire FDTD column: given --spef, no line parameters to run the FDTD on"
    if not args.spef and not args.no_fdtd:
        from ..wire.rlc import LineParams
        from .fdtd import pin_cap_F, replay_column, victim_delays
        v = victim_delays(LineParams.load(run_dir / "line.json"), args.length_um * 1e-6, bus, info,
                          args.slew, pin_cap_F(run_dir / "net.txt"), nseg=args.nseg, cases=("quiet",))
        fd = replay_column(v)
    elif args.no_fdtd:
        note = "hushwire FDTD column: skipped (--no-fdtd)"
    rows = rp.replay(res, run_dir, fdtd=fd)
    text = rp.table(rows, fdtd_note=note)
    atomic_write_text(run_dir / "replay.md", text + "\n")
    print(text)
    return 0


def sdf_compare(info, spef, bus, slew, load, run_dir, source="ngspice", line=None, length_m=None,
                nseg=None):
    """OpenSTA without and with the crosstalk SDF, and the transistor-level coupled bus.
    source: where the SDF's cases come from: 'fdtd' (hushwire FDTD; needs line, length_m) or
    'ngspice' (the coupled-bus reference itself)."""
    run_dir = Path(run_dir)
    plain = time_bus(info["path"], spef, bus, slew, load, run_dir / "plain", spice=False,
                     corner=info["corner"])
    hint = max(p["path"]["delay"] for p in plain["paths"].values())
    cases = sd.coupled_reference(info, spef, bus, slew, load, run_dir, t_hint_ns=hint)
    fd = None
    if source == "fdtd":
        from .fdtd import pin_cap_F, victim_delays
        if line is None or not length_m:
            raise HushwireError("--source fdtd needs the line parameters: extract them "
                                "(--layer/--length-um) instead of giving --spef")
        fd = victim_delays(line, length_m, bus, info, slew, pin_cap_F(run_dir / "plain" / "net.txt"),
                           nseg=nseg)
        sdf_cases, label = sd.cases_from_fdtd(fd, plain), "hushwire FDTD"
        slews = sd.slews_from_fdtd(fd)
    elif source == "ngspice":
        sdf_cases, label, slews = cases, "ngspice coupled bus", None
    else:
        raise HushwireError(f"--source {source}: choose fdtd or ngspice")
    sdf_path = sd.write_sdf(run_dir / "bus_xtalk.sdf", bus, sdf_cases, label)
    with_sdf = time_bus(info["path"], spef, bus, slew, load, run_dir / "with_sdf", sdf=sdf_path,
                        spice=False, corner=info["corner"], assigned_slews=slews)
    rows = []
    for edge in ("rise", "fall"):
        for pd, mode in (("max", "out-of-phase"), ("min", "in-phase")):
            ref = cases[mode][edge]["path"]
            a = plain["paths"][f"{edge}_{pd}"]["path"]["delay"]
            b = with_sdf["paths"][f"{edge}_{pd}"]["path"]["delay"]
            rows.append({"edge": edge, "path_delay": pd, "mode": mode, "ref": ref,
                         "sta_plain": a, "sta_sdf": b,
                         "err_plain_pct": 100 * (a - ref) / ref, "err_sdf_pct": 100 * (b - ref) / ref})
    return {"plain": plain, "with_sdf": with_sdf, "cases": cases, "fdtd": fd, "source": label,
            "sdf": str(sdf_path), "rows": rows}


def compare_table(rows, source="SDF"):
    out = [f"| edge | path | coupled-bus ngspice (case) | OpenSTA, no SDF | err % | OpenSTA + SDF ({source}) | err % |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['edge']} | {r['path_delay']} | {r['ref']:.4f} ({r['mode']}) | {r['sta_plain']:.4f} | "
                   f"{r['err_plain_pct']:+.1f} | {r['sta_sdf']:.4f} | {r['err_sdf_pct']:+.1f} |")
    return "\n".join(out)


def cmd_sdf(args):
    bus, info, spef, run_dir = _setup(args, "sdf")
    line = None
    if not args.spef:
        from ..wire.rlc import LineParams
        line = LineParams.load(run_dir / "line.json")
    elif args.source == "fdtd":
        raise HushwireError("--source fdtd needs the line parameters: extract them "
                            "(--layer/--length-um) instead of giving --spef")
    out = sdf_compare(info, spef, bus, args.slew, args.load, run_dir, source=args.source, line=line,
                      length_m=args.length_um * 1e-6, nseg=args.nseg)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        atomic_write_text(args.out, Path(out["sdf"]).read_text())
        out["sdf"] = args.out
    for pd in ("max", "min"):
        print(f"== victim path, rise, {pd}: report_checks without SDF (coupling capacitors grounded)")
        print((run_dir / "plain" / f"path_rise_{pd}.txt").read_text())
        print(f"== victim path, rise, {pd}: report_checks with {out['sdf']} ({out['source']})")
        print((run_dir / "with_sdf" / f"path_rise_{pd}.txt").read_text())
    t = compare_table(out["rows"], out["source"])
    atomic_write_text(run_dir / "sdf_compare.md", t + "\n")
    print(t)
    return 0
