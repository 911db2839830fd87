.. ============================================================================
.. inductance.rst    drawn-path inductance and filament solve datasheet
.. ============================================================================

=============================
Drawn-path inductance
=============================

1. Design
=========

``lib/inductance.tcl`` computes the inductance and resistance of a path of
straight metal segments of rectangular section, such as the centreline of
a spiral that ``layout/spiral.py`` draws. Every segment is split into
filaments of equal width across the segment, each a box of the layer's
thickness. The partial self and mutual inductances of all filament pairs
form one matrix. At DC the current of each segment divides over its
filaments by their conductance, and the quadratic form of the matrix with
that division is the DC sum. At a frequency f the filament currents are
solved with the segments in series and the filaments of one segment in
parallel, so the current crowds where the field of the other turns drives
it, and L and R come out together. At low frequency the solve returns the
DC sum.

A path is a Tcl list of segments ``{x0 y0 x1 y1 width layer}`` in metres.
The current runs through the segments in list order, from the first point
to the second of each. Where a segment starts at the end point of the
previous one on the same layer, the two are joined by a mitre, so the
filaments of both meet on the bisector and tile the drawn corner. Other
ends are square, so a path may have gaps and layer changes. The layers
are listed in the following table, with heights above the TopMetal1
bottom from the kit's ``sg13g2_typ.itf``.

==========  ==============  ===========  ===============
Layer       Thickness (um)  Centre (um)  Sheet (ohm/sq)
==========  ==============  ===========  ===============
TopMetal2   3.0             6.3          0.011
TopMetal1   2.0             1.0          0.018
==========  ==============  ===========  ===============

2. Interface
============

The procedures are listed in the following table. Each fails with a
one-line message on an empty path, a segment that is not six items, a
coordinate or width that is not a number, a width that is not positive, a
layer not in the table, a segment shorter than 1 nm, a path that doubles
back on itself, or a filament count outside 1 to 15.

===================================================  ==========================================
Call                                                 Returns
===================================================  ==========================================
``inductance::dc path ?-filaments n?``               dict L R segments filaments (DC sum)
``inductance::solve path f ?-filaments n?``          dict L R Ldc Rdc f segments filaments
``inductance::mutual first second ?-filaments n?``   DC mutual inductance of two paths (H)
``inductance::length path``                          centreline length (m)
===================================================  ==========================================

The default is 5 filaments. ``spiral::path w s d n`` in ``lib/spiral.tcl``
builds the centreline of the drawn spiral, and ``spiral::drawn w s d n
?f? ?filaments?`` (defaults 5.8 GHz and 7 filaments) solves it and adds
the TopVia2 landings, returning the dict L R Ldc Rdc rvia length segments
filaments f.

3. Equations
============

3.1 Pairs of filaments
----------------------

The self term of a filament is the exact partial inductance of a box with
uniform current, the sixfold integral of 1/r over the box in the closed
form of Hoer and Love (1965), which is the integral of Ruehli's (1972) self
term. Parallel filaments, with either sign of the current, take the same
closed form for two boxes when their centres are closer than twice the sum
of their section diagonals. Further apart they take Grover's formula for
parallel line filaments of any lengths and axial offset, with the distance
replaced by the geometric mean distance of the two sections from their
second moments,

    ln g = ln r + (sx - sz)(dz^2 - dx^2) / (2 r^4),

where dx and dz are the offsets across the width and in height, and sx and
sz the summed variances of the widths and thicknesses (a^2/12 each).
Filaments at right angles have no mutual term. Filaments at any other
angle, 45 degrees on the octagon, take the Neumann integral of two line
filaments in any position in Campbell's closed form,

    F(s, t) = s ln(t - s c + r) + t ln(s - t c + r)
              - (d / sin e) atan((d^2 c + s t sin^2 e) / (d r sin e)),

taken between the ends of both filaments from the feet of their common
perpendicular (distance d, c = cos e), times c. Logarithms of small
arguments are rationalised, so filaments that meet at a corner are exact.

3.2 Frequency solve
-------------------

The filament currents are written as the DC division of the segment
current plus, in every segment, eddy modes of filament m against filament
m - 1, which carry no net current. The impedance of the path is the DC
mode's impedance less the Schur complement of the eddy block, found by one
forward sweep of a symmetric LDL' factorisation in complex arithmetic. It
equals the full solve of the filament system with segment nodes, which was
checked against numpy on the 195 filaments of a 3-turn spiral to 13
digits.

Width filaments leave out the skin effect across the 3 um thickness (skin
depth 1.2 um in TopMetal2 at 5.8 GHz). Each filament therefore adds the
internal impedance of a slab lit from both faces, R (X coth X) with X =
(1 + j) t/(2 delta), less its DC value, that is R and the internal
inductance mu0 t l/(12 w). Within about a skin depth of a strip edge the
side face spreads the current over the whole height, so the slab term is
weighted by 1 - exp(-e/delta), e being the distance of the filament centre
from the nearer edge. In a numpy copy of the cross-section of
``studies/spiral_rac.py`` (w 4 to 12 um, 1 to 4 turns), width filaments
alone gave 6 to 16 % less than the study's resistance ratio at 5
filaments, and the unweighted slab term up to 10 % more, rising with the
filament count. With the weight the ratio came within 5.2 % of the study's
at 5 filaments and within 2.5 % at 7 (section 4).

4. Verification
===============

The tests of ``tests/inductance.test`` compare the routine with closed forms
and with the 2-D field study. Their results are given in the following
table.

======================================================  ======================  ===========
Case                                                    Reference               Result
======================================================  ======================  ===========
bar 500 x 10 x 3 um                                     Grover, 0.48486 nH      -0.02 %
bars 500 um long, 50 um apart                           Grover's filaments      within 0.5 %
square loop, side 200 to 1000 um                        Grover's square         -0.19 to +0.03 %
bars 200 um long, 20 um apart                           hand, 84.416 pH         +0.13 %
filaments meeting at 45 degrees                         Grover's closed form    1e-9
skew filaments 5.3 um apart                             midpoint double sum     1e-5
three bars in series, w 8 um, 2 mm, 7 filaments         spiral_rac 1.64259      1.6331
======================================================  ======================  ===========

The hand calculation for the two bars is as follows. Each bar is 200 um
long with a 10 x 3 um section, and the centres are 20 um apart in one
plane. The second moments give ln g = ln 20 - (2 x 100/12 - 2 x 9/12)/(2 x
20^2) = ln 20 - 0.018958, so g = 19.6244 um. With l/g = 10.19140, asinh(l/g)
= 3.017089, sqrt(1 + (g/l)^2) = 1.004802 and g/l = 0.098122, the bracket is
2.110409 and M = 2e-7 x 200e-6 x 2.110409 = 84.416 pH. The routine gives
84.526 pH with exact boxes. Taking the plain centre distance of 20 um
instead gives 83.73 pH.

For the three bars the study was run as ``python3 studies/spiral_rac.py
--w 8 --n 3`` (mesh level 3, 4 s). The bars give 1.6106 with 5 filaments
and 1.6331 with 7, against 1.64259 from the study. The same bars with the
far side of a spiral (three return bars at d = 150 um) give 1.6456 with 7
filaments, against 1.6554 from the study. On five such cases (w 8 and 10
um, 1 and 3 turns, with and without the far side) the routine was 0.2 to
1.4 % below the study with 7 filaments and 1.6 to 3.4 % below with 5.

5. Landed spirals
=================

The spirals of an earlier layout of the block (``cps_5g8_n67_lp`` and
``_ln``, w = 10 um, s = 2.1 um, 3 turns) were solved by
``spiral::drawn`` with 7 filaments. The path has 39 segments, 6 of them on
TopMetal1, and its length equals the generator's ``path_length`` (1406.0377
and 1499.0971 um). R includes 0.176 ohm for the four TopVia2 landings of
5 x 5 vias. The values are listed in the following table beside
``spiral::model``.

======  =========  ==========  ============  =========  ========  ============  ========
Cell    d (um)     L DC (nH)   L 5.8 GHz     current    R DC      R 5.8 GHz     fitted
                               (nH)          sheet      (ohm)     (ohm)         R (ohm)
======  =========  ==========  ============  =========  ========  ============  ========
lp      102.41     1.7207      1.6284        1.8395     1.763     3.511         2.936
ln      111.77     1.8947      1.7991        2.0227     1.866     3.678         3.117
======  =========  ==========  ============  =========  ========  ============  ========

The DC sums are 6.4 % and 6.3 % below the current sheet, and the values at
5.8 GHz 11.5 % and 11.1 % below. Crowding lowers L by 5.4 % and 5.0 %
from DC, and the resistance of the path without vias is 2.10 times its DC
value on lp. The study gives 1.7423 for the same cross-section alone and
1.7782 with the far side (``--diameter 102.41``), so the 3-D solve is about
18 % higher. In a 5-filament solve of the d = 116.02 um spiral the inner
turn's segments reached 2.7 to 3.0 times their DC resistance and the outer
turn's 1.3 to 1.8 times, so most of the difference is in the inner turn.
The field of the whole coil inside it is stronger than the field of two
opposite sides, which the 2-D study holds.
Q at 5.8 GHz is 16.9 on lp, against 22.8 from the fitted model.

For the π-cell spiral as landed before the last resizing (d = 116.02 um)
the DC sum is 1.9754 nH with 5 filaments and 1.9748 with 9, against 2.1072
nH from the current sheet (-6.3 %). An independent sum on the same
centrelines had given 1.998 nH. With square filament ends instead of
mitres this routine gives 1.9905 nH, so most of that difference is the
corner treatment.

The convergence with the filament count for lp is listed in the following
table, with the cost of one call on one thread of the project machine,
which is shared. The times varied by up to a factor of two between runs.

=========  ==========  ===========  ========  ==========  ============
Filaments  L DC (nH)   L 5.8 GHz    R/Rdc     DC sum (s)  solve (s)
=========  ==========  ===========  ========  ==========  ============
1          1.7445      1.7422       1.183     0.01        0.01
3          1.7228      1.6426       1.882     0.09        0.12
5          1.7212      1.6317       2.040     0.25        0.36 to 0.6
7          1.7207      1.6284       2.101     0.4 to 0.5  1.0 to 1.2
9          1.7206      1.6270       2.130     0.8 to 1.0  3.0 to 3.3
=========  ==========  ===========  ========  ==========  ============

A DC sum with 3 filaments is within 0.2 % of the converged value and
costs about 0.1 s. The solve at f_n with 7 filaments gives the drawn
path's L that the sizing and the extraction print. The matrix grows with the
square of the filament count and the elimination with its cube.

6. Coupling
===========

``lib/coupling.tcl`` gives the mutual inductance of every pair of the three
placed spirals from the same routine. Each spiral's current path is its
centreline from LA to LB, followed for an NGD spiral by its branch's feed
and return runs: the down leg from the RF node, the feed along the
resistor to its far via stack, the TopMetal2 run to LA, and from LB the
bar to the ground spine and the spine up to the side's GND pin. The feed
parts on Metal1, Metal5 and rppd are taken at TopMetal1's height. The
sizing places ``spiral::path`` by the floorplan's orientations, and the
extraction takes the centrelines that the spiral check reads back from the
drawn layout with the runs of the placement facts. ``inductance::mutual``
sums the pairs with 3 filaments, which is within 0.05 % of 5 at these
distances. The mutuals are signed for currents from LA to LB, and the
model of the spiral datasheet section 1 applies them through its slots.

The mutuals of the block as drawn are listed in the following table, from
the report of ``make`` (``build/size/cps_5g8_n67.log``) and the extracted
netlist of commit ae2ddb3, which agree to 0.01 pH. k is M over the square
root of the two spirals' L in the model of the spiral datasheet, the
current sheet (1.816 and 1.915 nH). Each branch's runs start at the IND boundary, where the
spiral's read-back path begins, and the π-cell spiral's runs are its two
2 um leads outside the boundary.

==========  =========  ========  ================================
Pair        M (pH)     k         Spirals
==========  =========  ========  ================================
xlp_xln1    31.46      0.0169    π-cell spiral and input NGD
xlp_xln2    26.87      0.0144    π-cell spiral and output NGD
xln1_xln2   −4.60      −0.0024   the two NGD spirals
==========  =========  ========  ================================

The sizing's cascade solves the coupled block on its nodes (RF_IN, RF_OUT
and the three cores' LA ends), with the cores' impedance matrix inverted
and stamped, so the sizing reports its figures with the coupling in. With
the mutuals at 0 the solve equals the ABCD cascade to 1e-12
(``coupled-1.1``), and a lumped block with K elements in ngspice equals it
to 0.01 deg and 0.001 dB (``bench-3.*``).

The winding sense of each NGD spiral, relative to its current from LA, is
set by placing its cell mirrored or not. ``tclsh
studies/winding_senses.tcl`` takes the mutuals of each of the four sets
from the floorplan with its own orientations and prints how far the
coupling moves the figures at the five corners. Its run on the final plan
gave the largest terms listed in the following table.

==============================  =============  ===============  ===============
NGD cells                       Phase at f_n   S11 (dB)         S22 (dB)
                                (deg)
==============================  =============  ===============  ===============
both mirrored (drawn)           0.143          +0.45 to +0.54   −0.44 to −0.58
both as drawn before            0.147          −0.43 to −0.57   +0.46 to +0.54
one mirrored (either)           1.54           ±0.5 to ±0.8     ±0.5 to ±0.8
==============================  =============  ===============  ===============

The two sets of equal senses give nearly the same phase term and trade
S11 for S22, because either block is close to the mirror image of the
other with its ports exchanged. The NGD cells are placed mirrored, which
gives the smaller phase term and moves the worse reflection, S22 before,
from −10.41 to −10.62 dB in sign-off on the plan before the last
re-centring.

On the extracted netlist at the typical corner, the coupled model equals a
flat copy in which every ``inductor2`` is written out as the model's
elements and the mutuals as K elements (``coupling-4.1``). The flat copy
with the mutuals' signs turned moves a figure by about 1 dB, and with them
left out by about 0.5 dB (``coupling-4.2``, ``coupling-4.3``). Two
coplanar squares of 100 um side 200 um apart give −1.5319 pH against
−1.5323 pH from Grover's formula for parallel filaments summed over the
sides (``coupling-2.1``).

The extracted mutuals are checked against a second calculation that shares
no code with this routine. ``checks/mutual.py`` reads the drawn block and
the centrelines that the spiral check writes. It traces each NGD branch
from the labels and shapes of the GDS: from the RF label through the
``cap_cmim`` plate and the ``rppd`` body to the spiral's LA pin, never
through ground, and from LB through the ground metal to the GND pin beside
the same RF port. The current of each section between two devices is the
DC solution of its drawn metal on a 0.5 um grid, with every metal a sheet
and every via cut a conductance at the targets of the SG13G2 Process
Specification Rev. 1.2 (sections 2.13 and 2.14). The unit current enters
and leaves evenly over the label's pin, the via cuts, the capacitor plate
or the spiral's pin, and the ``rppd`` body is one ribbon from head to
head. The mutual is the Neumann double sum over current elements at each
layer's height, with the cores as five filaments across the width in
1 um pieces and the grid currents summed into 1 um cells.

The drawn and extracted mutuals of commit ae2ddb3 are listed in the
following table, from ``checks/mutual.py build/gds/cps_5g8_n67.gds
build/checks/spiral.json --netlist build/pex/cps_5g8_n67.spice`` after
``make``. The last column gives the netlist's values with every NGD feed
and return run backwards in the extraction's model (``mutual-1.3``).

==========  ==========  ==============  ==========  ==================
Pair        Drawn (pH)  Extracted (pH)  Allowed     Runs reversed (pH)
==========  ==========  ==============  ==========  ==================
xlp_xln1    30.835      31.462          ±1.225      19.490
xlp_xln2    27.603      26.867          ±1.128      31.418
xln1_xln2   −4.726      −4.603          ±0.442      −0.331
==========  ==========  ==============  ==========  ==================

``tests/mutual.test`` allows 3 % of the drawn value plus 0.3 pH, so every
pair of the reversed runs fails. On the layout before its LB ties held
three rows of TopVia2, runs of the program with the grid step at 0.25 um
moved the drawn mutuals by at most 0.05 pH, and with nine filaments in
0.5 um pieces by 0.003 pH. The same double sum over the
placement's runs in place of the solved currents gives 31.601, 26.968 and
−4.667 pH, within 0.5 %, 0.4 % and 0.07 pH of this routine
(``mutual-3.4``), so the remaining differences come from the drawn current
paths and not from the integral.

7. Limits
=========

- The filaments are lines for every pair at an angle, so the thickness of
  the metal is left out of those terms. The DC sum still moves by 0.03 %
  from 5 to 9 filaments.
- The segment nodes force one potential across the width at every joint,
  including the mitres of the octagon.
- The slab term and its edge weight are a model of the skin effect across
  the thickness, not a field solution. On the spiral the resistance ratio
  still rises by about 1.4 % from 7 to 9 filaments.
- The TopVia2 landings enter as resistance only; their short vertical
  current path (a few pH) is left out of L.
- The shield, the substrate and the ground rings carry no current in the
  model.
- The mutuals are DC sums. The crowding at 5.8 GHz that lowers each
  spiral's L by about 5 % is not applied to them.
- The π-cell spiral's current returns through the ports and the
  integrator's ground, which the coupling leaves out. The NGD return runs
  end at the spine beside each GND pin.
- The mutuals stay fixed under the geometry draw of ``spread=1``.
