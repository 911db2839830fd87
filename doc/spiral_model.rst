.. ============================================================================
.. spiral_model.rst    inductor2 spiral pi-model datasheet
.. ============================================================================

=======================
Spiral inductor model
=======================

1. Model
========

The symmetric octagonal inductor2 spiral in TopMetal2 is modelled as a pi
network at 5.8 GHz. A series branch of L and R is bridged by the turn-to-turn
capacitance Cw, and half of the capacitance to the Metal1 shield (Cox/2) is
placed at each end of the spiral. The runs outside the spiral's drawn path,
its feed and, for an NGD spiral, its return, are placed in series at the LA
end, outside the pi, as the L and R of the placed runs (``lrun``, ``rrun``)
or, before the floorplan exists, as a straight feed bar (Lfeed, Rfeed). The same values come from
``spiral::model`` in ``lib/spiral.tcl`` and from subcircuit ``inductor2`` in
``models/spiral.lib``, which is read with ``.include models/spiral.lib``.

The subcircuit takes the following parameters. Every parameter has a default
on the ``.subckt`` line.

========  =========  ================================================
Name      Default    Meaning
========  =========  ================================================
w         8u         trace width (m)
s         2.1u       turn spacing (m)
d         100u       inner flat-to-flat diameter (m)
nr_r      2          turns, 1 to 5
oxide     1          1 places Cox/2 at each end, 0 leaves it out
spread    0          1 draws w and d with 5 % sigma each
feed      0          length of the LA feed bar (m), where lrun is 0
lrun      0          L of the placed feed and return runs (H), which
                     replaces the feed bar
rrun      0          R of the placed runs (ohm), used with lrun
slot      0          coupling slot, 1 to 3, 0 for an uncoupled spiral
mut1      0          mutual inductance to the spiral of slot 1 (H)
mut2      0          mutual inductance to the spiral of slot 2 (H)
mut3      0          mutual inductance to the spiral of slot 3 (H)
========  =========  ================================================

With ``spread=1`` the width and the diameter are each multiplied by
(1 + agauss(0, 0.05, 1)) from their own draw, so ``spread=0`` gives the
nominal spiral exactly. The draws follow the simulator seed
(``.options seed=N``).

A spiral with a slot is coupled to the others through global nodes,
because ngspice 45 refuses a K element that names an inductor inside
another subcircuit instance. A current-controlled source copies the core
current into node ``spiral_didtN`` of its slot, which holds a 1 nH
inductor, so that node's voltage is 1 nH times dI/dt. Three voltage-
controlled sources in series with the core add mutN/1 nH times the
voltage of each slot node. The owner alone places the slot's inductor,
because two inductors on one node form a loop at DC, and every coupled
spiral puts 1 Gohm on each slot node, so a slot with no owner keeps its DC
path. The mutuals are signed for currents from LA to LB, a spiral's own
slot takes 0, and every slot must have one owner at most. On two spirals
at k = 0.2 the slots give the S-parameters of a K element to 1e-5 dB
(``spice-coupling-k``). The mutuals do not follow the geometry draw of
``spread=1``.

The Tcl model is called as ``spiral::model w s d n ?oxide? ?feed? ?f?`` and
returns a dict with keys L R Cox Cw length dout davg rho kac rdc rvia lfeed
rfeed. ``spiral::q model ?f?`` gives omega L / R at the f used for the model.
``spiral::synth L w s n ?f?`` returns the inner diameter that gives L, found
by 64 bisection steps between d = 20 um and 400 um, and fails when L lies
outside that range.

2. Equations
============

2.1 Geometry
------------

The outer diameter is dout = d + 2 n w + 2 (n - 1) s, both flat-to-flat, with
davg = (dout + d)/2 and rho = (dout - d)/(dout + d). The path length along the
centre line is the sum over turns k = 1 (outer) to n of
8 tan(22.5 deg) (dout - w - 2 (k - 1)(w + s)).

2.2 Inductance
--------------

The current sheet expression for an octagon (Mohan et al., IEEE JSSC 1999)
is used, L = mu0 n^2 davg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2), with
c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19.

2.3 Resistance
--------------

The DC resistance of the turns is rdc = 0.011 ohm/sq * length / w. It is
raised by the skin and crowding ratio

    kac = 1 + 0.3702 (w/8um)^0.8584 (f/5.8GHz)^0.9135 (1 + 0.3897 (n-1)^0.8713)

which is checked against a field solution in section 5. Each of the n - 1
crossovers adds two TopVia2 arrays of m x m vias at 1.1 ohm per via, with
m = floor((w - 1.0um + 1.06um)/1.96um), and a TopMetal1 underpass at
0.018 ohm/sq. This is the crossover drawn by ``layout/spiral.py``, which
lands each TopMetal1 arm on a w x w pad at both ends. The underpass length is
taken between the centres of the two via arrays, 2 sqrt(2) w + (3 sqrt(2) - 2) s
(27.337 um at w = 8 um, s = 2.1 um, against 27.364 um from the snapped layout
coordinates). The total is R = kac rdc + rvia, so the vias and the
underpasses are not scaled by kac. Crossovers need m >= 1, that is
w >= 1.9 um.

2.4 Capacitance to the shield
-----------------------------

The spiral sits over the slotted Metal1 shield at fill 1/1.5. With area
A = length w and perimeter P = 2 length,
Cox = A (fill 3.716 + (1 - fill) 3.233) aF/um^2 + P 32.318 aF/um.
The coefficients are those of the nominal variant of the kit's Magic
extraction rules (``ihp-sg13g2-extract.tech``, included from
``ihp-sg13g2.tech``): TopMetal2 over Metal1 3.716 aF/um^2 with fringe
32.318 aF/um, TopMetal2 to substrate 3.233 aF/um^2. The high and low
capacitance variants of the same file hold 4.087 and 3.344 aF/um^2 over
Metal1. The model uses the nominal values only.

2.5 Runs and feed bar
---------------------

The sizing writes ``lrun`` and ``rrun`` from the runs that the floorplan
places outside each spiral's read-back path, which begins at the IND
boundary: the two leads of the π-cell spiral from the RF nodes to the
boundary, and for an NGD spiral the feed from its RF node through the
capacitor and resistor to the boundary, then its return from the boundary
along the LB lead, the ground bar and the spine to the side's GND pin.
``coupling::runs`` solves their L and R at f_n as one path with seven
filaments across the width, so the feed and return's mutual is counted. The
extraction writes the same ``lrun`` with ``rrun=0``, because its extracted
wires carry the runs' resistance. Without ``lrun`` the model falls back to
the straight bar below.

A straight TopMetal2 bar of length l and width w gives
Lfeed = 2e-7 l (ln(2 l/(w + 3um)) + 0.5 + 0.2235 (w + 3um)/l) and
Rfeed = kac(w, n = 1) 0.011 l / w. The logarithm and the last term use
max(l, 1 nm), while the leading factor uses l itself, so a zero feed gives
exactly zero. Note that the bar expression tends to 2e-7 0.2235 (w + 3um),
about 0.49 pH, for very short bars. In the SPICE library a zero feed is a
plain short (``.if``), because ngspice raises a zero resistor to 1e-12 ohm,
and its conductance costs several digits in every solve.

3. Hand calculation
===================

The model was worked by hand for w = 8 um, s = 2.1 um, d = 150 um, n = 3.
The constants of ``tests/spiral_model.test`` come from this table.

=================  ==============================================  ============
Quantity           Arithmetic                                      Value
=================  ==============================================  ============
dout               150 + 2*3*8 + 2*2*2.1                           206.4 um
davg, rho          (206.4 + 150)/2, 56.4/356.4                     178.2 um, 0.158249
length             3.313708 (198.4 + 178.2 + 158.0)                1771.51 um
L                  1.078240 nH * (ln 14.4709 + 0.19 rho^2)         2.88634 nH
rdc                0.011 * 1771.51/8                               2.435826 ohm
kac                1 + 0.3702 (1 + 0.3897 * 1.829311)              1.634109
rvia               2 (2*1.1/16 + 0.018*27.337/8)                   0.398016 ohm
R                  1.634109 * 2.435826 + 0.398016                  4.378424 ohm
Cox                14172.1 * 3.555 + 3543.02 * 32.318 aF           164.884 fF
Cw                 section 4, 56.9304 aF/um                        17.4262 fF
=================  ==============================================  ============

4. Winding capacitance
======================

Neighbouring turns face each other along their whole length except at the
crossovers. The sidewall coupling per unit of facing length is taken from the
Magic rule ``defaultsidewall allm7 metal7 227.323 1.893`` as
C' = 227.323/(s/um + 1.893) aF/um. The voltage is taken to fall linearly along
the path from LA (position p, total length l), and the energy-equivalent
capacitance across LA and LB is the sum over facing pairs of
C' x facing length x ((p_i - p_j)/l)^2.

The path order is that of the spiral cell drawn by ``layout/spiral.py``,
where each turn is made of a left and a right half-turn. The path starts at
LA on the outer turn, takes its left half, the right half of the next turn
in, the left half of the one after and so on to the inner turn. It goes round
the inner turn and comes back out on the other halves, reaching LB on the
right half of the outer turn. The crossover between the two outer turns is
at the top and the crossovers alternate from there inwards. Every left half
runs from bottom to top and every right half from top to bottom.

With u_k = 4 tan(22.5 deg)(d + w + 2 k (w + s)) the half-turn length of turn k
(k = 0 inner), S_k = u_0 + ... + u_k (S_(-1) = 0), and t from 0 at the bottom
to 1 at the top of a half-turn, the potential difference between turns j and
j + 1 on the left side is (c0 + t b)/l, with b = 8 tan(22.5 deg)(w + s) and

- n - 1 - j even: c0 = 2 S_j, because turn j is passed on the way in and
  turn j + 1 on the way out,
- n - 1 - j odd: c0 = -(2 S_(j-1) + u_j + u_(j+1)), because turn j + 1 is
  passed on the way in and turn j on the way out.

The right side is the mirror image of the left side with the path reversed,
so it gives the same magnitude. Integrating over t gives, for both sides
together,

    Cw = 2 C' / l^2 * sum over j = 0 to n-2 of F_j (c0^2 + c0 b + b^2/3)

with the facing length taken on the gap centre line,
F_j = 4 tan(22.5 deg)(d + 2 w + s + 2 j (w + s)). For n = 1 there is no
neighbouring turn and Cw = 0. The library writes out the terms for n = 1 to 5
with ternaries on the parity of nr_r, while ``lib/spiral.tcl`` builds the path
order and sums the pairs directly, so the test compares two separate
derivations. The leads, the crossovers and the TopMetal1 underpasses are not
part of l or of Cw, and the facing length is not reduced at the crossover
windows.

The worked values for the hand calculation (w = 8 um, s = 2.1 um, d = 150 um,
n = 3) are listed in the following table.

=====  ==========  ===========  ==========  ================================
Pair   F_j (um)    c0 (um)      b (um)      F_j (c0^2 + c0 b + b^2/3) (um^3)
=====  ==========  ===========  ==========  ================================
0      278.517     523.566      33.4685     8.13319e7
1      311.986     -1147.537    33.4685     3.98970e8
=====  ==========  ===========  ==========  ================================

With l = 1771.51 um this gives Cw = 2 x 56.9304 aF/um x 4.80302e8 um^3 /
1771.51^2 um^2 = 17.4262 fF. The kit inductor2, which joins its leads to the
inner turn, would give 19.9667 fF for the same geometry.

5. Resistance ratio
===================

The ratio kac was recomputed with ``studies/spiral_rac.py`` (Python 3 and
numpy). It solves the 2-D cross-section of the n turns on one side of the
spiral, each 3 um x w of TopMetal2 at sigma = 1/(0.011 ohm * 3 um), spaced by
s, in series so that every turn carries the same current. Each turn is split
into rectangular filaments with cosine-graded edges, the partial inductance
of every pair is the exact mean of ln r over both rectangles (far pairs by
their centroids with second moments), and the mid-thickness mirror plane
halves the unknowns. Mesh level 3 (6 columns per um of width and 24 rows
across the thickness of every turn) was used for the table below. At
w = 8 um, n = 1 the levels 1 to 5 gave 1.38205, 1.38625, 1.38704, 1.38731 and
1.38744, and at w = 12 um, n = 4 the levels 1 to 4 gave 1.93413, 1.94097,
1.94225 and 1.94270, so level 3 lies within 0.05 % of the finest mesh.

The table was made with ``python3 studies/spiral_rac.py --table``
(s = 2.1 um, f = 5.8 GHz, about 40 s on one thread).

=========  ===  ==========  ===========  =========
w (um)     n    field       closed form  error
=========  ===  ==========  ===========  =========
4          1    1.1502      1.2042       +4.70 %
4          2    1.2588      1.2838       +1.98 %
4          3    1.3254      1.3498       +1.84 %
4          4    1.3708      1.4114       +2.96 %
6          1    1.2820      1.2892       +0.56 %
6          2    1.4175      1.4019       -1.10 %
6          3    1.5119      1.4954       -1.09 %
6          4    1.5816      1.5827       +0.07 %
8          1    1.3870      1.3702       -1.21 %
8          2    1.5312      1.5145       -1.09 %
8          3    1.6426      1.6341       -0.52 %
8          4    1.7297      1.7459       +0.94 %
12         1    1.5277      1.5243       -0.22 %
12         2    1.6833      1.7286       +2.69 %
12         3    1.8235      1.8981       +4.09 %
12         4    1.9422      2.0565       +5.88 %
=========  ===  ==========  ===========  =========

The largest difference is 5.9 % (w = 12 um, n = 4), inside the 10 % bound,
so the constants were kept. Two further runs at w = 8 um, n = 3 bound what
the cross-section leaves out. Adding the far side of the spiral (the same
turns at d = 150 um with the return current, ``--diameter 150``) gave 1.6554
against 1.6426. At 2.9 and 11.6 GHz the solution gave 1.3250 and 2.2037
against 1.3367 and 2.1944 from the closed form.

Substrate loss is neglected. The patterned Metal1 shield under the spiral,
with its fingers across the spiral current, terminates the electric field
before it reaches the substrate, and the fingers carry no eddy current along
the turns.

6. Sized spirals
================

The following spirals were synthesised at s = 2.1 um, n = 3 and 5.8 GHz
with ``spiral::synth``, then evaluated with ``spiral::model`` (oxide = 1,
no feed).

=========  ==========  ==========  =========  ======  ==========  =========
w (um)     L (nH)      d (um)      R (ohm)    Q       Cox (fF)    Cw (fF)
=========  ==========  ==========  =========  ======  ==========  =========
8          2.95        152.863     4.442      24.2    167.5       17.7
6          2.21        115.274     4.366      18.4    117.5       13.4
=========  ==========  ==========  =========  ======  ==========  =========

7. Limits
=========

The schematic, the extracted netlist and the sizing all take the
current-sheet L and the fitted kac of this model, which the specification
states for its binding rows. Section 8 gives the drawn-path values of the
landed spirals, which are 11 % lower in L and 20 % higher in R. They are
printed by the sizing and the extraction and judge no row. Leads and
underpass jogs inside the IND boundary are counted in the drawn path but
not in the current sheet.

The model covers nr_r from 1 to 5. In the SPICE library kac is fixed at
5.8 GHz, so R does not follow frequency, while the Tcl model takes f as an
argument. Cw and rvia follow ``layout/spiral.py``, whose TopMetal2 leads
leave the outer turn directly, so rvia holds the n - 1 crossovers only. A
spiral with the kit inductor2 path order, with the leads on the inner turn,
has a different Cw and needs the lead underpasses added to rvia.

8. Drawn path
=============

``spiral::path w s d n`` returns the centreline of the cell that
``layout/spiral.py`` draws, from the LA pin round to the LB pin, as the
segments of ``lib/inductance.tcl`` (``doc/inductance.rst``). It follows the
generator's snapped nm coordinates: the leads from the pins at the IND
boundary, the octagonal turns and the crossover jogs. The TopMetal2 arm of
each crossover joins the outer turn on the left to the inner turn on the
right. The other arm is on TopMetal1 and runs along both flats to the
centres of its two TopVia2 landings, where the TopMetal2 turns stop. A
3-turn spiral has 39 segments, 6 of them on TopMetal1, and the length of
every path tried (1 to 5 turns, and both landed cells) equals the
generator's ``path_length`` to 1e-4 um.

``spiral::drawn w s d n ?f? ?filaments?`` solves that path at f (default
5.8 GHz, 7 filaments) and adds 2 x 1.1 ohm/vias for the two landings of
each of the n - 1 crossovers. Unlike ``spiral::model`` it counts the
leads, and the TopMetal1 arm is its drawn length between the landings
instead of the underpass length of section 2.3. The landed spirals are
listed in the following table (w = 10 um, s = 2.1 um, n = 3).

======  =========  ============  ============  ==========  ============
Cell    d (um)     L (nH)        L current     R (ohm)     R fitted
                   drawn path    sheet                     (ohm)
======  =========  ============  ============  ==========  ============
lp      102.41     1.6284        1.8395        3.511       2.936
ln      111.77     1.7991        2.0227        3.678       3.117
======  =========  ============  ============  ==========  ============

The DC sums of the same paths are 1.7207 and 1.8947 nH, 6.4 % and 6.3 %
below the current sheet.

``spiral::traced segments ?f? ?filaments?`` solves a centreline read back
from the layout by the spiral check, given as the same segments in um, and
gives the L and R that the extraction prints. Each change of layer
along the path is one TopVia2 landing and adds 1.1 ohm/vias, with the array
sized by the narrower segment there, so the crossovers are counted from the
drawn path and not from nr_r. Consecutive segments must join within 1 nm.

The spiral check pairs each edge of a TopMetal2 or TopMetal1 piece with the
antiparallel edge that faces it across the metal at the trace width within
10 nm, because the generator rounds each 45-degree band up to the 5 nm grid.
The mid-lines of the pairs are joined where their lines cross, the path
changes layer at the centre of each TopVia2 array and the leads end on the
IND boundary. An edge stretch longer than the trace width with no facing
edge, a branch, a break or a TopVia2 array off the mid-lines fails the
check. On the generated spirals (2 to 4 turns, w = 6 and 8 um) every vertex
equals ``spiral::path`` to below 1e-3 nm. The diagonal widths are 3 to 5 nm
above w, which leaves L 0.002 % below ``spiral::drawn`` on the landed cells.

