# hushwire

```sh
pip install -e '.[test]'                                   # set up a fresh machine (needs ngspice, Magic, OpenSTA, Yosys, $PDK_ROOT with sky130A)
hushwire fit-device sky130_fd_pr__nfet_01v8 --w 1 --l 0.15 --corner ss --temp -40,25,125,150   # main job
python -m pytest -n auto -q                                # run the tests (the landing check; .ci/run calls exactly this)
```

Coupled-bus delay and crosstalk at 150 C junction temperature for library and timing engineers,
on sky130A (ihp-sg13g2 later). Every number comes from hushwire's own ngspice runs; the kit's
Liberty is read only as an independent reference.

## Layout
| module | job |
|---|---|
| `hushwire/kit.py` | where sky130A lies, model-library sections, device names, bins (read from `continuous/models_fet.spice`) |
| `hushwire/spice/` | thin ngspice runner: deck templates (`templates/*.sp`), `ngspice -b`, `wrdata` and `.meas` readers; failures raise with the deck path and ngspice's message |
| `hushwire/device/` | Sakurai–Newton nth-power models (`nthpower.py` holds the equations, eqs (8)–(13)) |
| `hushwire/cell/` | standard-cell output stage folded into effective driver widths |
| `hushwire/wire/` | per-length R, C, Cc from Magic; partial inductance |
| `hushwire/fdtd/` | coupled n-line RLC FDTD with nth-power CMOS drivers; SPEF |
| `hushwire/liberty/` | NLDM Liberty from ngspice; Liberty header reader |
| `hushwire/sta/` | OpenSTA Tcl, replay of `write_path_spice`, SDF with crosstalk |
| `hushwire/cli.py` | parses and dispatches only |

Generated output goes to `runs/` (git-ignored; `$HUSHWIRE_RUNS` moves it). Every file is written
to a temporary name and renamed, so a failed run never leaves half a file.

## Corners
Corner names are the kit's `.lib` section names (`tt ss ff sf fs`). In sky130A's combined model
library the `sf` section gives a **fast nMOS and slow pMOS** (and `fs` the reverse), opposite to the
header comment in `sky130.lib.spice`; hushwire labels corners by what the measured currents show.

## Temperatures
The kit's models are qualified to 125 C. Anything above (hushwire's 150 C corners) extrapolates
them, and every output that holds such a number says so.

## Dependencies
numpy, scipy, lmfit, pandas, matplotlib; pytest for tests. `pytest-xdist` is added because the
landing check runs ngspice-heavy stages in parallel to stay inside 60 minutes on 2 cores.
