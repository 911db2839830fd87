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

The commands are listed below.

| Command     | Does                                                                 |
|-------------|----------------------------------------------------------------------|
| `make`      | sizes the block from its specification and the committed parasitics, writes its schematic and Verilog-A model, compiles the model, and writes both layout views (drawn and extraction) and the extracted netlist |
| `make test` | runs the Tcl and KLayout tests, the layout checks, the project's extraction and `signoff run signoff/rx_5g8.toml`, and closes on a line `N passed, N failed` |
| `make datasheet` | draws the band figures of the cps_5g8_n67 datasheet into `doc/figures` from the sp runs of the last `signoff run signoff/rx_5g8.toml` |

`make` builds everything that sign-off reads, so `signoff run
signoff/rx_5g8.toml` can follow it on a fresh clone. Every tool run of the
Makefile and of `make test` has a time-out well above its normal time, so a
hung step fails with its name instead of stopping the run.

`tclsh tests/all.tcl PATTERN` runs the test files that match, and
`--timeout SECONDS` sets one time-out for every step (600 s for a test
file and 1800 s for sign-off unless given). A test that fails and is kept in is listed in `tests/misses` with its
reason (a name holding a space goes in braces). It does not fail the run, but
a listed miss that passes or runs in no file does, so the list is mended.

The sp bench writes its band data (frequency, S21 in dB and degrees, S11
and S22 in dB at the bench's 175 points) to `sp_data.txt` in each run's
folder, from which `make datasheet` draws. `make datasheet` is not part of
`make`, because it needs a finished sign-off run.

`make schematic` copies the freshly written schematic over the committed
`cells/cps_5g8_n67.spice` and the model over `models/cps_5g8_n67.va`.
It also runs `make views`, which copies the built LEF abstract over the
committed `lef/cps_5g8_n67.lef`. Sign-off fails while any of the three
pairs differs.

`make` sizes the block with `tclsh bin/ferngd build --fn 5.8e9 --phase -67
--name cps_5g8_n67 --parasitics cells/cps_5g8_n67.parasitics`, which reads
the corners and the binding rows from `signoff/rx_5g8.limits.toml` and
searches the geometry for the largest worst margin (`doc/sizing.rst`
section 6). The parasitics file is written by `scripts/parasitics.tcl` from
the extraction of the same floorplan. `make resize` sizes, draws and
extracts until the layout sized from the committed parasitics extracts
back to them within 1 fF on every pair of nets and 0.05 Ω between the
labelled terminals of every net, in at most four passes, and then renews
the committed schematic; `parasitics-current` fails while the two differ.
`--parasitics predict` sizes a block that has no extraction yet on
parasitics predicted from its floorplan.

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
| KLayout Python (`$PYTHON_EXE`, default /opt/eda/bin/python3) | spiral cells, layout checks, LEF abstract |
| ngspice 45      | sp and model benches, model tests                            |
| xschem 3.4      | netlist of the symbol's testbench                            |
| OpenVAF (`openvaf`) | compiles the Verilog-A model to OSDI for ngspice          |
| python3 with numpy | spiral resistance field study                             |
| python3 venv with scikit-rf, pytest and matplotlib (`build/venv`, made by `make venv`) | three-way agreement test of the ideal cascade, datasheet figures |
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

The LEF abstract (`lef/cps_5g8_n67.lef`) is written by `scripts/lef.py`
from the drawn GDS rather than from the floorplan's numbers. The macro is a
`CLASS BLOCK` whose `ORIGIN` and `SIZE` are the bounding box of the top
cell. Its pins are found from the labels of the top cell. Each pin shape is
a rectangle of the labelled metal grown from the label, the larger of the
one grown in x first and the one grown in y first, and it stops at every
IND boundary, because metal inside a boundary belongs to the spiral.
The pins are listed below.

| Pin    | Direction | Use    | Layer     | Shape                                       |
|--------|-----------|--------|-----------|---------------------------------------------|
| RF_IN  | INOUT     | SIGNAL | TopMetal2 | the down leg of the input node              |
| RF_OUT | INOUT     | SIGNAL | TopMetal2 | the down leg of the output node             |
| GND    | INOUT     | GROUND | TopMetal1 | one port with a rectangle on the top of each spine, as both spines are one piece of metal |

The obstruction of each metal from Metal1 to TopMetal2 that the block uses
is the bounding box of that metal with the pin rectangles cut out. Via and
MIM layers carry no obstruction. On the block as built, sign-off's lef
check reads a size of 530.17 by 352.36 um, three pins and no metal outside
a PIN or OBS.

## 4. Figures

The figures below come from `signoff run signoff/rx_5g8.toml` (signoff
1.6c) on the extracted netlist (`build/pex/cps_5g8_n67.spice`) at the five
corners; the worst corner of each row is named. The first column is the
first layout, run by `make test` on the commit that brought the first
table. The second is the layout with ground-signal port pairs and 3 × 3
TopVia2 stacks, re-centred by a study of lumped targets on its C-only
extraction. The third is the same layout with its spines joined, extracted
with wire and via resistance (section 6) and re-centred on that netlist.
The fourth has every spiral sized on the L and R of its drawn path at
5.8 GHz, which the schematic and the extraction then carried as `lsp` and
`rsp`, re-centred again. The fifth carries the coupling between the spirals
(section 6), with both NGD cells placed mirrored, and is re-centred once
more. The sixth is the same block with the extraction corrected: each
rppd branch starts at the heads' outer edges, each spiral's runs start at
the IND boundary and hold its return, each NGD spiral's LB tie holds three
rows of TopVia2, and each spiral terminal has a node of its own (section
6). It is not re-centred. The seventh is the block sized by `ferngd
build` from the specification on the parasitics that its own layout
extracts back to (`make resize`, `doc/sizing.rst` section 6). The fourth
to seventh judged each spiral with the L and R of its drawn path. The
eighth is the block sized and judged with the specification's spiral
model, the current-sheet L and the TopMetal2 sheet resistance with skin
effect and vias, and re-sized by `make resize`. The second to sixth were
run by `.ci/run` on a clean clone of the commit that brought each, the
seventh by `signoff run signoff/rx_5g8.toml` after `make` on the commit
that brought it, and the eighth by `.ci/run` on a clean clone of commit
ae2ddb3, whose figures equal those of `signoff run -v signoff/rx_5g8.toml`
after `make` on the same commit. The runs used the IHP SG13G2 kit installed in
`/opt/pdk` (its changelog heads an unreleased entry of 2024-10-14),
ngspice 45, Magic 8.3.629 and KLayout 0.30.8.

| Row        | Limit          | First layout, C only        | RF ground, C only           | RF ground, R-C              | Drawn-path L, R-C           | Coupled spirals, R-C        | Corrected extraction, R-C   | Sized from the spec, R-C     | Stated spiral model, R-C    |
|------------|----------------|-----------------------------|-----------------------------|-----------------------------|-----------------------------|-----------------------------|-----------------------------|-----------------------------|-----------------------------|
| phase_fn   | −70 to −64 deg | −69.78 deg, res_wcs_cap_bcs | −64.50 deg, res_bcs_cap_wcs | −64.48 deg, res_bcs_cap_wcs | −64.92 deg, res_bcs_cap_wcs | −64.39 deg, res_bcs_cap_wcs | −64.89 deg, res_bcs_cap_wcs | −64.52 deg, res_bcs_cap_wcs | −64.52 deg, res_bcs_cap_wcs |
| phase_flat | ≤ 4 deg        | 4.08 deg, fast              | 3.66 deg, slow              | 3.72 deg, slow              | 3.78 deg, slow              | 3.66 deg, slow              | 3.30 deg, slow              | 3.30 deg, slow              | 3.33 deg, slow              |
| s21_fn     | ≥ −8 dB        | −6.86 dB, fast              | −6.01 dB, fast              | −5.64 dB, fast              | −5.87 dB, fast              | −5.84 dB, fast              | −5.98 dB, fast              | −6.60 dB, fast              | −6.60 dB, fast              |
| s21_ripple | ≤ 1.5 dB       | 1.12 dB, fast               | 1.14 dB, fast               | 1.21 dB, fast               | 1.18 dB, fast               | 1.18 dB, fast               | 1.31 dB, fast               | 1.23 dB, fast               | 1.23 dB, fast               |
| s11_band   | ≤ −10 dB       | −9.19 dB, res_bcs_cap_wcs   | −10.85 dB, res_bcs_cap_wcs  | −11.57 dB, res_bcs_cap_wcs  | −11.12 dB, res_bcs_cap_wcs  | −10.53 dB, res_bcs_cap_wcs  | −10.71 dB, res_bcs_cap_wcs  | −11.72 dB, res_bcs_cap_wcs  | −11.73 dB, res_bcs_cap_wcs  |
| s22_band   | ≤ −10 dB       | −9.17 dB, res_bcs_cap_wcs   | −10.76 dB, res_bcs_cap_wcs  | −11.43 dB, res_bcs_cap_wcs  | −10.87 dB, res_bcs_cap_wcs  | −11.25 dB, res_bcs_cap_wcs  | −11.60 dB, res_bcs_cap_wcs  | −12.53 dB, res_bcs_cap_wcs  | −12.40 dB, res_bcs_cap_wcs  |
| area       | ≤ 450 000 um²  | 227 700 um²                 | 210 900 um²                 | 207 400 um²                 | 229 300 um²                 | 229 200 um²                 | 230 700 um²                 | 205 400 um²                 | 186 800 um²                 |

All seven rows are met in the second to eighth columns.

DRC on the kit's deck is clean and LVS matches all nine devices, the three
`inductor2` spirals among them. `signoff run signoff/rx_5g8.toml` after
`make` on commit ae2ddb3, with the symbol of section 7, the LEF of section 3
and the model below, ends `SIGNOFF PASS`. The items left on `signoff/pending` are
the project's own (the LNA, the studies and the next release), which this
block's sign-off does not judge.

Each row's margin is taken as a share of its scale: 3 deg for phase_fn
(to the nearer edge of its window), 4 deg for phase_flat, 8 dB for s21_fn,
1.5 dB for ripple and 10 dB for S11 and S22. The table below sets the
least margin of each row in the sixth column, the last block sized from
lumped targets, beside the seventh and the eighth.

| Row        | Corrected extraction | Sized from the spec | Stated spiral model |
|------------|----------------------|---------------------|---------------------|
| phase_fn   | 29.7 %               | 17.4 %              | 17.3 %              |
| phase_flat | 17.5 %               | 17.5 %              | 16.8 %              |
| s21_fn     | 25.3 %               | 17.5 %              | 17.6 %              |
| s21_ripple | 12.7 %               | 17.7 %              | 18.1 %              |
| s11_band   | 7.1 %                | 17.2 %              | 17.3 %              |
| s22_band   | 16.0 %               | 25.3 %              | 24.0 %              |

With the specification's spiral model the least margin is 16.8 %
(phase_flat, slow), with phase_fn, s21_fn, ripple and s11_band within
0.8 % of it at other corners. The sizing's own model puts the ceiling of
its search at 17.5 % before the plates are put on the grid, and the least
margin with every spiral's L scaled together by 0.97 and 1.03 at 9.8 %
(ripple at fast, L × 0.97), from the report of `make` on commit ae2ddb3.
Its prediction of every row at every corner lies within 0.042 deg and 0.022 dB of ngspice
on the extracted netlist (`prediction-*` in the CI run of that commit).

The stretch row phase_sigma is judged on 40 fixed-seed samples at the
typical corner, in which each spiral draws its own 5 % spread of w and d
(`doc/monte_carlo.rst`). The table below sets the σ that `ferngd build`
predicts from its linear sensitivities beside the sampled one.

| Figure                  | σ of the phase at 5.8 GHz | Run |
|-------------------------|---------------------------|-----|
| predicted               | 2.815 deg                 | `make`, report `build/size/cps_5g8_n67.log`, on commit ae2ddb3 |
| sampled, 40 samples     | 3.193 deg                 | `signoff run -v signoff/rx_5g8.toml` on the same commit |
| sampled, kit mismatch only | 0.023 deg              | `signoff run` before the spread was drawn (commit 7894d0d) |

The row is unmet, and it gates nothing. Two thirds of the variance comes
from the π-cell spiral's d, and more compact spirals lower the predicted
σ to 2.40 deg at best while costing worst margin, so the sizing keeps the
built shapes (`doc/monte_carlo.rst` section 3).

The coupling factors of the drawn block are 0.0169 between the π-cell
spiral and the input NGD spiral, 0.0144 to the output NGD spiral and
−0.0024 between the two NGD spirals (`doc/inductance.rst` section 6, from
the report of `make` and the extraction of commit ae2ddb3). Left out of
the extracted netlist, they move its typical figures by 0.14 deg and
0.40 dB at most (`coupling-4.3` in the CI run of commit ae2ddb3).

The Verilog-A model `models/cps_5g8_n67.va` is written by `ferngd build`
from the elements that the sizing solves at the typical corner
(`doc/sizing.rst` section 6.5). The model bench of sign-off runs it beside
the extracted netlist between 50 Ω ports over the band. The table below
gives the largest gaps from `signoff run -v signoff/rx_5g8.toml` after
`make` on commit ae2ddb3 (signoff 1.6c, ngspice 45, OpenVAF-reloaded as
installed here, which reports no version number).

| Row             | Limit     | Largest gap | At       |
|-----------------|-----------|-------------|----------|
| model_phase_gap | ≤ 1 deg   | 0.0320 deg  | 6.67 GHz |
| model_s21_gap   | ≤ 0.3 dB  | 0.0136 dB   | 6.67 GHz |

The compiled model alone gives S11, S21 and S22 at 5.8 GHz equal to the
sizing's own solve of the same elements to the 0.0001 dB and 0.001 deg that
`veriloga-4.1` prints in the CI run of that commit.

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

Only `ngd_cap_small` edits a file that the sizing reads. Every other patch
edits `layout/tile.tcl` or `layout/spiral.py`, so its copy is not sized
again, and the tiler's patches change the placement after
`floorplan::place` returns (`faults-1.2`).

In `.ci/run` on a clean clone of the commit that brought the corrected
extraction, the faults check took 89 s and the whole run 12 min 12 s of
wall time (17 min 57 s of processor time) on a machine where `nproc` gives
8, within the CI budget of 60 minutes. With the sizing from the
specification (commit b4263a6, whose four test failures were mended after
it), the faults check took 96 s, the ngd_cap_small copy sizing again
within it, and the whole run 14 min 57 s (18 min 56 s of processor
time). In `.ci/run` on a clean clone of commit 955df52, which sizes on
the specification's spiral model, with no other run on the machine, the
faults check took 145 s and the whole run 31 min 41 s (38 min 7 s of
processor time). The sizing there takes about 60 s where it took 35 s
before (`doc/sizing.rst` section 6.3), and `make.test` and the
ngd_cap_small copy size again. The cmim_w_tolerance patch grows
the block's 15.395 um plate by 0.16 um, 1.039 % (`faults-2.1`).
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
nodes, and each net's total must equal the C-only total within 2 %.

The kit's rppd model holds the resistance of both contact heads (5.54 Ω an
end at typical), so the flattened copy loses each head's contact row and
every NGD branch starts at the heads' outer edges. Each point that needs a
node of its own, such as a spiral terminal or the strip end beside a head,
is the drive point of its net when it comes first, and otherwise carries a
label of its own that is no port. Two port names on one net crash
`extresist`, while a plain label gives a node exactly there. Before, such a
point took the nearest node of its net, which for each NGD spiral's LB lay
on the ground ring at its gap, so the LB return held the ring and its
tower (0.67 Ω where the drawn straps give 0.49 Ω). The table below gives
the branch resistances of commit ae2ddb3 beside hand sums of the kit's sheet
and via resistances, from `extract-6.2` and `extract-6.4`.

| Path                                   | Extracted | Hand sum |
|----------------------------------------|-----------|----------|
| xln1 rppd head to LA                   | 0.398 Ω   | 0.434 Ω  |
| NGD capacitor to xln1's rppd head      | 0.303 Ω   | 0.295 Ω  |
| xln1 LB to its side's GND pin          | 0.271 Ω   | 0.288 Ω  |
| xln2 LB to its side's GND pin          | 0.240 Ω   | 0.257 Ω  |

Each GND pin is tied to the one GND port by 1 mΩ, so the bench's ground is
every pin at once, as the integrator's ground plane makes it. The
integrator's ground must join both GND pins. Without it only the on-chip
bar (0.25 Ω from pin to pin in the extracted netlist of commit ae2ddb3)
joins them. The table below gives the worst
corner of each row from `python3 studies/pin_tie.py` on the extraction of
commit ae2ddb3, with both ties and with the tie of the RF_OUT side's pin
removed. Each figure moves by less than 0.08 deg or 0.03 dB.

| Row        | Both pins tied              | One pin tied                |
|------------|-----------------------------|-----------------------------|
| phase_fn   | −64.52 deg, res_bcs_cap_wcs | −64.45 deg, res_bcs_cap_wcs |
| phase_flat | 3.33 deg, slow              | 3.34 deg, slow              |
| s21_fn     | −6.60 dB, fast              | −6.59 dB, fast              |
| s21_ripple | 1.23 dB, fast               | 1.22 dB, fast               |
| s11_band   | −11.73 dB, res_bcs_cap_wcs  | −11.73 dB, res_bcs_cap_wcs  |
| s22_band   | −12.40 dB, res_bcs_cap_wcs  | −12.38 dB, res_bcs_cap_wcs  |

Each spiral is written as an `inductor2` instance with its measured w, s, d
and nr_r and oxide=0, and `models/spiral.lib` gives it the specification's
model: the current-sheet L and the TopMetal2 sheet resistance with skin
effect and vias. The extraction prints beside it the L and R at 5.8 GHz of
the centreline that the spiral check reads back from the drawn TopMetal2
and TopMetal1, from the LA pin to the LB pin (`lib/inductance.tcl`, seven
filaments across the width), which judge nothing. That path begins at the
IND boundary, so `lrun` holds the L at 5.8 GHz of the runs outside it: the
π-cell spiral's two 2 um leads, and each NGD branch's feed from its RF
node with its return to the side's GND pin (53.9 and 48.8 pH on commit
ae2ddb3). `rrun` is 0, because the extracted wires carry the runs'
resistance. The sizing writes both from
its own floorplan.

Every `inductor2` line also carries its coupling slot and the mutual
inductances to the other two spirals (`slot`, `mut1` to `mut3`). They come
from `lib/coupling.tcl` on the read-back centrelines with each branch's
runs from the placement facts, and `models/spiral.lib` applies them
through one global node per slot, because ngspice 45 refuses a K element
across subcircuit instances. The sizing writes the same parameters in the
schematic from its own floorplan. `checks/mutual.py` computes the three mutuals a second time from the drawn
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

## 7. Symbol

The xschem symbol `xschem/cps_5g8_n67.sym` places the block in a
schematic, and its testbench `xschem/cps_5g8_n67_tb.sch` puts it between
two 50 Ω ports, as the sp bench does. The pins are listed below. Their
`sim_pinnumber` sets the order in which xschem writes them, which is the
order of the `.subckt` line of the schematic.

| Pin    | sim_pinnumber | Side   |
|--------|---------------|--------|
| RF_IN  | 1             | left   |
| RF_OUT | 2             | right  |
| GND    | 3             | bottom |

`tests/symbol.test` netlists the testbench with xschem in batch mode and
runs the netlist on the extracted block at the typical corner with the sp
bench's analysis. S21 at 5.8 GHz and the in-band peak of S11 must agree
with the sp bench within 0.01 dB. The block is reciprocal, so S21 cannot
tell swapped RF pins apart and S11 is compared as well. A renamed pin
leaves the netlist unchanged, because xschem connects by position, so the
test also requires the pin names and order of the symbol to equal the
`.subckt` line. The table below gives the figures of that test on the
commit that brought the symbol.

| Run                                  | S21 at 5.8 GHz | S11 peak in band |
|--------------------------------------|----------------|------------------|
| sp bench                             | −6.1586 dB     | −11.8810 dB      |
| xschem testbench                     | −6.1586 dB     | −11.8810 dB      |
| copy with RF_IN and RF_OUT swapped   | −6.1586 dB     | −12.7772 dB      |
