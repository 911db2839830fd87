.. ============================================================================
.. design_review.rst    review findings and the tests that cover them
.. ============================================================================

==========================
cps_5g8_n67 design review
==========================

1. Design
=========

``cps_5g8_n67`` is a passive constant phase shifter for 5.8 GHz and −67° in
a 50 Ω system. A CLC π-cell sits between two shunt series-RLC cells that give
a bandpass negative group delay, so the phase of S21 stays near −67° over
4.93 to 6.67 GHz. The block holds three ``inductor2`` spirals drawn in
KLayout Python, four ``cap_cmim`` capacitors and two ``rppd`` resistors,
tiled in Magic from the project's own leaf cells. Each spiral sits over its
own shield fingers inside a ground ring that is cut once.

The findings below are failing cases worked through the plan of this block
and through the built block. Each row gives the case, its severity, the fix
or the reason for none, and the test or run that covers it. Test names are
tcltest names under ``tests/``, and "sign-off" means ``signoff run
signoff/rx_5g8.toml`` as run by ``make test``.

The findings come from the reviews, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Findings
     - Source
   * - R1 to R11
     - a review of the plan, before any design work
   * - S1 to S4
     - a review of the plan and the specification
   * - N1 to N13
     - a review of the plan as changed for the first release
   * - R12 to R15
     - a review of the built block
   * - R16 to R22
     - a review of the plan as changed after the review of the built block
   * - R23 to R26, R32
     - a review of the coupled block, with a filament solve of the drawn
       spirals and branches, hand sums of the via stacks and mutations of
       the project's own checks
   * - R27 to R31
     - a review of the plan as changed for the sizing from the
       specification
   * - S5 to S8
     - a review of the phase spread, after it was built
   * - S9 to S16
     - a review of the plan changed to size and judge the spirals on the
       specification's spiral model, before the block was re-sized

2. Review of the plan
=====================

The table below gives the findings of the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A Magic-drawn spiral lacks the IND pins, texts and the inductor2 text,
       so the kit deck opens the RF path.
     - high
     - Spirals drawn by ``layout/spiral.py`` with 27/0, 27/2, 27/25 and 63/0,
       read into the tiler after ``gds readonly true``.
     - Sign-off lvs matches the nine devices of the block, the three
       ``inductor2`` among them (two turned by 90° and mirrored).
       ``spiral-1.9`` (missing LA text), ``spiral-1.1`` and ``spiral-1.11``
       to ``spiral-1.14`` (pins found and path traced on flat, two-turn,
       mirrored and rotated spirals), ``floorplan-3.1`` and
       ``floorplan-3.2`` (the placed LA and LB texts where the floorplan
       puts them).
   * - R2
     - The cut extraction view puts the half-to-half sidewall capacitance
       across LA and LB at full voltage.
     - high
     - ``scripts/extract.tcl`` removes it and prints it; the model's Cw holds
       the voltage-weighted value.
     - ``extract-1.2`` (no LA–LB capacitor remains), ``extract-2.*`` (each
       half within 1.5× of Cox/2), Cw hand check in ``spiral_model.test``.
       Magic finds only 5.8 fF between the halves where the facing length
       gives about 50 fF (``extract-2.*.hand``, a listed miss), so the
       removed value is not yet the one the review expected.
   * - R3
     - agauss draws a geometry in every run.
     - high
     - The draw is multiplied by ``spread``, zero except in sample runs.
     - ``spiral_model.test``: nominal L reproduced exactly at typical, a
       sample with spread=1 differs.
   * - R4
     - A fault on a stretch row can never fail.
     - high
     - Not covered by this release: the LNA and its fault are not built
       (pending ``ferngd:fault:lna_emitter_halved``).
     - none yet
   * - R5
     - Bare parameter names on the subcircuit header are read as nodes.
     - medium
     - Every parameter of ``inductor2`` has a default.
     - sign-off sp bench at all five corners.
   * - R6
     - Whole 7 um plates round the capacitors by 9 to 14 %.
     - high
     - Plate side chosen per capacitor, rounding at most 2 fF
       (``devices::plates``). The re-optimisation with counts fixed is not
       built (pending ``ferngd:size:corner_sizing``).
     - ``report-2.2``, ``devices.test`` plate cases.
   * - R7
     - The kit deck takes the core as one blob, so an opened underpass passes
       LVS.
     - high
     - ``checks/spiral.py`` traces LA to LB through TopMetal2, TopVia2 and
       TopMetal1 and fails off-path metal.
     - The planted fault ``underpass_open`` (section 7), which removes the
       TopVia2 array of one landing of the π-cell spiral and is caught by
       the spiral check with "LA does not reach LB"; ``spiral-1.5``,
       ``spiral-1.6``; the spiral check step of ``make test``.
   * - R8
     - R-C extraction sees no feed inductance; long feeds move the phase.
     - high
     - Every RF wire piece outside a spiral is at most 50 um, and the whole
       run from node to lead enters ``inductor2`` as ``feed``.
     - ``spiral-3.1`` to ``spiral-3.5``, ``floorplan-1.1``, ``extract-1.4``,
       the spiral check step.
   * - R9
     - A Verilog-A model from pre-extraction values fails the 1° gap row.
     - medium
     - The model is written by ``ferngd build`` from the sized block at the
       typical corner with every element of the extracted view that the
       sizing solves, each RF node's capacitance and each branch's wiring
       resistance among them.
     - Sign-off rows ``model_phase_gap`` and ``model_s21_gap`` on the model
       bench, ``veriloga-4.1`` to ``veriloga-4.3``.
   * - R10
     - The npn13G2 model ignores le.
     - high
     - Not covered by this release (LNA not built).
     - none yet
   * - R11
     - The LNA base inductor self-resonates below 5.8 GHz without C_ex.
     - medium
     - Not covered by this release (LNA not built).
     - none yet

3. Review of the plan and the specification
===========================================

The four cases below held for the plan as written, and each was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The spiral R was the DC value, giving Q near 35 where skin effect and
       current crowding give about 24.
     - high
     - R is scaled by kac, fitted to a 2-D filament solution of the turn
       cross-section (``studies/spiral_rac.py``), within 6 % of it for w 4 to
       12 um and 1 to 4 turns.
     - ``spiral_model.test`` study point; table in the spiral model note.
   * - S2
     - No floorplan keeps a whole NGD branch within 50 um, and sign-off saw
       no feed inductance.
     - high
     - ``inductor2`` takes ``feed``; the extraction sets it to the placed run
       from RF node to spiral (123 um for each NGD branch, 34 um for the
       π-cell leads) and the sizing uses the floorplan's estimate.
     - ``extract-1.4``, ``floorplan-1.2``.
   * - S3
     - A closed ground ring is a shorted turn round its spiral.
     - high
     - Each ring is cut once at its lead exit on Metal1, Metal2 and ties;
       ``checks/shield.py`` requires exactly one gap and no ground loop round
       any spiral.
     - ``shield-2.*`` (ring_closed, ring_m2_closed, ring_segment, strap_two),
       the shield check step; the planted fault ``ground_ring``
       (section 7).
   * - S4
     - A crossover drawn straight through leaves a floating inner turn that
       the continuity trace passes.
     - high
     - ``checks/spiral.py`` fails off-path metal, a turn count other than
       nr_r and a path more than 3 % off the closed form.
     - ``spiral-1.5``, ``spiral-2.1``, ``spiral-2.2``.

4. Review of the changed plan
=============================

This review took the changes made for the first release (R at 5.8 GHz, the
feed parameter, cut rings, the path trace and the first sizing) and worked
them through the plan with small numpy and ngspice runs. The table below
gives each finding and where it stands in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - N1
     - Neighbouring spirals couple (about −39 pH at three turns). A mirrored
       NGD2 gives opposite signs and moves φ(f_n) by about +1°.
     - high
     - The NGD spirals are rotated, not mirrored, with the RF node on LA of
       both, which the review's cascade puts at equal signs (−0.06°). The
       coupling itself is in no model or extraction; it stays open.
     - none; open
   * - N2
     - A branch return forced round a cut ring adds up to 2.5 nH.
     - high
     - Each NGD ring is tied to ground only beside its gap, at the LB stack;
       a TopMetal1 bar returns LB to the π-cell capacitor's ground, which is
       tied to the π-cell ring beside its gap. No check enforces the tie
       position.
     - layout only; no test yet
   * - N3
     - A gap closed again on another layer restores the shorted turn.
     - high
     - The loop test of ``checks/shield.py`` merges ground metal of every
       layer in plan view (it can give a false fail, never a false pass).
     - ``shield-2.9`` (two straps), ``shield-2.13`` (Metal3 bridge)
   * - N4
     - The real spirals' lower loss moves the lumped set's phase from
       −66.5° to −69.2°; the cascade's worst corner is past −70°.
     - high
     - Seen here too: the cascade's worst phase is −70.69° (res_wcs_cap_bcs).
       The sizing now searches the geometry at the five corners on the
       block's own model (``doc/sizing.rst`` section 6).
     - the sizing report ``build/size/cps_5g8_n67.txt``; ``report-1.1`` to
       ``report-1.4``; sign-off's spec rows
       ``ferngd:size:corner_sizing``
   * - N5
     - The Q = 8 study's quoted 9 % margin is not reproduced from its values.
     - medium
     - The cascade reproduces its typical phase (−66.48°); its margins are
       not quoted here.
     - ``block-1.1``
   * - N6
     - Two-turn spirals make the block 0.52 mm².
     - medium
     - Outer diameter limited to 200 um, which gives three turns; area
       227 700 um².
     - sign-off area row
   * - N7
     - The straight-bar feed formula is about ±20 % off a bent feed with its
       return.
     - medium
     - Fixed with R24: the sizing and the extraction give each spiral the L
       of its placed feed and return runs (``lrun``) from a partial-inductance
       solve of the drawn run.
     - ``coupling-5.1`` to ``coupling-5.3``, ``coupling-6.1`` to
       ``coupling-6.4``
   * - N8
     - A crossover shorted on TopMetal2 (an X short) keeps the length.
     - high
     - ``checks/spiral.py`` fails a path piece that closes a loop, a turn
       count other than nr_r and a length off the closed form.
     - ``spiral-1.10`` (outer underpass shorted on TopMetal2)
   * - N9
     - The kit deck never compares nr_r and holds w, s, d to 5 %.
     - medium
     - ``checks/spiral.py`` fails a path whose traced turns differ from the
       nr_r that the deck counts. The drawn w, s and d are matched with the
       schematic only by sign-off lvs, to the kit deck's tolerance, so the
       rest of the finding stays open.
     - ``spiral-1.5``, ``spiral-1.10``; sign-off lvs
   * - N10
     - Nothing checks the current-sheet inductance against the drawn turns
       (7 % in one Neumann sum).
     - medium
     - Not done in this release.
     - none; open
   * - N11
     - R is held at its 5.8 GHz value across the band (±5 %).
     - low
     - None; stated in the spiral model note.
     - none needed
   * - N12
     - 2 fF of rounding moves φ by up to 0.26°.
     - medium
     - Rounding is at most 0.1 fF in this sizing; the re-optimisation with
       counts fixed is not built.
     - ``report-2.2``
   * - N13
     - Feed resistance counted twice if Magic extracts wire R.
     - low
     - The extraction is capacitance only (``parasitics`` left at "c"), so
       the feed R comes from the model alone.
     - sign-off pex note

5. Review of the built block and the plan changed after it
==========================================================

The review of the built block found R12 to R15, and the review of the plan
as changed after it found R16 to R22. The fixes of all of them are built.
The table below names the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by, or open item
   * - R12
     - The only GND pin sits about 220 um from RF_IN and RF_OUT, and each
       side's returns run round half the π-cell ring. With that pin as the
       reference the phase at f_n moves by +6.3 to +7.8°.
     - high
     - A GND pin beside each RF pin, and short ground straps from every
       shunt return that never run round a ring.
     - ``floorplan-2.1`` (a GND pin within 60 um of each RF pin, one on
       each side); the ground net in the R-C extraction, with the strap
       between the pins against its hand value (``extract-6.3``).
   * - R13
     - The extracted netlist holds no resistor. Each NGD branch has about
       3.0 Ω of wire and via resistance and 1.2 Ω of return, which puts the
       phase at f_n outside its row at two corners.
     - high
     - R-C extraction of everything outside the spiral cores, and via arrays
       on the RF and ground paths.
     - 3 × 3 TopVia2 or more in every RF via stack (``floorplan-2.3``);
       via arrays against hand values (``extract-6.1``, ``extract-6.2``); a
       C-only netlist or a net without its resistors fails (``extract-7.5``,
       ``extract-8.2``, ``extract-8.3``); one TopVia1 in place of a ground
       tower's array raises the return by the hand value (``extract-10.1``).
   * - R14
     - The current-sheet L is 5.7 % above a partial-inductance sum over the
       drawn path.
     - high
     - Replaced: the specification states the current-sheet model for the
       binding rows, under which the block centred on the drawn-path L
       missed phase_flat, s11_band and s22_band. The block is sized and
       judged on that model (section 9).
     - Built: ``lib/inductance.tcl`` against Grover's bar, parallel bars and
       square loop (``bar-self``, ``bars-mutual``, ``square-loop``), a hand
       calculation (``bars-hand``) and the current sheet (``path-sheet``);
       the drawn path of ``spiral::path`` against the generator's length
       (``path-built``, ``path-generated``). The sizing sizes each spiral
       on its path value at f_n and writes it as ``lsp`` and ``rsp``; the
       extraction writes the same from the centreline that the spiral check
       reads back from the drawn layout, within 0.5 % of the sizing's
       (``extract-1.7``, ``extract-1.8``). The read-back of generated
       spirals of 2 to 4 turns equals ``spiral::path`` (``spiral-7.1`` to
       ``spiral-7.4``); a turn drawn wider fails it, a turn moved or a
       crossover drawn straight moves it (``spiral-7.6`` to ``spiral-7.8``).
   * - R15
     - The spirals couple with k of −0.020, −0.014 and −0.002, which moves
       the phase at f_n by about +0.2°. ngspice 45 refuses K across
       subcircuit instances.
     - medium
     - Coupling inside the spiral model through global nodes.
     - Built: the slots of ``models/spiral.lib`` against a K element
       (``spice-coupling-k``, ``spice-coupling-sign``,
       ``spice-coupling-third-slot``, ``spice-coupling-zero``); the mutuals
       of the placed spirals with their feeds and returns
       (``lib/coupling.tcl``: ``coupling-2.1`` against Grover's filament
       pairs, ``coupling-2.2`` a path run backwards), written by the sizing
       and the extraction (``extract-1.9``, ``coupling-4.5``); the sizing's
       nodal solve against the cascade and a K-element bench
       (``coupled-1.1`` to ``coupled-1.5``, ``bench-3.*``); the extracted
       netlist against a flat copy with K elements, which a turned or
       missing mutual misses (``coupling-4.1`` to ``coupling-4.3``). The
       NGD cells are placed mirrored, the winding senses with the smaller
       phase term in ``studies/winding_senses.tcl`` (0.143 against
       0.147 deg), and the pins lie where the floorplan puts them
       (``tests/floorplan.test``).
   * - R16
     - GND pins on both sides of a ring's cut, joined by the integrator's
       ground, close a loop round the π-cell spiral (L_p −11 %).
     - high
     - One tie per ring, placed so that nothing spans the cut with every GND
       pin joined.
     - Built: one tie on the π-cell ring, left of its cut
       (``floorplan-2.2``), no block metal joining the two sides' grounds,
       and the planted fault ``ring_cut_bridged`` (section 7).
       ``checks/shield.py`` joins every GND pin outside the block and fails
       a loop round a spiral centre (``shield-6.1`` to ``shield-6.12``, the
       built block with its π-cell ring tied at both pins among them). The
       two sides' spines meet in one TopMetal1 bar below the RF legs, which
       closes no loop round a spiral.
   * - R17
     - Magic's resistance extraction adds every coupling capacitor to both
       nodes' ground capacitance.
     - high
     - Resistors from the resistance extraction, capacitors from the C-only
       extraction of the same view.
     - Every net's capacitance equals the C-only total within 2 %
       (``extract-1.3``, with cases at 1.9, 2.1 and 2.5 % in ``extract-7.12``
       to ``extract-7.15`` and ``extract-8.7``, ``extract-8.8``); no spiral
       terminal gains grounded capacitance (``extract-1.5``); only each
       core's half-to-half capacitance is removed, and the feeds' coupling
       stays (``extract-1.2``, ``extract-2.core``).
   * - R18
     - signoff refuses an inductor in the project's netlist, so a long
       return's inductance has nowhere to go.
     - high
     - No RF or ground run longer than 50 um outside the ``inductor2``
       feeds, measured for the shunt returns as for the feeds.
     - Built: ``floorplan-2.4`` (every ground piece of the floorplan within
       50 um), and ``checks/spiral.py`` measures every ground piece of the
       drawn layout (``spiral-6.1`` to ``spiral-6.9``, with returns of 49.5,
       50.0 and 50.5 um). It measures pieces, not whole paths.
   * - R19
     - Two GND pins but one GND port leave one side's returns on a strap
       that the bench does not see.
     - medium
     - Each pin's piece of the ground net tied to the port node by 1 mΩ.
     - Each GND pin tied to the port node by 1 mΩ (``extract-1.6``,
       ``extract-9.1``).
   * - R20
     - With ``lsp`` fixed, the geometry spread no longer moves L.
     - medium
     - ``lsp`` scaled by the current-sheet ratio under the draw.
     - Built in ``models/spiral.lib``: ``spice-lsp-spread`` (a sample at
       ``spread=1`` moves ``lsp`` and ``rsp`` by the current-sheet and
       fitted-R ratios of its drawn geometry) and ``spice-lsp-nominal``.
       The mutuals do not follow the draw.
   * - R21
     - The partial-inductance sum is a DC value, and crowding at 5.8 GHz
       lowers L by about 2 % and raises R about 1.7 times.
     - medium
     - The filament currents solved at f_n, giving L and R together.
     - Built: ``solve-low``, ``solve-fn`` and ``solve-study`` (three bars
       against ``studies/spiral_rac.py``). The 3-D solve of the landed
       π-cell spiral lowers L by 5.4 % and raises R 2.1 times, more than the
       2-D figures of this row (``doc/inductance.rst`` section 5). The
       extraction solves each spiral's read-back centreline at f_n
       (``extract-1.8``).
   * - R22
     - The faults of the parts already built are not planted, so the ground
       rework would land with no fault guarding it.
     - medium
     - The faults of built parts are planted before the rework.
     - Built: the faults of section 7, run by sign-off's faults check
       on every ``make test``.

6. Review of the coupled block
==============================

The review of the coupled block found R23 to R26, and R32 in the plan. The
fixes of all five are built. The table below names the test or run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The rppd heads are counted twice. The kit's model holds 5.54 Ω per
       end, and the extraction added the head's Cont row again (about
       0.83 Ω a head, 1.67 Ω a branch), which took 0.18° of phase_fn's
       margin at res_bcs_cap_wcs.
     - high
     - The resistance view loses each head's contacts, and each branch
       starts at the heads' outer edges, where its strip end gets a node of
       its own.
     - ``extract-6.2`` (one NGD branch on both sides of its rppd within
       15 % of the hand sum of the kit's sheet and via resistances, and
       below that sum plus one head); ``extract-7.22`` to ``extract-7.24``.
   * - R24
     - The feed counts the lead inside the IND boundary again, so the
       model held 85.3 pH of feed on each NGD branch and about 13 pH too
       much on the π-cell spiral.
     - medium
     - Each spiral's runs start at the IND boundary, where the read-back
       path begins. Their L, feed and return together, is solved at f_n and
       written as ``lrun`` by the sizing and the extraction; the extraction
       gives ``rrun=0``, because its wires carry the runs' resistance.
     - ``coupling-6.2`` (each ``lrun`` within 5 % of a hand sum of Grover's
       bar and filament pair terms over the placed run), ``coupling-6.3``
       (the run with the lead counted again misses it), ``coupling-6.1``
       (the run ends where the drawn feed meets the boundary),
       ``coupling-6.4``, ``extract-1.4``.
   * - R25
     - The placed mutuals, the absolute DC resistance and the ring cut
       position check have no second calculation: reversed NGD feed and
       return currents, a doubled TopMetal1 sheet and the cut check switched
       off each passed every test.
     - high
     - ``checks/mutual.py`` computes the three mutuals from the drawn GDS
       alone, with each branch traced from its labels and its DC current
       solved in the drawn metal; hand cases of the DC resistance per metal
       and via; a named limit for the ring cut offset.
     - ``mutual-1.1`` to ``mutual-3.4`` (a netlist written from reversed
       currents fails on all three pairs); ``dc-r-topmetal2``,
       ``dc-r-topmetal1``, ``dc-r-landing``; ``shield-7.1`` to
       ``shield-7.9``.
   * - R26
     - Each NGD spiral's LB tie holds one row of five TopVia2 cuts, where
       every stack on the RF path holds 3 × 3 or more.
     - medium
     - A grounded LB lead runs on outside the IND boundary until it holds
       three rows of five cuts.
     - ``floorplan-5.1`` (every TopVia2 array of the built block, read from
       the GDS, holds 3 × 3 or more, the two LB ties among them) and
       ``floorplan-5.2``; ``spiral-2.3``; ``extract-6.4`` (each LB to its
       side's GND pin within 15 % of the hand sum of the tie, bar and
       spine).
   * - R32
     - The plan had the project measure LU.b and the wide-metal spacing
       rules itself, which the kit deck that sign-off's drc runs already
       holds.
     - medium
     - The own measurement is dropped, and its two rows leave
       ``signoff/pending``.
     - sign-off's drc on every ``make test``; ``signoff lock``.

7. Review of the sizing from the specification
==============================================

The plan's section on sizing the integrated shifter was changed after the
review of the coupled block, and one reviewer worked failing cases through
the change and found R27 to R31. The fixes of all five are built. The table
below names the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The ``ngd_cap_small`` patch edited the plan constants, which the
       sizing from the specification retires, so it would stop applying;
       planted before the search instead, the search pulls the NGD
       resonance back to f_n and phase_fn can pass.
     - high
     - The patch scales both NGD plates in ``size::handover``, after the
       last search, where the sized values go to the schematic writer and
       the floorplan.
     - ``faults-1.1`` (every patch applies); sign-off's faults check, in
       which ``ngd_cap_small`` fails phase_fn.
   * - R28
     - A loop that stops when prediction and ngspice agree can commit a
       schematic sized from parasitics that its own layout does not give
       back.
     - high
     - ``make resize`` stops only when the layout sized from the committed
       parasitics extracts back to them within 1 fF on every pair of nets
       and 0.05 Ω between the labelled terminals of every net, the
       comparison of the currency test, and then renews the committed
       schematic. The file is written in sorted order.
     - ``parasitics-current`` (the built extraction against the committed
       file); ``parasitics-6.1`` to ``parasitics-6.10`` (the comparison just
       inside and past both tolerances, in both orders).
   * - R29
     - With the rppd length free, the search would buy margin at
       res_bcs_cap_wcs from the heads, which the kit gives no corner spread.
     - medium
     - The segment stays 2 um long, only its width is searched, and the
       build stops when the heads hold more than 15 % of R. The share is
       printed.
     - ``report-2.1`` (the printed share at most 15 % and equal to a hand
       calculation); ``report-2.3`` (2 um segments in the JSON, report and
       schematic).
   * - R30
     - A fixed-count search stops anywhere on a ridge, a build below zero
       margin can still be written, and the three-filament steering leaves
       up to 1 % of L after the final solve.
     - high
     - Nelder–Mead stops on simplex size and spread, restarts once from
       its best vertex, and fails at its iteration cap; the search runs
       again after the final seven-filament solve; a build whose worst
       margin is below zero writes nothing and exits 1.
     - ``optimize-1.1`` to ``optimize-2.3``; ``report-1.1`` to
       ``report-1.4`` (the printed worst, ceiling and robust margins).
   * - R31
     - The sizing runs again in CI's ``make`` and in every fault copy that
       patches a file it reads, and a time-out in a fault copy is no catch.
     - medium
     - The search evaluates f_n, the band edges and each corner's worst
       points, and checks the full sweep after each search; the model is a
       compiled nodal solve; the five layout-only patches edit the tiler's
       placement, which the sizing does not read.
     - ``faults-1.2`` (no patch but ``ngd_cap_small`` edits a file the
       sizing reads); the sizing time and the faults check time of the CI
       run, in the README's sections 4 and 5.

8. Review of the phase spread
=============================

One reviewer, who had the specification, the plan and the change that
brought the spiral draw into sign-off's sample runs, worked failing cases
through it with ngspice runs of the extracted netlist and found S5 to S8.
The change was built before the review, and the four fixes after it. The
table below names the test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S5
     - The extracted view writes each spiral with oxide=0, so a sample
       moved its L, R and Cw but not its capacitance to the shield, and the
       prediction held it the same way. The reviewer's runs gave 2.40°
       against 2.10° sampled with it moving.
     - medium
     - With oxide=0 the model places what a draw adds to the nominal
       capacitance at each end, and the prediction lets it move.
     - ``spread-4.1`` (three seeds in ngspice against the sensitivities),
       ``spread-4.3``.
   * - S6
     - ngspice hands out its draws in netlist order, so a spiral's draw
       depended on where its line sat; the six orders of the three lines
       gave σ from 2.10° to 2.81°.
     - low
     - The bench draws each spiral's factors from the MD5 of the seed, its
       name and the value, and writes them on its line.
     - ``spread-2.3`` (the lines reversed give the same phase).
   * - S7
     - A spiral in capitals, or one whose line is continued before
       ``inductor2``, was left nominal while the bench still reported the
       spread.
     - low
     - Continued lines are joined and the match ignores case; an
       ``inductor2`` line that is no instance fails the run.
     - ``spread-3.4``.
   * - S8
     - The prediction took 1.40 % for each rppd where the kit's mismatch
       model gives about 0.37 %.
     - low
     - The kit's 1.5 % over the square root of the area in um².
     - ``spread-5.1`` (30 seeds of the kit's model against the build's
       figure).

9. Review of the stated spiral model
====================================

One reviewer, who had the specification, the plan and the change that
sizes and judges every spiral on the specification's model (current-sheet
L, TopMetal2 sheet resistance with skin effect and vias, oxide C), worked
failing cases through it by hand and found S9 to S16. The table below
gives each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S9
     - The schematic, the extraction, the Verilog-A model and the sizing
       evaluate one expression on the same w, s, d and nr_r, so their
       agreement checks would pass an error shared by all of them, such as
       d read across corners (+9.3 %).
     - high
     - The expression is pinned by a hand calculation, and d is the value
       the kit's LVS deck measures.
     - ``hand-inductance``, ``spice-turns``; sign-off lvs, which matches d
       on all three spirals.
   * - S10
     - The reviewer's ring sum did not reproduce the 12.4 % gap of the
       π-cell spiral, having taken it as two turns.
     - low
     - None: the π-cell spiral has three turns.
     - ``drawn-landed``, ``path-sheet``; in the CI run of commit ae2ddb3
       the extraction prints 1.6062 nH for the π-cell spiral's read-back
       path, against 1.816 nH of the current sheet.
   * - S11
     - The judged L lies 8 to 9 % above the drawn path less crowding, past
       the about 6 % of L the block tolerates, so a pass says little about
       the block's L in silicon.
     - high
     - Not built. The build report prints the drawn-path L beside the
       model's and the worst margin at every L scaled by 0.97 and 1.03.
     - Open: no row is computed at the drawn-path L.
   * - S12
     - The current sheet covers the closed turns only, so the leads and the
       underpass jogs inside the IND boundary are carried by no element.
     - medium
     - None: the specification states the model. The limit is written in
       the spiral model datasheet, section 7.
     - Open: the L of those pieces is not measured.
   * - S13
     - The mutuals still come from the filament solve of the drawn paths,
       so every coupling factor falls by about 11 % against the higher L.
     - medium
     - None: the mutuals are written as M, which the drawn paths give,
       and not as k.
     - ``coupling-4.1`` to ``coupling-4.5`` (the flat copy takes k from M
       and the model's L), ``spice-coupling-k``.
   * - S14
     - With L taken from w, s, d and nr_r alone, a TopMetal2 bridge across
       two turns would keep the judged L while the real one falls.
     - high
     - The spiral check fails such a layout.
     - ``spiral-1.15`` (the bridge fails as a branch, and nr_r drops).
   * - S15
     - A line left with ``lsp`` from the old model, or a parasitics file
       from the old geometry, could pass unnoticed.
     - medium
     - The model has no ``lsp`` and ngspice ignores an unknown instance
       parameter, so such a value changes nothing. The extraction loop
       re-extracts until the file is current.
     - ``extract-1.7``, ``coupling-4.5`` (no line carries ``lsp`` or
       ``rsp``), ``parasitics-current``.
   * - S16
     - The draw moves L as before, since the old ratio was the current
       sheet's, and now moves R with the fitted resistance too.
     - low
     - None.
     - ``spread-1.1``, ``spread-1.5``; the phase_sigma sample run of
       sign-off.

10. Planted faults
==================

Each fault that the specification names for the parts already built is a
``[[fault]]`` entry of ``signoff/rx_5g8.toml``. Sign-off applies its patch
from ``tests/faults/`` to a copy of the project, runs the entry's build and
requires the named check to fail where it passes on the clean copy. The
three faults whose check is the project's own run ``make checks`` as a
command and name the line it must print. The table below gives each fault,
the check that catches it and the finding it covers, where there is one.
Together they are the fix of R22.

.. list-table::
   :header-rows: 1
   :widths: 16 36 22 26

   * - Fault
     - Patch
     - Caught by
     - Findings covered
   * - ``ngd_cap_small``
     - The sizing asks for 70 % of the planned NGD capacitance, so both NGD
       plates come out about 30 % small in schematic and layout.
     - spec row ``phase_fn``
     - none
   * - ``ngd_res_short``
     - A Metal1 strip joins the two terminals of one NGD ``rppd`` in the
       layout.
     - lvs
     - none
   * - ``underpass_open``
     - The TopVia2 array of the inner landing of the π-cell spiral's first
       crossover is removed.
     - ``checks/spiral.py``
     - R7, whose opened underpass passes lvs.
   * - ``mim_space_cut``
     - The two π-cell capacitor plates move to 0.5 um apart, under the
       0.6 um MIM spacing.
     - drc rule MIM.b (TM1.b fails too)
     - none
   * - ``cmim_w_tolerance``
     - One NGD plate grows along one side by the least number of 5 nm grid
       steps past 1.01 % of its side, so it lands from 1.01 to 1.05 %
       against the 1 % size tolerance of lvs (``faults-2.1``, ``faults-2.2``).
     - lvs
     - none
   * - ``rf_in_gnd_swap``
     - The RF_IN and GND port labels of the layout change places.
     - lvs
     - none
   * - ``shield_finger``
     - One finger of the π-cell spiral's south shield sector is left out.
     - ``checks/shield.py``
     - none
   * - ``ground_ring``
     - The north segment of the π-cell spiral's ring loses its Metal1 and
       Metal2.
     - ``checks/shield.py``
     - S3, whose check requires exactly one gap in each ring
   * - ``ring_cut_bridged``
     - A Metal2 ground bar spans the cut of the π-cell spiral's ring.
     - ``checks/shield.py``
     - R16, a bridged cut that no extraction sees

The LNA's fault (emitter count halved, R4 and R10) is not planted, because
the LNA is not built.
