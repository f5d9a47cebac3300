# Liberty from layout-extracted cell netlists vs the plain netlists (issue 6)

hushwire `lib --netlist extracted` characterises Magic layout extractions of the kit's cells instead
of the kit's plain transistor netlists. Every number here comes from hushwire's own ngspice runs; the
kit Liberty is only the reference (`hushwire lib-compare`, bilinear interpolation of the kit's
tables at our index points, error = ours/kit - 1).

## Extraction method (src/hushwire/liberty/extract.py, templates/extract_cell.tcl)

- Magic batch (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`)
  loads `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag` in the run folder, `extract all`,
  `ext2spice lvs`, `ext2spice format ngspice`, `ext2spice cthresh 0`.
- **Capacitance only**: every coupling and substrate capacitance is kept (cthresh 0); **no
  resistance** (extresist is not run). Devices also gain ad/as/pd/ps (diffusion area/perimeter,
  i.e. junction capacitance), which the plain netlists do not have.
- The written subckt has the plain netlist's port order (ports compared as a set, error if they
  differ) and the kit's model names (`sky130_fd_pr__nfet_01v8`, `..._pfet_01v8_hvt`) with w/l in
  the models' scaled unit (um, `.option scale=1u` of the kit's model files: same metres as the
  plain `w=650000u`). A netlist that sets `.option` is refused.
- About 0.5-0.7 s of Magic per cell. The wall time of the 7-cell tt run was about the same
  (plain 65 s, extracted 63 s, `-j 2`).

## Device check (LVS-like)

- Built in: before use, each extracted device is compared with the plain netlist by (model, gate
  net, drain/source nets unordered, bulk net, W, L rounded to 1 nm) as a multiset; any difference
  is an error naming the cell. All 13 sample cells (inv_1 ... dfrtp_1) match exactly, internal net
  names included (2 to 40 devices per cell).
- netgen 1.5.321 with the kit's `sky130A_setup.tcl` plus `ignore class c` (the extracted caps are
  not devices): "Circuits match uniquely" for inv_1, inv_2, buf_1, buf_4, nand2_1, nor2_1, xor2_1
  (netgen merges parallel fingers, so it reports 2/2/4/4/4/4/10 devices on both sides).

## tt / 25 C / 1.80 V, 5x5 index: |ours/kit - 1|, median and worst

Cells inv_1, inv_2, buf_1, buf_4, nand2_1, nor2_1, xor2_1. "devices-only" = the extracted
netlist with its C lines removed (junction area/perimeter only): it separates the two effects.

| arc | quantity | n | plain median | plain worst | extracted median | extracted worst | devices-only median |
|---|---|---|---|---|---|---|---|
| combinational:negative_unate | cell_fall | 136 | 5.1 % | 88.8 % | 3.5 % | 40.3 % | 4.0 % |
| combinational:negative_unate | cell_rise | 136 | 12.3 % | 32.7 % | 17.4 % | 46.2 % | 12.9 % |
| combinational:negative_unate | fall_transition | 136 | 4.3 % | 31.3 % | 6.2 % | 17.0 % | 3.2 % |
| combinational:negative_unate | rise_transition | 136 | 11.0 % | 37.3 % | 17.6 % | 37.3 % | 11.1 % |
| combinational:positive_unate | cell_fall | 68 | 9.0 % | 28.6 % | 6.3 % | 14.3 % | 4.1 % |
| combinational:positive_unate | cell_rise | 68 | 11.5 % | 32.1 % | 10.1 % | 17.1 % | 8.3 % |
| combinational:positive_unate | fall_transition | 68 | 8.1 % | 37.0 % | 5.1 % | 35.0 % | 6.4 % |
| combinational:positive_unate | rise_transition | 68 | 9.8 % | 53.1 % | 12.4 % | 57.6 % | 8.6 % |
| pin_capacitance | capacitance | 10 | 13.3 % | 23.6 % | 5.2 % | 7.5 % | 13.2 % |
| pin_capacitance | fall_capacitance | 10 | 10.0 % | 20.3 % | 9.3 % | 13.0 % | 9.7 % |
| pin_capacitance | rise_capacitance | 10 | 17.3 % | 26.6 % | 1.8 % | 5.5 % | 17.3 % |

Signed medians (positive: ours larger / slower than the kit):

| arc | quantity | plain | extracted | devices-only |
|---|---|---|---|---|
| pin_capacitance | capacitance | -13.3 % | +5.2 % | -13.2 % |
| pin_capacitance | rise_capacitance | -17.3 % | +0.7 % | -17.3 % |
| pin_capacitance | fall_capacitance | -10.0 % | +9.3 % | -9.7 % |
| combinational:negative_unate | cell_rise | +9.2 % | +17.4 % | +12.9 % |
| combinational:negative_unate | cell_fall | -3.9 % | +2.0 % | -0.5 % |
| combinational:negative_unate | rise_transition | +8.2 % | +17.6 % | +11.1 % |
| combinational:negative_unate | fall_transition | -2.0 % | +6.2 % | -0.9 % |
| combinational:positive_unate | cell_rise | -8.4 % | +10.1 % | -3.0 % |
| combinational:positive_unate | cell_fall | -9.0 % | +6.3 % | -4.1 % |
| combinational:positive_unate | rise_transition | -0.2 % | +12.4 % | +2.9 % |
| combinational:positive_unate | fall_transition | -6.8 % | +4.7 % | -6.4 % |

Pin capacitance per pin (`capacitance`):

| cell | pin | plain fF | extracted fF | kit fF | plain err | extracted err |
|---|---|---|---|---|---|---|
| inv_1 | A | 2.053 | 2.419 | 2.302 | -10.8 % | +5.1 % |
| inv_2 | A | 4.105 | 4.693 | 4.459 | -7.9 % | +5.2 % |
| buf_1 | A | 1.633 | 2.236 | 2.103 | -22.4 % | +6.3 % |
| buf_4 | A | 2.051 | 2.579 | 2.400 | -14.5 % | +7.5 % |
| nand2_1 | A | 2.053 | 2.480 | 2.315 | -11.3 % | +7.1 % |
| nand2_1 | B | 2.009 | 2.414 | 2.324 | -13.5 % | +3.9 % |
| nor2_1 | A | 2.023 | 2.440 | 2.373 | -14.8 % | +2.8 % |
| nor2_1 | B | 2.052 | 2.496 | 2.353 | -12.8 % | +6.1 % |
| xor2_1 | A | 3.804 | 4.370 | 4.377 | -13.1 % | -0.2 % |
| xor2_1 | B | 3.317 | 4.266 | 4.339 | -23.6 % | -1.7 % |

Rise of the ngspice-measured pin capacitance vs the capacitance Magic put on the input net (sum of
its C lines touching the net; the coupling to the output is counted once there but is amplified by
the Miller effect in the measurement):

| cell | pin | Magic cap on net (fF) | ngspice extracted - plain (fF) | ratio |
|---|---|---|---|---|
| inv_1 | A | 0.319 | 0.366 | 1.15 |
| inv_2 | A | 0.499 | 0.587 | 1.18 |
| buf_1 | A | 0.410 | 0.603 | 1.47 |
| buf_4 | A | 0.354 | 0.528 | 1.49 |
| nand2_1 | A | 0.342 | 0.427 | 1.25 |
| nand2_1 | B | 0.357 | 0.405 | 1.14 |
| nor2_1 | A | 0.372 | 0.418 | 1.12 |
| nor2_1 | B | 0.357 | 0.444 | 1.24 |
| xor2_1 | A | 0.520 | 0.565 | 1.09 |
| xor2_1 | B | 0.823 | 0.949 | 1.15 |

## ff / -40 C / 1.95 V, 5x5 index (the corner of the rise_transition miss)

| arc | quantity | n | plain median | plain worst | extracted median | extracted worst |
|---|---|---|---|---|---|---|
| combinational:negative_unate | cell_fall | 136 | 12.8 % | 1067.0 % | 17.3 % | 1604.2 % |
| combinational:negative_unate | cell_rise | 136 | 19.8 % | 58.1 % | 28.3 % | 59.0 % |
| combinational:negative_unate | fall_transition | 136 | 4.2 % | 23.6 % | 4.4 % | 20.8 % |
| combinational:negative_unate | rise_transition | 136 | 25.7 % | 57.6 % | 32.0 % | 60.9 % |
| combinational:positive_unate | cell_fall | 72 | 4.8 % | 13.8 % | 13.9 % | 35.9 % |
| combinational:positive_unate | cell_rise | 72 | 18.0 % | 38.4 % | 29.6 % | 241.4 % |
| combinational:positive_unate | fall_transition | 72 | 6.1 % | 88.6 % | 7.8 % | 32.2 % |
| combinational:positive_unate | rise_transition | 72 | 20.0 % | 43.4 % | 27.8 % | 33.4 % |
| pin_capacitance | capacitance | 10 | 11.6 % | 22.6 % | 6.2 % | 8.5 % |
| pin_capacitance | fall_capacitance | 10 | 8.1 % | 19.2 % | 10.6 % | 14.8 % |
| pin_capacitance | rise_capacitance | 10 | 15.7 % | 25.6 % | 1.9 % | 5.6 % |

Signed medians:

| arc | quantity | plain | extracted |
|---|---|---|---|
| pin_capacitance | capacitance | -11.6 % | +6.2 % |
| pin_capacitance | rise_capacitance | -15.7 % | +1.3 % |
| pin_capacitance | fall_capacitance | -8.1 % | +10.6 % |
| combinational:negative_unate | cell_rise | +19.7 % | +28.3 % |
| combinational:negative_unate | cell_fall | +8.6 % | +15.3 % |
| combinational:negative_unate | rise_transition | +25.0 % | +32.0 % |
| combinational:negative_unate | fall_transition | +0.1 % | +3.6 % |
| combinational:positive_unate | cell_rise | +17.7 % | +29.6 % |
| combinational:positive_unate | cell_fall | -3.0 % | +13.9 % |
| combinational:positive_unate | rise_transition | +19.2 % | +27.8 % |
| combinational:positive_unate | fall_transition | -2.9 % | +7.8 % |

## Findings

- **Pin capacitance: explained by layout parasitics.** Plain netlists are low on every pin
  (median -13 %, worst -24 % at tt); extracted: median 5.2 %, worst 7.5 % (tt), 6.2 % / 8.5 %
  (ff/-40). rise_capacitance median 1.8 % (tt). The junction-only variant leaves pin capacitance
  unchanged (-13.2 %), so it is the wiring/coupling capacitance on the input net; ngspice sees
  1.1-1.5x Magic's net capacitance (Miller on the input-output coupling).
- **Rise transition / rise delay: NOT explained; the premise was wrong in sign.** The ff/-40
  negative_unate rise_transition miss (25.7 % median, plain) is ours being **slower** than the kit
  (signed median +25.0 %), not faster. Parasitics slow every edge further: extracted +32.0 %
  (ff/-40) and +17.6 % (tt, from +8.2 %). Of the tt increase on negative_unate rise_transition,
  +2.9 points come from the junction area/perimeter, the rest from wiring capacitance. So
  extraction makes every rise quantity worse against the kit at both corners; the cause of the
  slow pull-up (pfet_01v8_hvt drive vs the kit's characterisation) remains open and is not
  a missing parasitic.
- Fall quantities at tt: extracted medians are within 2-7 % (cell_fall negative_unate worst
  improves 88.8 % -> 40.3 %); worst values of several hundred % at ff/-40 are at slow-input /
  light-load points where the kit's delay is near zero or negative (ratio blows up), both variants.
- Resistance is not extracted (no extresist): for these small cells it would further slow edges,
  i.e. away from the kit on rise.

## Commands

```
C=inv_1,inv_2,buf_1,buf_4,nand2_1,nor2_1,xor2_1
hushwire lib --cells $C --corner tt --temp 25 --vdd 1.80 --index 5x5 -j 2 --netlist plain     -o runs/extr/p/sky130_fd_sc_hd__tt_025C_1v80.lib
hushwire lib --cells $C --corner tt --temp 25 --vdd 1.80 --index 5x5 -j 2 --netlist extracted -o runs/extr/e/sky130_fd_sc_hd__tt_025C_1v80.lib
hushwire lib --cells $C --corner ff --temp -40 --vdd 1.95 --index 5x5 -j 2 --netlist plain     -o runs/extr/ffp/sky130_fd_sc_hd__ff_n40C_1v95.lib
hushwire lib --cells $C --corner ff --temp -40 --vdd 1.95 --index 5x5 -j 2 --netlist extracted -o runs/extr/ffe/sky130_fd_sc_hd__ff_n40C_1v95.lib
hushwire lib-compare runs/extr/p/sky130_fd_sc_hd__tt_025C_1v80.lib     # etc. for each library
netgen -batch lvs "<run>/extract/sky130_fd_sc_hd__inv_1.sp sky130_fd_sc_hd__inv_1" \
       "<plain subckt file> sky130_fd_sc_hd__inv_1" setup.tcl out   # setup.tcl: source sky130A_setup.tcl; ignore class c
```
Signed medians and the devices-only variant: `hushwire.liberty.compare.compare_files` rows
(`rel`), devices-only via `characterize(..., netlists={cell: extracted file without C lines})`.
Test: `python -m pytest -q tests/test_extract.py` (inv_1: devices vs the kit's plain SPICE;
extracted minus plain pin capacitance within 0.5-2x Magic's input-net capacitance; extracted
inv_1 A within 10 % of the kit Liberty, measured 5.1 %).

## R+C extraction: `--netlist extracted-rc` (issue 6 follow-up)

Hypothesis tested: the remaining fast bias of the multi-stage buffers at ss/100 C (buf_8 ~-24 %
extracted, C only) and the dfrtp_1 recovery/removal offsets are missing wiring/poly/contact
resistance.

Method (extract.py `extract_cell_rc`, templates/extract_cell_rc.tcl): one Magic run writes the
capacitance-only netlist and, after `ext2sim labels on`, `ext2sim`, `extresist tolerance 1`,
`extresist all`, `ext2spice extresist on`, `ext2spice rthresh 0`, the R+C netlist. hushwire keeps
extresist's resistors and the devices on their sub-nodes (device check against the plain netlist
with each terminal mapped back to its parent net: all sample cells pass). Not kept: Magic's
capacitors in the R+C file (extresist moves coupling capacitance to the substrate at both ends and
keeps some couplings too: buf_8 12.1 fF total vs 7.0 fF capacitance-only). Instead every
capacitance-only capacitor is split over the sub-nodes by extresist's node weights (half from each
end, tied to the nearest node of the other net), so per-net totals equal `extracted` and only R is
added. Well nets (VPB, VNB: bulk only) are collapsed to their port (Magic would put up to ~12 kOhm of
pwell resistance from the label point; taps are outside the cell). Resistors kept: inv_1 9, buf_8
194, bufbuf_8 225, clkbuf_16 353, dfrtp_1 228. Sheet values come from the tech file (locali
12.8 Ohm/sq, poly 48.2 Ohm/sq, pdiff/ndiff contacts 585/185 Ohm each, poly contact 152 Ohm): the
largest pieces are contact and diffusion resistance between the rails/outputs and the device
terminals (inv_1: VPWR -> pMOS source 265 Ohm, VGND -> nMOS source 167 Ohm, A -> gates 158 +
158/231 Ohm).

### ss / 100 C / 1.60 V, 5x5: signed median ours/kit - 1 per cell

Delay = cell_rise and cell_fall together, transition = rise and fall together (50 points each).

| cell | arc | quantity | n | plain | extracted | extracted-rc |
|---|---|---|---|---|---|---|
| inv_2 | comb | delay | 50 | -14.3 % | -7.8 % | -2.7 % |
| inv_2 | comb | transition | 50 | -8.7 % | -1.9 % | -0.1 % |
| inv_2 | pin | capacitance | 1 | -10.0 % | +3.2 % | +3.2 % |
| buf_1 | comb | delay | 50 | -19.8 % | -6.5 % | -2.2 % |
| buf_1 | comb | transition | 50 | -21.6 % | -3.7 % | +0.3 % |
| buf_1 | pin | capacitance | 1 | -22.6 % | +6.2 % | +6.2 % |
| buf_4 | comb | delay | 50 | -20.4 % | -15.3 % | -7.5 % |
| buf_4 | comb | transition | 50 | -20.6 % | -14.8 % | -4.9 % |
| buf_4 | pin | capacitance | 1 | -17.0 % | +4.7 % | +4.7 % |
| buf_8 | comb | delay | 50 | -26.7 % | -21.9 % | -12.6 % |
| buf_8 | comb | transition | 50 | -27.0 % | -24.6 % | -12.6 % |
| buf_8 | pin | capacitance | 1 | -12.3 % | +4.8 % | +4.9 % |
| clkbuf_16 | comb | delay | 50 | -26.6 % | -20.3 % | -11.9 % |
| clkbuf_16 | comb | transition | 50 | -35.7 % | -25.7 % | -13.5 % |
| clkbuf_16 | pin | capacitance | 1 | -10.6 % | +7.4 % | +7.4 % |
| bufbuf_8 | comb | delay | 50 | -32.5 % | -21.3 % | -13.7 % |
| bufbuf_8 | comb | transition | 50 | -32.2 % | -26.5 % | -15.3 % |
| bufbuf_8 | pin | capacitance | 1 | -24.4 % | +6.8 % | +6.8 % |

Resistance alone (extracted-rc / extracted, median over the 25 points; kit not involved):

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_2 | 1.039 | 1.041 | 1.066 | 1.055 |
| buf_1 | 1.048 | 1.040 | 1.061 | 1.069 |
| buf_4 | 1.084 | 1.059 | 1.116 | 1.125 |
| buf_8 | 1.110 | 1.091 | 1.150 | 1.180 |
| clkbuf_16 | 1.143 | 1.092 | 1.274 | 1.162 |
| bufbuf_8 | 1.109 | 1.088 | 1.154 | 1.191 |

(tt/25 C 1.80 V, buf_4 3x3: median RC/C delay ratio 1.090, the figure the test bounds.)

Findings (ss/100 C):
- **R is a real part of the gap, about half of it for the big buffers**: buf_8 delay -21.9 ->
  -12.6 %, transition -24.6 -> -12.6 %; buf_4 -15.3 -> -7.5 % / -14.8 -> -4.9 %. The effect
  grows with drive strength (4-5 % on inv_2/buf_1, 9-11 % on buf_8/bufbuf_8 delays, up to 27 % on
  clkbuf_16 rise transition): the contact/diffusion resistance between rails and wide output
  devices is a larger fraction of their small on-resistance.
- Pin capacitance is unchanged by R (same capacitors), as it should be.
- Small cells (inv_2, buf_1) land within 3 % of the kit on delay and transition with R+C.
- The big buffers remain 12-15 % fast with R+C: R does not close the whole gap.
- Cost: the 6-cell ss run took 318 s with R+C vs 78 s C-only and 107 s plain (`-j 3`, shared
  machine); dfrtp_1 is far slower (see below).

### dfrtp_1, tt / 25 C / 1.80 V: not measured with R+C (superseded: measured after the RC reduction, next section)

Measured here (ours - kit, median of the 4 points inside the kit's index): recovery plain
+145.2 ps, extracted +34.9 ps; removal plain -183.5 ps, extracted -87.3 ps; CLK->Q (ours/kit - 1,
20 points) cell_rise -24.3 % / +9.6 %, cell_fall -34.9 % / +3.6 %. With R+C the run does not finish: the R+C dfrtp_1 netlist (40 devices,
228 resistors, 2846 re-attached capacitors) makes each constraint deck (3x3 points x 13 bisection
transients) exceed the 1800 s job timeout. `RESET_B removal_rising` failed with "simulation
failed (timed out after 1800 s; deck .../dfrtp_1__removal_rising_rise.sp)"; CLK->Q alone took
418 s (plain: 24 s). So the hypothesis for the recovery/removal offset (35/87 ps at tt/25
extracted) is **untested**. Next step: fewer nodes (merge sub-nodes joined by resistors below a
few ohm, merge the nearest-node capacitor pieces) and re-run.

### Commands

```
C=inv_2,buf_1,buf_4,buf_8,clkbuf_16,bufbuf_8
for n in plain extracted extracted-rc; do
  hushwire lib --cells $C --corner ss --temp 100 --vdd 1.60 --index 5x5 -j 3 --netlist $n \
      -o runs/rc/ss-$n/sky130_fd_sc_hd__ss_100C_1v60.lib
  hushwire lib-compare runs/rc/ss-$n/sky130_fd_sc_hd__ss_100C_1v60.lib \
      --kit $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
done
```
Per-cell signed medians: `hushwire.liberty.compare.compare_files(lib)` rows, `rel` grouped by cell
(cell_rise+cell_fall, rise+fall transition), median. RC/C ratios: `read_cells` tables of the two
libraries divided point by point. Tests (`python -m pytest -q tests/test_extract.py`): locali
strip at 10 and 30 um, Magic's port-to-gate resistance difference vs the tech file's 12.8 Ohm/sq x
80 squares (measured 1024.0 vs 1024 Ohm, 2 % bound); inv_1 R+C device check, resistors on A and
Y, capacitor totals per net pair equal to the capacitance-only extraction; buf_4 tt/25 3x3 median
RC/C delay ratio in 1.03-1.20 (measured 1.090).

## RC reduction and dfrtp_1 with R+C (issue 6, recovery/removal)

`--netlist extracted-rc` now reduces the network (extract.py `reduce_rc`, applied in
`extract_cell_rc`; `reduce=False` gives the unreduced reference). Steps, derived rather than tuned
against the kit:
1. resistors below `R_SHORT` = 1 Ohm: their end nodes are merged (a port or a device terminal
   names the merged node; two ports never merge). Bound: <= 1 Ohm in series with device
   on-resistances of >= ~500 Ohm, i.e. <~0.2 % per resistor. Measured on dfrtp_1 CLK->Q (4 points):
   1 Ohm moved delays by <= 0.08 ps, 10 Ohm by <= 0.25 ps. We kept 1 Ohm.
2. capacitor ends on supply sub-nodes (VPWR/VGND/VPB/VNB) are moved to the supply port: the rails
   are AC ground, and the error is the IR bounce between port and sub-node (mV against 1.8 V).
   This is the step that removes most of the capacitors: the nearest-node pieces to supply
   sub-nodes collapse into one capacitor per signal node.
3. internal sub-nodes (no port, no device terminal) with resistors to one or two neighbours are
   eliminated exactly (Gaussian elimination without fill): series R add, and the node's
   capacitors go to the neighbours in proportion to conductance (TICER's rule). The dropped pole
   is the node's own C/G: at most 0.33 fs on dfrtp_1.
4. parallel R and C are combined (exact).
Per-net capacitance totals (coupling counted on both nets) are checked equal to the input
(relative drift > 1e-9 is an error naming the cell and net), so they still equal `extracted`;
each net's resistors must still connect its remaining sub-nodes.

| cell | nodes | resistors | capacitors |
|---|---|---|---|
| inv_2 | 26 -> 22 | 23 -> 16 | 106 -> 75 |
| buf_4 | 69 -> 58 | 71 -> 55 | 364 -> 199 |
| buf_8 | 172 -> 147 | 194 -> 163 | 937 -> 533 |
| clkbuf_16 | 310 -> 271 | 353 -> 313 | 1691 -> 952 |
| dfrtp_1 | 208 -> 167 | 228 -> 176 | 2846 -> 977 |

Faithfulness (reduced vs unreduced, worst |ratio - 1| over the table, tt/25/1.80):
buf_4 5x5: cell_rise 0.038 %, cell_fall 0.043 %, rise_transition 0.24 %, fall_transition
0.075 %; inv_2 3x3 (the test, bound 1 %): 0.02 / 0.11 / 0.16 / 0.09 %. dfrtp_1 CLK->Q, 4 points
(20/80 ps slews x 0.75/4.5 fF): <= 0.085 ps. The unreduced dfrtp_1 constraint decks cannot be run
within the timeout, so reduced-vs-unreduced for the constraints themselves is not measured.

Cost (dfrtp_1 5x5, wall s; plain/extracted at -j 1, extracted-rc at -j 2, shared machine, load
4-6): CLK->Q 27 / 24 / 116 (unreduced: 418); hold rise 253 / 82 / 1049; recovery 74 / 75 / 565;
removal 86 / 88 / 522. The whole extracted-rc run took 38.5 min; every deck now finishes, but
hold is within 1.7x of the 1800 s job timeout.

### dfrtp_1, tt / 25 C / 1.80 V, 5x5

Constraints: ours - kit, median over the 4 points inside the kit's index (signed; the absolute
median is the same except where signs differ: plain hold rise |.| 7.6 ps, extracted setup fall
|.| 4.3 ps, hold rise 6.7 ps). CLK->Q: ours/kit - 1, median of 20 points.

| arc | quantity | n | plain | extracted | extracted-rc |
|---|---|---|---|---|---|
| recovery_rising | rise_constraint | 4 | +145.2 ps | +34.9 ps | +18.5 ps |
| removal_rising | rise_constraint | 4 | -183.5 ps | -87.3 ps | -67.8 ps |
| setup_rising | rise_constraint | 4 | -14.1 ps | +15.1 ps | +24.3 ps |
| setup_rising | fall_constraint | 4 | -18.6 ps | +2.6 ps | +6.9 ps |
| hold_rising | rise_constraint | 4 | +5.3 ps | -6.6 ps | -10.4 ps |
| hold_rising | fall_constraint | 4 | -7.6 ps | +13.2 ps | +12.1 ps |
| rising_edge (CLK->Q) | cell_rise | 20 | -24.3 % | +9.6 % | +17.2 % |
| rising_edge (CLK->Q) | cell_fall | 20 | -34.9 % | +3.6 % | +12.4 % |
| rising_edge (CLK->Q) | rise_transition | 20 | +16.7 % | +22.7 % | +34.7 % |
| rising_edge (CLK->Q) | fall_transition | 20 | -15.2 % | -2.8 % | +8.2 % |

Findings:
- R narrows the recovery/removal offsets further but does not close them: recovery +34.9 ->
  +18.5 ps, removal -87.3 -> -67.8 ps. **The removal offset stays (-68 ps)**; wiring resistance
  is not its main cause.
- The same R makes CLK->Q slow against the kit (cell_rise +17 %, cell_fall +12 %, rise
  transition +35 %) and moves setup further positive (+24 ps rise); with C only CLK->Q was
  already +4..+10 %. So for this flop R+C overshoots on the clock path while the reset path is
  still off: one parasitic knob does not reconcile both, and the remaining removal gap is not
  explained by missing R or C.
- Hold moves by <= 4 ps between extracted and extracted-rc.

### Commands

```
for n in plain extracted extracted-rc; do
  hushwire lib --cells dfrtp_1 --corner tt --temp 25 --vdd 1.80 --index 5x5 -j 2 --netlist $n \
      -o runs/rcflop/$n/sky130_fd_sc_hd__tt_025C_1v80.lib
  hushwire lib-compare runs/rcflop/$n/sky130_fd_sc_hd__tt_025C_1v80.lib
done
```
Medians: `hushwire.liberty.compare.compare_files(lib)` rows with arc recovery_rising,
removal_rising, setup_rising, hold_rising (`abs_ps`) and rising_edge (`rel`), grouped by (arc,
quantity). buf_4 reduced vs unreduced: `extract_cell_rc("buf_4", dir, reduce=False)` written to a
file and passed as `characterize(..., netlists={"buf_4": file})` beside the default
(reduced) run, tables divided point by point. Tests (`python -m pytest -n 2 tests/test_extract.py`):
hand network (short, dangling and series elimination, conductance split, supply ends), the
per-net capacitance check refusing a lost 1 fF piece, inv_2 tt/25 3x3 reduced vs unreduced
node/R/C counts down and worst table point within 1 % (measured 0.16 %).

## R+C at tt / 25 C / 1.80 V: the combinational cells (consistency check of the ss attribution)

`hushwire lib --cells inv_2,buf_1,buf_4,buf_8,clkbuf_16,bufbuf_8 --corner tt --temp 25 --vdd 1.80
--index 5x5 --netlist extracted-rc` (run 2026-12-16 before `reduce_rc` landed, i.e. unreduced; the
reduction moves buf_4 by <= 0.24 %), compared with `hushwire lib-compare`; signed medians ours/kit - 1
(positive: ours slower):

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_2 | +22.5 % | +6.6 % | +27.4 % | +8.1 % |
| buf_1 | +20.9 % | +13.8 % | +24.9 % | +8.8 % |
| buf_4 | +8.9 % | +12.0 % | +13.2 % | +12.9 % |
| buf_8 | +4.3 % | +4.8 % | +2.1 % | +5.1 % |
| clkbuf_16 | -1.9 % | +0.5 % | -7.1 % | -5.3 % |
| bufbuf_8 | +4.7 % | +7.9 % | -0.4 % | +0.9 % |

Reading, with reports/liberty_corner_step.md: at tt/25 C the R+C big buffers land within -7 ... +8 %
of the kit, so their plain-netlist offset (-15 ... -35 % at every corner) is layout parasitics,
about half of it resistance. The small cells, which were near the kit with plain netlists at tt, are
now 7-27 % slow (rising edges most); at ss/100 C they came out within 3 % with R+C only because our
ss corner step is 12-17 % smaller than the kit Liberty's. So no single netlist choice reproduces the
kit at both corners: the kit's tables are not ngspice on these models with this extraction, and
hushwire keeps its plain-netlist default (the issue's figure of merit) with both effects measured.
