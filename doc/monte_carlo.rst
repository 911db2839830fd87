.. ============================================================================
.. monte_carlo.rst    phase spread of cps_5g8_n67 and the spiral draw
.. ============================================================================

===============================
cps_5g8_n67 phase spread
===============================

1. Design
=========

The stretch row phase_sigma asks for a σ of the phase of S21 at 5.8 GHz of
at most 2° over 40 fixed-seed samples at the typical corner, with the
kit's rppd and cap_cmim mismatch and a 5 % Gaussian spread of each spiral's
w and d. Each spiral draws its own spread. Only the sample runs see the
draw; the corner runs see the nominal spirals exactly.

The sp bench is a ``command`` bench (``benches/sp.tcl``), because signoff
gives a command, and not a deck, the seed of a sample run
(``SIGNOFF_SEED``, empty in a corner run). In a sample run the bench
writes each ``inductor2`` line of the extracted netlist with its own draw,
the factors ``wdraw`` and ``ddraw`` of 1 plus 5 % of a standard normal,
taken from the MD5 of the seed, the instance name and the value drawn, and
then runs ``benches/sp.sp`` on it in ngspice. A draw therefore does not
depend on where its line sits in the netlist. L, R and the winding
capacitance are the model's values at the drawn w and d. The extracted view holds the nominal spiral's
capacitance to the shield (``oxide=0``), so the model places only what the
draw adds to it at each end. The runs and the mutuals do not move.

``models/spiral.lib`` can also draw by itself with ``spread=1``. It makes
each draw once, on the line of an inner instance, because ngspice draws
``agauss`` again wherever a ``.param`` that holds it is used. Two probe
nodes show the drawn w and d.

Three versions came before this one, each with its 40 samples. The first
drew ``agauss`` again in each expression, so one spiral's outer diameter,
mean diameter and length each saw another draw (2.19°). The second drew
once per spiral in netlist order and held the capacitance to the shield
(2.10°). The review of section 8 of the design review found both of the
latter's faults.

The tests in ``spread.test`` are listed below.

==============  ==============================================================
Test            Checks
==============  ==============================================================
spread-1.1      one sample's L against the current sheet of the w and d that
                the model's probe nodes show (within 2e-4)
spread-1.2      with the spread off, w, d and L are the nominal ones
spread-1.3      one seed gives one draw, another seed another
spread-1.4      the spirals of one sample draw apart
spread-1.5      the factors wdraw and ddraw reach w, d and L exactly
spread-2.1      a corner run leaves the netlist as it is, a sample run
                draws for all three spirals and moves the phase
spread-2.3      the spiral lines in reversed order give the same phase
spread-3.x      a netlist without a spiral, one that sets its spread
                itself, a run without its environment, a deck that fails,
                and spirals in capitals or on continued lines
spread-4.1      the phase change of three seeds in ngspice against the
                build's sensitivities times each draw
spread-4.3      one sensitivity against a difference of ±5 %
spread-5.1      the kit's rppd mismatch over 30 seeds against the build's
==============  ==============================================================

2. Predicted and sampled spread
===============================

``ferngd build`` predicts the spread from linear sensitivities. Each is a
central difference of 1 % of one value in the sizing's model at the
typical corner: each spiral's w and d, which move that spiral's L, R,
winding capacitance and capacitance to the shield as the sample runs do,
and each rppd and cap_cmim. The σ of each value is 5 % for the spiral
geometry. For the rppd body it is the kit's 1.5 % of sheet resistance over
the square root of its area in um² (``resistors_mod_mismatch.lib``), which
is what the kit's model gives in ngspice (``spread-5.1``: 0.367 % over 30
seeds against 0.351 %). For each plate it is 1 % of the area term over
the square root of the area in um² (``capacitors_mod_mismatch.lib``). The
parts are summed in quadrature.

The report of ``make`` on commit ae2ddb3 (``build/size/cps_5g8_n67.txt``)
is listed below, each part with its share of the variance. The test
figures in this section are from ``tclsh tests/all.tcl spread.test`` on
the same commit.

============  =========  ============  =========  =======
Element       σ, %       deg per unit  σ, deg     share
============  =========  ============  =========  =======
xlp.d         5.000      −45.815       2.291      66.2 %
xln2.d        5.000      23.428        1.171      17.3 %
xln1.d        5.000      22.717        1.136      16.3 %
xlp.w         5.000      −2.446        0.122      0.2 %
xln1.w        5.000      −0.208        0.010      0.0 %
xln2.w        5.000      −0.114        0.006      0.0 %
xrn2_1        0.351      −3.647        0.013      0.0 %
xrn1_1        0.351      −2.681        0.009      0.0 %
cap_cmim      0.065 to   −8.9 to 11.8  0.007 to   0.0 %
              0.097                    0.009
============  =========  ============  =========  =======

The predicted σ is 2.815°. Sign-off's 40 samples of the same netlist
(``signoff sim signoff/rx_5g8.toml sp --samples 40`` on commit ae2ddb3,
the same runs as the phase_sigma row of ``signoff run``) give 3.193°,
13 % above the prediction. The relative standard error of a σ from 40
samples is about 11 %. The sensitivities themselves hold against ngspice:
in ``spread-4.1`` the phase changes of seeds 2, 5 and 11 are 0.946°,
1.132° and 1.970° in ngspice and 0.911°, 1.141° and 1.998° from the
sensitivities times the draws. Without the spiral draw, sign-off's samples
on commit 7894d0d gave 0.023°, and the rppd and cap_cmim rows above sum in
quadrature to 0.023° on commit ae2ddb3, so the kit's mismatch plays no
part.

3. Study
========

3.1 How the phase is split
--------------------------

The π-cell delays the signal and each NGD cell advances it, so the phase
at f_n moves with the π-cell spiral's d at −45.8° per unit and with each
NGD spiral's d at about +23° per unit. A draw shared by all three spirals
would cancel to about 0.3° per unit, but the draws are independent, so the
π-cell spiral alone gives 2.29° and holds two thirds of the variance. Its
sensitivity is set by the π-cell's part of the phase, which the
specification fixes, so the split between the cells cannot be moved much
without moving φ0.

3.2 Spiral shape at the same inductance
---------------------------------------

What the shape can change is how much L moves for a 5 % draw of d.
``tclsh studies/spiral_spread.tcl`` synthesises every candidate of the
sizing at each built spiral's current-sheet L and prints, among other
figures, the change of L for 1 % of d (k_d) and the σ of L under both
draws. Its run on the build of commit ae2ddb3 is summarised below (Q at
f_n from the current-sheet model).

=======  =============  ========  ======  ==========  =====  ========
Spiral   Shape          d, um     k_d     σ of L      Q      Drawn
=======  =============  ========  ======  ==========  =====  ========
π-cell   2 × 10 um      194.72    1.187   5.99 %      24.4   no
π-cell   3 × 10 um      101.18    1.078   5.40 %      22.7   built
π-cell   4 × 8 um       57.01     0.916   4.60 %      18.2   no
π-cell   4 × 10 um      55.59     0.850   4.30 %      20.2   no
NGD      3 × 8 um       104.45    1.113   5.59 %      20.8   built
NGD      4 × 8 um       60.39     0.933   4.67 %      18.7   yes
NGD      4 × 10 um      59.14     0.870   4.39 %      20.7   no
=======  =============  ========  ======  ==========  =====  ========

Two turns are too large for the 200 um outer diameter. Four compact turns
carry the draw 15 to 21 % better, but their inductance asks for a smaller
inner diameter than can be drawn. Every spiral needs at least 60 um, and
10 um metal needs at least 67 um for the seven-filament solve to take its
path. Of the four-turn shapes, only the NGD spiral's 8 um one clears its
floor. In the run of section 3.3 with four turns of 8 um, the π-cell
spiral sits at the 60 um floor, above the diameter its inductance asks
for, and the search makes up the difference elsewhere.

3.3 Attempts
------------

``tclsh studies/spiral_shapes.tcl TURNS WIDTHS`` sizes the block in one
pass on predicted parasitics with the spiral candidates held to the given
turns and widths. The three runs on commit ae2ddb3, with the arguments
``3 "8 10"``, ``4 10`` and ``4 8``, are listed below. The first holds the
built three turns, so it shows what the predicted parasitics give against
which the other two compare. On predicted parasitics it takes 10 um metal
for every spiral, with d of 100.71 um in the π-cell and 104.77 um in the
NGD cells.

==================  ======  =======  =========  ====================
Spirals             Worst   Robust   σ, deg     Worst row
==================  ======  =======  =========  ====================
3 turns (built)     18.5 %  11.5 %   2.775      phase_fn,
                                                res_bcs_cap_wcs
4 × 10 um           none    none     none       not sized, stops at
                                                its start
4 × 8 um            15.5 %  7.7 %    2.403      s21_fn, fast
==================  ======  =======  =========  ====================

Four turns of 10 um cannot be sized. The run stops at its start, because
every four-turn spiral of 10 um that can be drawn has more than the
2.114 nH that the π-cell starts from. Four turns of 8 um lower the
predicted σ by 13 %, but cost 3.0 % of the worst margin and 3.8 % of the
robust margin, because the compact spirals have less Q. The sizing keeps
the worst margin first, so it does not take them. Even four turns of 8 um
predict 2.40°, above the 2° of the row. The spread is set by the π-cell
spiral, whose phase sensitivity the specification fixes and which still
moves the phase by −38.6° per unit of d at four turns of 8 um. The row
phase_sigma stays printed as an unmet stretch row, at 3.193° sampled and
2.815° predicted, and 2° is out of reach with independent 5 % draws of
each spiral.
