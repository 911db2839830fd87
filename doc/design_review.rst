.. ============================================================================
.. design_review.rst    review findings and the tests that cover them
.. ============================================================================

==========================
cps_5g8_n67 design review
==========================

1. Scope
========

Three sets of findings on the plan of ferngd are answered here. R1 to R11
come from the project's design review. S1 to S4 are cases found by reading
the plan and the specification. N1 to N13 were worked out, for this release,
by a helper that saw only the specification, the plan and the project's
proposed changes. Each row below gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Test names are tcltest
names under ``tests/``; "sign-off" means ``signoff run signoff/rx_5g8.toml``
as run by ``make test``.

2. First review
===============

The table below repeats the first review's findings.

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
     - ``spiral_cell.test`` (kit LVS deck measures w, s, d, nr_r within 1 %,
       also turned by 90°); sign-off lvs matches 9 devices.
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
     - ``size-1.1``, ``devices.test`` plate cases.
   * - R7
     - The kit deck takes the core as one blob, so an opened underpass passes
       LVS.
     - high
     - ``checks/spiral.py`` traces LA to LB through TopMetal2, TopVia2 and
       TopMetal1 and fails off-path metal. The planted fault is not built
       (pending ``ferngd:fault:underpass_open``).
     - ``spiral-1.5``, ``spiral-1.6``; the spiral check step of ``make test``.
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
     - Not covered by this release (model not written, rows
       ``model_phase_gap`` and ``model_s21_gap`` pending).
     - none yet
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

3. Second review
================

The four cases below held for the plan as written; each was fixed.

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
       the shield check step.
   * - S4
     - A crossover drawn straight through leaves a floating inner turn that
       the continuity trace passes.
     - high
     - ``checks/spiral.py`` fails off-path metal, a turn count other than
       nr_r and a path more than 3 % off the closed form.
     - ``spiral-1.5``, ``spiral-2.1``, ``spiral-2.2``.

4. Third review
===============

The reviewer worked the project's changes (R at 5.8 GHz, the feed
parameter, cut rings, the path trace and the first sizing) through the plan
with small numpy and ngspice runs. The table below gives each finding and
where it stands in this release.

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
       both, which the reviewer's cascade puts at equal signs (−0.06°). The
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
       Re-centring at five corners is the corner-aware sizing, not built.
     - ferngd report ``build/size/cps_5g8_n67.txt``; pending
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
     - Not fixed; the feed is about 3 % of the NGD inductance, so the error
       is about 0.6 % of L.
     - none; open
   * - N8
     - A crossover shorted on TopMetal2 (an X short) keeps the length.
     - high
     - ``checks/spiral.py`` fails a path piece that closes a loop, a turn
       count other than nr_r and a length off the closed form.
     - ``spiral-1.10`` (outer underpass shorted on TopMetal2)
   * - N9
     - The kit deck never compares nr_r and holds w, s, d to 5 %.
     - medium
     - ``checks/spiral.py`` compares all four with the schematic within 1 %
       on every spiral.
     - ``spiral-4.*``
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
     - ``size-1.1``
   * - N13
     - Feed resistance counted twice if Magic extracts wire R.
     - low
     - The extraction is capacitance only (``parasitics`` left at "c"), so
       the feed R comes from the model alone.
     - sign-off pex note
