# ferngd

ferngd sizes and lays out passive constant phase shifters on IHP SG13G2. A
shifter is a CLC π-cell between two shunt series-RLC cells that give a bandpass
negative group delay (NGD), so the phase of S21 stays near its set value over
a band around the centre frequency. ferngd is a Tcl 8.6 tool: it sizes the
block with its own complex and ABCD arithmetic, writes the ngspice schematic,
draws the spirals in KLayout Python and tiles the layout in Magic Tcl from the
project's own leaf cells.

The first block is `cps_5g8_n67` (5.8 GHz, −67°, 50 Ω), built from three
`inductor2` spirals, four `cap_cmim` plates and two `rppd` resistors.

## 1. Commands

The two commands are listed below.

| Command     | Does                                                                 |
|-------------|----------------------------------------------------------------------|
| `make`      | sizes the block, writes its schematic, both layout views (drawn and extraction) and the extracted netlist |
| `make test` | runs the Tcl and KLayout tests, the layout checks, the project's extraction and `signoff run signoff/rx_5g8.toml`, and closes on a line `N passed, N failed` |

`make` builds everything that sign-off reads, so `signoff run
signoff/rx_5g8.toml` can follow it on a fresh clone. Every tool run of the
Makefile and of `make test` has a time-out well above its normal time, so a
hung step fails with its name instead of stopping the run.

`tclsh tests/all.tcl PATTERN` runs the test files that match, and
`--timeout SECONDS` sets one time-out for every step (600 s for a test
file and 1800 s for sign-off unless given). A test that fails and is kept in is listed in `tests/misses` with its
reason (a name holding a space goes in braces). It does not fail the run, but
a listed miss that passes or runs in no file does, so the list is mended.

`make schematic` copies the freshly written schematic over the committed
`cells/cps_5g8_n67.spice`; sign-off fails while the two differ.

`tclsh bin/ferngd size --fn 850e6 --phase -67 --match-db -20` sizes an ideal
shifter from the closed forms of the reference, puts it through the exact
cascade, and reports the values beside the reference's published 850 MHz
example with every disagreement it finds. It writes a Touchstone file and an
ngspice deck of the same netlist to `build/size`. `doc/sizing.rst` gives the
method and the report of that run.

## 2. Tools

The tools below must be on the path. CI (`.ci/run`) installs the Debian
packages it needs and runs `make test` with an empty HOME.

| Tool            | Use                                                          |
|-----------------|--------------------------------------------------------------|
| tclsh 8.6, tcllib | ferngd, tests, extraction post-processing                  |
| magic 8.3       | tiler and extraction                                          |
| KLayout Python (`$PYTHON_EXE`, default /opt/eda/bin/python3) | spiral cells, layout checks |
| ngspice 45      | sp bench and model tests                                     |
| python3 with numpy | spiral resistance field study                             |
| python3 venv with scikit-rf and pytest (`build/venv`, made by `make venv`) | three-way agreement test of the ideal cascade |
| signoff         | sign-off: DRC, LVS, extraction check, the specification and the planted faults |
| IHP SG13G2 PDK in `$PDK_ROOT` (default /opt/pdk) | devices, models, rule decks   |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has every failure on `signoff/pending`, and is not
signed off.

## 3. Layout

The π-cell spiral sits at the top with its leads down; the two lead ends are
the RF nodes. The NGD spirals sit below on each side, turned by 90° so their
leads face the nodes, and mirrored, so that from LA each winds against the
π-cell spiral. Each RF node carries its π-cell capacitor and a down
leg to the NGD capacitor; the NGD capacitor's bottom plate feeds the rppd
segment, which feeds the NGD spiral's LA lead. Every via stack on the RF
path holds at least 3 × 3 TopVia2 cuts.

The ports are ground-signal pairs. A GND pin on TopMetal1 sits beside RF_IN
and another beside RF_OUT, on the π-cell capacitor's ground tower. From
each GND pin a TopMetal1 spine runs down past the NGD feed into the channel
between the NGD spirals, where the RF legs also end, so an integrator
reaches both pins of a pair without crossing a spiral. Each NGD spiral's LB
lead runs on outside the IND boundary over three rows of five TopVia2 cuts
onto a TopMetal1 strap, which ties it to its own ground ring beside the
ring's gap and returns it to the spine of its side by one TopMetal1 bar,
and no ground piece is longer than 50 um. The two spines meet in one TopMetal1 bar below the RF legs. The
π-cell ring is tied to ground on the left of its cut only, so neither the
bar nor the integrator's ground plane, which must join both GND pins,
closes a loop round a spiral. Every ground ring is cut once.

## 4. Figures

The figures below come from `signoff run signoff/rx_5g8.toml` (signoff
1.6c) on the extracted netlist (`build/pex/cps_5g8_n67.spice`) at the five
corners; the worst corner of each row is named. The first column is the
first layout, run by `make test` on the commit that brought the first
table. The second is the layout with ground-signal port pairs and 3 × 3
TopVia2 stacks, re-centred by `studies/recentre.py` on its C-only
extraction. The third is the same layout with its spines joined, extracted
with wire and via resistance (section 6) and re-centred on that netlist.
The fourth has every spiral sized on the L and R of its drawn path at
5.8 GHz, which the schematic and the extraction carry as `lsp` and `rsp`,
re-centred again. The fifth carries the coupling between the spirals
(section 6), with both NGD cells placed mirrored, and is re-centred once
more. The second to fifth were run by `.ci/run` on a clean
clone of the commit that brought each. The runs used the IHP SG13G2 kit installed in
`/opt/pdk` (its changelog heads an unreleased entry of 2024-10-14),
ngspice 45, Magic 8.3.629 and KLayout 0.30.8.

| Row        | Limit          | First layout, C only        | RF ground, C only           | RF ground, R-C              | Drawn-path L, R-C           | Coupled spirals, R-C        |
|------------|----------------|-----------------------------|-----------------------------|-----------------------------|-----------------------------|-----------------------------|
| phase_fn   | −70 to −64 deg | −69.78 deg, res_wcs_cap_bcs | −64.50 deg, res_bcs_cap_wcs | −64.48 deg, res_bcs_cap_wcs | −64.92 deg, res_bcs_cap_wcs | −64.39 deg, res_bcs_cap_wcs |
| phase_flat | ≤ 4 deg        | 4.08 deg, fast              | 3.66 deg, slow              | 3.72 deg, slow              | 3.78 deg, slow              | 3.66 deg, slow              |
| s21_fn     | ≥ −8 dB        | −6.86 dB, fast              | −6.01 dB, fast              | −5.64 dB, fast              | −5.87 dB, fast              | −5.84 dB, fast              |
| s21_ripple | ≤ 1.5 dB       | 1.12 dB, fast               | 1.14 dB, fast               | 1.21 dB, fast               | 1.18 dB, fast               | 1.18 dB, fast               |
| s11_band   | ≤ −10 dB       | −9.19 dB, res_bcs_cap_wcs   | −10.85 dB, res_bcs_cap_wcs  | −11.57 dB, res_bcs_cap_wcs  | −11.12 dB, res_bcs_cap_wcs  | −10.53 dB, res_bcs_cap_wcs  |
| s22_band   | ≤ −10 dB       | −9.17 dB, res_bcs_cap_wcs   | −10.76 dB, res_bcs_cap_wcs  | −11.43 dB, res_bcs_cap_wcs  | −10.87 dB, res_bcs_cap_wcs  | −11.25 dB, res_bcs_cap_wcs  |
| area       | ≤ 450 000 um²  | 227 700 um²                 | 210 900 um²                 | 207 400 um²                 | 229 300 um²                 | 229 200 um²                 |

All seven rows are met in the second to fifth columns.

DRC on the kit's deck is clean and LVS matches all nine devices, the three
`inductor2` spirals among them. The rows still open are listed in
`signoff/pending`.

`studies/recentre.py` sizes the block from trial lumped targets with the
sizing of `lib/size.tcl`, puts the new spiral diameters and path values,
plate sides and resistor width into the extracted netlist, and runs the sp bench at the five
corners with its own decks. A pattern search raises the least margin of the
binding rows. The last pass, on the coupled netlist before it, reached a
least margin of 0.325 (dB or deg, s21_ripple at fast); on the extraction of
the layout drawn from its targets, which `lib/size.tcl` holds, sign-off's
figures give a least margin of 0.323 dB (s21_ripple, fast), with phase_flat
0.34 deg and phase_fn 0.39 deg from their limits. The
study's figures on a netlist equal those of sign-off on the same netlist to
the printed digit.

The coupling factors of the drawn block are 0.0200 between the π-cell
spiral and the input NGD spiral, 0.0179 to the output NGD spiral and
−0.0034 between the two NGD spirals (`doc/inductance.rst` section 6, from
`tclsh bin/ferngd build cps_5g8_n67` and the extraction of the same
commit). On the extraction at the typical corner they move the phase at
f_n from −65.25 to −65.38 deg, S11 from −11.12 to −10.64 dB and S22 from
−10.94 to −11.41 dB (the netlists of `coupling-4.1` and `coupling-4.3`).

## 5. Planted faults

Each fault that the specification names for the parts built so far is a
`[[fault]]` entry of `signoff/rx_5g8.toml`, with its patch in
`tests/faults/`. Sign-off plants each patch in a copy of the project,
rebuilds, and requires the named check to fail where it passes on the clean
copy. The faults are listed below.

| Fault              | Planted in the copy                                   | Caught by          |
|--------------------|-------------------------------------------------------|--------------------|
| `ngd_cap_small`    | both NGD capacitors sized 30 % small                  | spec row phase_fn  |
| `ngd_res_short`    | one NGD resistor shorted by Metal1 in the layout      | lvs                |
| `underpass_open`   | one crossover landing of the π-cell spiral without TopVia2 | `checks/spiral.py` |
| `mim_space_cut`    | the π-cell capacitor plates 0.5 um apart              | drc (MIM.b)        |
| `cmim_w_tolerance` | one NGD plate 1.01 to 1.05 % wide of the schematic    | lvs                |
| `rf_in_gnd_swap`   | the RF_IN and GND labels exchanged                    | lvs                |
| `shield_finger`    | one shield finger of the π-cell spiral left out       | `checks/shield.py` |
| `ground_ring`      | one ring segment of the π-cell spiral removed         | `checks/shield.py` |
| `ring_cut_bridged` | a Metal2 ground bar across the π-cell ring's cut      | `checks/shield.py` |

In `.ci/run` on a clean clone of the commit that brought the coupled
spirals, the faults check took 105 s and the whole run 14 min 4 s on two
cores, within the CI budget of 60 minutes.
The fault of the LNA waits for the LNA and stays in `signoff/pending`.

## 6. Extraction

`scripts/extract.tcl` writes `build/pex/cps_5g8_n67.spice` from the Magic
view of the extraction layout in three Magic runs, each under its own
time-out. The capacitances come from a C-only extraction with coupling. A
second, hierarchical run of a view whose spiral leads are parted from their
feeds at the IND boundary gives each spiral core's half-to-half capacitance,
which alone is removed, because the model's Cw holds it. The resistors come
from `extresist` on a flattened copy without the spiral cores, shield
fingers and ring ties, reduced exactly to the nodes that devices, pins and
spiral terminals need; each net's C-only capacitance is spread over its
nodes, and each net's total must equal the C-only total within 2 %. Each
GND pin is tied to the one GND port by 1 mΩ, so the bench's ground is every
pin at once, as the integrator's ground plane makes it. The integrator's
ground must join both GND pins.

Each spiral is written as an `inductor2` instance with its measured w, s, d
and nr_r, oxide=0, the placed feed run, and `lsp` and `rsp`, the L and R at
5.8 GHz of its drawn path (`lib/inductance.tcl`, seven filaments across the
width). The path is the centreline that the spiral check reads back from the
drawn TopMetal2 and TopMetal1, from the LA pin to the LB pin, so a turn drawn
out of place moves L even where w, s, d and nr_r stay.

Every `inductor2` line also carries its coupling slot and the mutual
inductances to the other two spirals (`slot`, `mut1` to `mut3`). They come
from `lib/coupling.tcl` on the read-back centrelines with each NGD branch's
feed and return runs from the placement facts, and `models/spiral.lib`
applies them through one global node per slot, because ngspice 45 refuses
a K element across subcircuit instances. The sizing writes the same
parameters in the schematic from its own floorplan.
`checks/mutual.py` computes the three mutuals a second time from the drawn
GDS alone, with each NGD branch traced from its labels and its DC current
solved in the drawn metal (`doc/inductance.rst` section 6), and
`tests/mutual.test` holds the netlist's mutuals within 3 % plus 0.3 pH of
those.

`scripts/extract.tcl` runs the steps in order, and the procedures it calls
are kept in `lib/extract/` by role, as listed below.

| File              | Holds                                                        |
|-------------------|--------------------------------------------------------------|
| `magic.tcl`       | the Magic runs, their time-out and the scripts they run      |
| `view.tcl`        | facts of the extraction view, units and the flattened labels |
| `parse.tcl`       | Magic's netlists, extresist's patch file and SPICE numbers   |
| `network.tcl`     | drive points, naming, reduction and effective resistance     |
| `devices.tcl`     | device terminals and the comparison with the C-only devices  |
| `capacitance.tcl` | net totals, their 2 % check and placing on nodes             |
| `spirals.tcl`     | spiral halves, lead cuts, inductor2 lines and mutuals        |
| `netlist.tcl`     | the writer of the extracted netlist                          |
