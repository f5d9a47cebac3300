"""Layout-extracted cell netlists (liberty/extract.py): Magic extraction of inv_1.

Independent references: the kit's plain SPICE netlist (devices), the Magic .ext-derived caps summed
on the input net (the rise of the ngspice-measured pin capacitance), the kit's Liberty (pin
capacitance of inv_1 A).
"""
import re
import shutil

import pytest

from hushwire import kit
from hushwire.liberty import cells as cellmod
from hushwire.liberty.char import characterize
from hushwire.liberty.extract import device_mismatch, extract_cell, net_caps, split_subckt
from hushwire.liberty.reader import read_cells

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("magic") is None,
                                reason="ngspice or magic not installed")

CELL = "sky130_fd_sc_hd__inv_1"
TOL_KIT_CAP = 0.10   # extracted inv_1 A capacitance vs the kit's Liberty (measured 5.1 %)


def _kit_plain_devices(name):
    """(ports, sorted device tuples) read straight from the kit's plain SPICE file."""
    text = kit.cell_spice().read_text()
    m = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    devs = []
    for ln in m.group(2).splitlines():
        t = ln.split()
        p = dict(x.split("=") for x in t[6:])
        um = lambda s: float(s[:-1]) if s.endswith("u") else float(s) * 1e6  # noqa: E731
        devs.append((t[5], t[2], tuple(sorted((t[1], t[3]))), t[4],
                     round(um(p["w"]) / 1e6, 3), round(um(p["l"]) / 1e6, 3)))
    return m.group(1).split(), sorted(devs)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    d = tmp_path_factory.mktemp("extract")
    sub, caps = extract_cell("inv_1", d)
    return sub, caps


def test_devices_and_ports_match_kit_plain_netlist(extracted):
    sub, _ = extracted
    ports, devs, _ = split_subckt(sub, CELL)
    kports, kdevs = _kit_plain_devices(CELL)
    assert ports == kports
    got = []
    for ln in devs:
        t = ln.split()
        p = dict(x.split("=") for x in t[6:])
        # extracted w/l are in the models' scaled unit (um, .option scale=1u)
        got.append((t[5], t[2], tuple(sorted((t[1], t[3]))), t[4],
                    round(float(p["w"]), 3), round(float(p["l"]), 3)))
    assert sorted(got) == kdevs


def test_mismatch_check_catches_a_changed_length():
    c = cellmod.load_cell("inv_1")
    _, trs = cellmod.parse_subckt(c.subckt.replace("l=150000u", "l=300000u", 1), CELL)
    bad = device_mismatch(c.transistors, trs)
    assert len(bad) == 2, bad          # one device only in plain, one only in the edited copy


def test_pin_cap_rises_by_the_extracted_input_cap(extracted, tmp_path):
    """ngspice-measured pin capacitance of A: extracted minus plain must be 0.5-2x the
    capacitance Magic put on net A (coupling to Y counts once here; its Miller effect can up to
    double it), and the extracted value must be within TOL_KIT_CAP of the kit's Liberty."""
    _, caps = extracted
    ca = net_caps(caps)["A"] * 1e12      # pF
    assert ca > 0
    got = {}
    for kind in ("plain", "extracted"):
        lib = characterize("inv_1", "tt", 25, 1.8, tmp_path / f"{kind}.lib", index="small",
                           jobs=2, run_dir=tmp_path / kind, progress=False, netlist=kind)
        got[kind] = float(read_cells(lib, [CELL])[CELL].one("pin", "A").attrs["capacitance"])
    rise = got["extracted"] - got["plain"]
    assert 0.5 * ca <= rise <= 2.0 * ca, (got, ca)
    kcap = float(read_cells(kit.cell_liberty("tt_025C_1v80"), [CELL])[CELL]
                 .one("pin", "A").attrs["capacitance"])
    assert abs(got["extracted"] / kcap - 1) <= TOL_KIT_CAP, (got, kcap)


def test_bad_netlist_option_names_it(tmp_path):
    from hushwire.errors import HushwireError
    with pytest.raises(HushwireError, match="--netlist 'layout'"):
        characterize("inv_1", "tt", 25, 1.8, tmp_path / "x.lib", index="small",
                     run_dir=tmp_path / "run", progress=False, netlist="layout")
    assert not (tmp_path / "x.lib").exists()
