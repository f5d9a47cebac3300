"""Per-point dfrtp_1 constraint and min_pulse_width figures of one or more hushwire Liberty files
against the kit's Liberty at the same corner (kit interpolated at our index points, as in
`hushwire lib-compare`). Values in ps.

    python bench/liberty_flop_vs_kit.py ours_plain.lib ours_extracted.lib [--kit KIT.lib]
"""
import argparse

from hushwire.liberty.compare import compare_files

ARCS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--kit", default=None)
    a = ap.parse_args()
    table = {}
    for lib in a.libs:
        for r in compare_files(lib, a.kit):
            if r.get("arc") not in ARCS or "ours" not in r:
                continue
            k = (r["arc"], r["quantity"], r.get("pin"), r.get("slew"), r.get("load"))
            table.setdefault(k, {})["kit"] = r["kit"] * 1e3
            table[k][lib] = r["ours"] * 1e3
    print("| arc | quantity | pin | constrained slew | related slew | kit | "
          + " | ".join(a.libs) + " |")
    print("|" + "---|" * (6 + len(a.libs)))
    for k, v in table.items():
        cs = "-" if k[3] is None else f"{k[3]:g}"
        rs = "-" if k[4] is None else f"{k[4]:g}"
        print(f"| {k[0]} | {k[1]} | {k[2]} | {cs} | {rs} | {v['kit']:.1f} | "
              + " | ".join(f"{v[l]:.1f}" if l in v else "-" for l in a.libs) + " |")


if __name__ == "__main__":
    main()
