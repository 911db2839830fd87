.. ============================================================================
.. sizing.rst    closed-form and specification sizing of the shifter
.. ============================================================================

======
Sizing
======

Sections 1 to 5 cover the sizing of an ideal shifter from the closed forms
and the published 850 MHz example. Section 6 covers the sizing of the
integrated block from its specification.

1. Method
=========

``ferngd size`` takes a constant phase shifter specification (f_n, φ0, the
match in dB that sets B, and the port resistance R0) and evaluates the
closed forms of "Bi-CMOS Design of a·exp(−j·φ0) Phase Shifter as Miniature
Microwave Passive Circuit using Bandpass NGD Resonant Circuit", section 3:
L_p from eq. (24), C_p from eq. (25), t_p from eq. (28), R from eq. (29), L
from eq. (30) and C from eq. (31). Eq. (24) is taken with \|tan φ0\|, and both
of its roots are printed. ``--root large`` (the default) or ``--root small``
picks the one the element set uses. ``--elements LP,CP,R,L,C`` evaluates a
given set instead, and three more values (R2, L2, C2) give the output NGD
cell elements of its own.

The element set is then put through the exact cascade of ideal elements
(``lib/cascade.tcl``). Each NGD cell is a shunt series RLC, the π-cell a
shunt C_p, series L_p, shunt C_p, and the three are multiplied as ABCD
matrices and turned into S-parameters for two ports of R0. Group delays come
from a central difference of the S21 phase over ±f/10⁴. The sweep runs from
14/17 to 20/17 of f_n in 301 points, which is 0.7 to 1 GHz at f_n = 850 MHz,
the range of the reference's section 4.3.

Two flat bands are given, each with its edges interpolated between the last
point inside and the first outside. The first is the widest band round f_n
in which the cascade's S21 phase stays within 0.25 % of \|φ0\| of its own
value at f_n. The second is the band the reference defines in section 4.3.2
(φ0 ± 0.25 %), in which the phase stays within the same tolerance of φ0
itself. It exists only where the phase at f_n is already that close to φ0.
``--flatness`` changes the 0.25 %. The worst \|S11\| and the \|S21\| ripple are
taken over the first band.

A band narrower than the sweep step round f_n is sought again on a sweep
refined there. The two steps on either side of f_n and the next ones out are
cut into 300 steps each, up to three times, so both edges come from the fine
sweep, and the report names the step that found the band. A band still
narrower than the finest step is given as narrow. The written files keep the
301-point sweep.

The command writes four files to ``build/size`` (``--out`` changes the
folder), listed in the table below.

==================  ===========================================================
File                Contents
==================  ===========================================================
``NAME.txt``        the report of section 3
``NAME.s2p``        Touchstone of the Tcl cascade over the sweep, for ports of R0
``NAME.sp``         ngspice deck of the same ideal netlist, sp analysis
``NAME.json``       specification, element set, closed forms and sweep
==================  ===========================================================

The files are written under hidden names in the output folder and renamed
once all four are written, so a run that fails leaves none of them. A folder
that the run made for them is removed again on a failure, and nothing else
is.

The deck's sweep, its element values and the Touchstone frequencies are
written in the shortest form that reads back as the same double, so the
deck's sweep starts and ends on the Touchstone file's first and last
frequencies at any f_n, and the two grids agree to rounding.

The default name holds f_n and φ0 as ``%g`` prints them and neither R0 nor
the match, so two specifications can share it. A run never replaces the
files of another specification. Where ``NAME.json`` in the output folder
holds a different f_n, φ0, match or R0, or no specification at all, the run
stops and names the difference, and ``--name`` or ``--out`` must be given.

2. Inputs
=========

The options and the values they accept are listed below.

==============  ==============================  ========================================
Option          Value                           Accepted
==============  ==============================  ========================================
``--fn``        f_n, Hz                         1 MHz to 1 THz
``--phase``     φ0, degrees                     above −90 up to −60
``--match-db``  match that sets B, dB           −60 up to but not including 0
``--r0``        R0, Ω                           1 to 1000, 50 by default
``--root``      root of eq. (24)                large (default) or small
``--elements``  element set                     five or eight values, see below
``--flatness``  band tolerance, % of \|φ0\|     above zero, 0.25 by default
``--name``      stem of the file names          a word, made from f_n and φ0 by default
``--out``       output folder                   ``build/size`` by default
==============  ==============================  ========================================

Each element of ``--elements`` must be above zero, with an impedance at f_n
(ωL, 1/ωC or R) of 1e-12 to 1e12 times R0. The range keeps the cascade and
the searches of section 4 inside a double, and the message of a value past
it gives the range in henry, farad or ohm.

Options are read in pairs. A value outside its range, an empty value, a
missing, repeated or non-numeric option, or an output folder that cannot be
written (an existing file, a link to nothing or to a file, a path under a
file, a read-only folder) stops the command with a one-line message that
names the option and the value, exit status 1 and no files. An option whose
value is missing, or is followed by another option (``--fn --phase -67``), is
named as the one that lacks its value. ``--help`` prints the usage to
standard output and exits with status 0.

3. The published example
========================

The figures below come from ``tclsh bin/ferngd size --fn 850e6 --phase -67
--match-db -20`` on the commit that brought this document. The table sets
the closed-form values beside the values of the reference's table 2 and the
band of its section 4.3.2, which is a band about φ0.

=====  ====  ========  ===========  =========
Value  Unit  Eq.       Closed form  Published
=====  ====  ========  ===========  =========
L_p    nH    (24)      18.503       7.6
C_p    pF    (25)      0.9474       2.33
t_p    ns    (28)      0.1948       0.224
R      Ω     (29)      275.0        77
L      nH    (30)      267.85       25.8
C      pF    (31)      0.1309       1.04
f1     MHz   at f_n    848.53
f2     MHz   at f_n    851.46
f1     MHz   about φ0  none         730
f2     MHz   about φ0  none         984
=====  ====  ========  ===========  =========

The other root of eq. (24) is 3.5527 nH. Both element sets were put through
the cascade, with the results below.

==========================  ====  ===========  =========
Figure                      Unit  Closed form  Published
==========================  ====  ===========  =========
Phase at f_n                deg   −69.374      −74.587
\|S21\| at f_n              dB    −4.493       −3.737
\|S11\| at f_n              dB    −6.750       −14.246
Group delay at f_n          ns    −0.3185      0.0863
Worst \|S11\| in the band   dB    −6.735       −14.179
\|S21\| ripple in the band  dB    0.020        0.164
Flat band at f_n            MHz   848.5–851.5  845.0–855.9
Flat band about φ0          MHz   none         none
==========================  ====  ===========  =========

Neither set has a band about φ0, because the phase of each at f_n is
already further from −67° than the tolerance of 0.1675°.

4. Disagreements
================

The report compares each closed form with the cascade and lists every pair
that differs by more than a set tolerance. The tolerance is 0.05° for a
π-cell phase and 0.5° for a shifter phase, 0.01 dB for \|S21\| and 0.1 dB
for \|S11\|, 0.5 % for a frequency, 1 % for an element value or a delay, and
5 MHz for a band edge. Where the cascade cannot reach the value asked for
within the search range (R from 1e-12 to 1e12 times R0, L up to an NGD Q of
2000), the row gives none and counts as a disagreement. The comparisons are
printed for the designer and are never pass marks. The disagreements of the
run above are the following.

1. Eq. (24) as printed, with tan(−67°) = −2.356, gives two negative values
   of L_p (−3.553 and −18.503 nH). A π-cell built from them shows +67° in
   the cascade. With \|tan φ0\| both roots (18.503 and 3.553 nH) give exactly
   −67°, so the magnitude must be used and there are two designs.
2. Eq. (20) disagrees with the ABCD product of the π-cell. The product gives
   the denominator 2R0 + Z_l + R0·Y_c·[2R0 + Z_l·(2 + R0·Y_c)], where the
   printed form has R0 in place of 2R0 inside the bracket. With the printed
   form, eq. (18) gives \|S21\| = −1.32 dB where the cascade gives −2.14 dB for
   the closed-form set, and a gain of 2.53 dB for the published set.
3. Eq. (7) takes the π-cell as matched. At −67° the π-cell of eq. (24) and
   eq. (25) has \|S11\| = −4.10 dB for either root. The cascade finds it
   matched only at L_p = √3·R0/(4π·f_n) = 8.108 nH, where its phase is −60°.
4. Eq. (13) asks each NGD cell for t_n = −t_p/2, which is what makes the
   shifter's delay zero, while eq. (27), from which eq. (29) and (30) are
   derived, asks for −t_p. With the closed-form set the NGD cell gives
   −0.162 ns, against −0.097 ns for eq. (13) and −0.195 ns for eq. (27).
5. Eq. (29) gives R = R0·(1 + B)/2B = 275 Ω, for which the NGD cell's \|S11\|
   is −21.58 dB, not B (−20 dB). The cascade reaches \|S11\| = B at 225 Ω,
   which is R0·(1 − B)/2B.
6. At the R of eq. (29), 275 Ω, the cascade needs 321.4 nH for an NGD
   delay of −t_p, which is eq. (30) times (1 + 2B) = 1.2, and 160.7 nH for
   −t_p/2.
7. As a result the closed-form shifter has a group delay of −0.318 ns at f_n
   instead of zero (eq. (12)) and a phase of −69.37° instead of −67°
   (eq. (16)). The sum 2φ_n + φ_p of the cells taken alone is −67.0°, but
   the cells load each other because none is matched, so eq. (17) does not
   hold in the cascade. Its flat band about its own phase at f_n is 3 MHz
   wide.
8. For the published set, L_p and C_p resonate by eq. (22) at 845.7 MHz
   rather than 850 MHz, and the π-cell's phase is −60.4°. The published π-cell
   therefore sits at the matched point (\|S11\| = −24.6 dB) and not at −67°.
9. The published L and C resonate at 971.6 MHz, not at f_n, and R = 77 Ω
   gives an NGD \|S11\| of −12.9 dB. The NGD delay at f_n is −0.096 ns, against
   −0.108 ns for −t_p/2, and the shifter keeps 0.086 ns of delay.
10. The published set gives −74.59° at 850 MHz, not −67°. Over the published
    band of 730 to 984 MHz its phase departs by up to 8.43° from that value
    and by up to 8.10° from φ0, where the reference states ±0.25 %
    (0.1675°). The band in which it stays within 0.1675° of its own value
    at 850 MHz is 845.0 to 855.9 MHz.

Eq. (23) and eq. (28) agree with the cascade for the closed-form set. The
π-cell phase is −67.00° both ways and t_p is 0.1948 ns both ways. For the
published set t_p of eq. (28) is 0.2142 ns against 0.2156 ns in the cascade,
inside the 1 % tolerance.

5. Agreement of three simulations
=================================

The Tcl cascade, ngspice's sp analysis of the written deck and scikit-rf,
built from the same lumped values, are compared at every point of the sweep
in ``tests/test_agreement.py`` for five element sets. These are the
closed-form set at 50 Ω and at 75 Ω, the published set, an asymmetric set
whose output NGD cell (120 Ω, 18 nH, 1.6 pF) differs from the input cell,
which is the published one, all at 850 MHz, and the closed-form set at
2.4 GHz, whose sweep ends are no round numbers. The limits are 0.2° and
0.05 dB on the magnitude and phase of S11, S21, S12 and S22, and each grid
must lie within 1e-9 of the sweep and within 1e-12 of the Tcl grid. The
table below gives the largest gaps that ``tclsh tests/all.tcl
test_agreement.py`` printed to ``build/tests/test_agreement.out`` on the
commit that last changed this table.

=======================  ==================  ============  ============
Element set              Pair                Worst gap dB  Worst gap °
=======================  ==================  ============  ============
closed form, 50 Ω        Tcl and ngspice     1.5e-12       1.0e-11
closed form, 50 Ω        Tcl and scikit-rf   1.1e-12       7.3e-12
closed form, 50 Ω        ngspice, scikit-rf  1.1e-12       7.3e-12
closed form, 75 Ω        Tcl and ngspice     1.5e-12       1.0e-11
closed form, 75 Ω        Tcl and scikit-rf   1.1e-12       7.3e-12
closed form, 75 Ω        ngspice, scikit-rf  1.1e-12       7.3e-12
published                Tcl and ngspice     1.3e-12       6.5e-12
published                Tcl and scikit-rf   2.3e-12       1.1e-11
published                ngspice, scikit-rf  2.3e-12       1.1e-11
asymmetric               Tcl and ngspice     5.4e-13       6.4e-12
asymmetric               Tcl and scikit-rf   3.8e-12       2.2e-11
asymmetric               ngspice, scikit-rf  3.8e-12       2.2e-11
closed form, 2.4 GHz     Tcl and ngspice     1.5e-12       1.1e-11
closed form, 2.4 GHz     Tcl and scikit-rf   1.1e-12       7.3e-12
closed form, 2.4 GHz     ngspice, scikit-rf  1.2e-12       7.3e-12
=======================  ==================  ============  ============

The gaps are rounding only, because the deck and the Touchstone file hold
exact values (section 1). With the deck's sweep at nine digits and the
Touchstone frequencies at ten, the ngspice grid at 2.4 GHz lay 1.1e-9 off the
Tcl grid.

The symmetric sets are the same with their ports swapped, so only the
asymmetric set can show a swap. Its own
response with the ports swapped lies 4.6 dB and 48° from the unswapped one
(S11 at 1 GHz), and the test requires a gap past the limits there for each
of the three simulations. In a probe run by hand and not kept as a test, a
1 % change of any one element in the scikit-rf circuit opened gaps of 0.055
to 0.23 dB or 0.24° to 1.2°, all outside the limits.


6. Sizing the integrated shifter
================================

6.1 Method
----------

``tclsh bin/ferngd build --fn 5.8e9 --phase -67 --name cps_5g8_n67`` sizes
the block from its specification. The corners and the binding rows come
from ``signoff/rx_5g8.limits.toml`` (``--limits``), the rows of the cell
named by ``--cell`` (the block itself by default). The phase window keeps
its width and is centred on φ0, and the band is f_n ± 15 %, so another
specification is judged as the limits file judges its own block. The
options are listed below.

================  ==========================================================
Option            Value
================  ==========================================================
``--fn``          f_n, Hz
``--phase``       φ0, degrees
``--r0``          port resistance, 50 Ω by default
``--name``        block name, made from f_n and φ0 by default
``--cell``        cell of the limits file whose rows judge the block
``--limits``      limits file, ``signoff/rx_5g8.limits.toml`` by default
``--parasitics``  parasitics file, or ``predict``; the committed
                  ``cells/NAME.parasitics`` where it exists
``--out``         folder of the report, JSON and make fragment
``--schematic``   schematic file, ``cells/NAME.spice`` by default
``--veriloga``    Verilog-A model, ``models/NAME.va`` by default
================  ==========================================================

The free values are the inner diameter d of the π-cell and NGD spirals,
the side of the single π-cell and NGD plates and the width of the single
rppd segment of each NGD branch. The spirals' turns and width are those of
the start. The segment stays 2 um long, because the kit gives the rppd
heads no corner spread, and the build stops where the heads hold more
than 15 % of R.

The model is the block as the extracted netlist holds it, solved on its
nodes at each frequency (``cascade::network``). It holds the parasitic
resistors and capacitors, each ``cap_cmim`` plate with the kit's 55 mΩ in
series, each ``rppd`` segment with its end capacitance to the bulk, and the
three spirals with their placed runs' L and their mutuals. Each spiral's
L and R are those of ``models/spiral.lib``: the current-sheet L and the
TopMetal2 sheet resistance with skin effect and vias, at the geometry
being tried. The drawn path's L is printed beside them in the build
report and judges nothing. The parasitics hold each
spiral's oxide capacitance at the diameter they were extracted at, and the
model adds half of its change at each terminal.

The objective is the worst margin over the binding rows and the five
corners. Each margin is the figure's distance inside its limit divided by
a scale: half the window of a two-sided row, otherwise the size of its
limit, which gives 3° for phase_fn, 4° for phase_flat, 8 dB for s21_fn,
1.5 dB for ripple and 10 dB for S11 and S22. The search (``optimize::
nelder_mead``) evaluates at each corner f_n, the band edges and the five
worst points of that corner's last full sweep, and each search is checked
on the full 175-point sweep and run again from its end while the two
differ by 0.1 % of a scale or more.

The search starts at the geometry that the parasitics file was extracted
at. Where there is none, it starts from the closed forms of section 1,
with the specification's S11 limit as the match, put through a five-corner
search of the lumped shifter with both spirals at Q = 8, and a spiral
synthesised for each L. Starting from an extracted geometry, each step
away from it costs 1e-4 of margin squared, because the worst margin is
nearly flat along a ridge where four rows tie at different corners and the
search would otherwise end anywhere on it.

The passes below are run in order. A pass of the search, with the
floorplan, runs and mutuals placed again at its start, is repeated until
the geometry moves less than 0.02 of a step or the margin by less than
0.05 %, in at most six passes. The search then runs once more to a finer
tolerance. The plates go to the 5 nm grid, which moves each by at most 2 fF, and
the diameters and the rppd width are searched again with the plates held.
Finally the diameters go to a 10 nm step and the width to the 5 nm grid,
and the block is solved again at its own geometry, runs and mutuals
included. A build whose worst margin is below zero prints its report and
writes nothing. The robust margin is the worst margin with every spiral
inductance, self and mutual, scaled together by 0.97 and 1.03.

6.2 Parasitics and the extraction loop
--------------------------------------

``cells/cps_5g8_n67.parasitics`` is written by ``scripts/parasitics.tcl``
from the extracted netlist of the same floorplan and is committed with
that generator named in its first line. Its lines are sorted and are of the
kinds listed below.

=============================  ===============================================
Line                           Holds
=============================  ===============================================
``block NAME``                 the block
``node NODE NET``              each node of the extraction and its net
``terminal DEVICE PIN NODE``   the node of each schematic device terminal
``r NODE NODE OHM``            a resistor of the reduced network
``c NODE NODE FARAD``          a capacitor
``size DEVICE KEY VALUE``      the geometry the extraction was made at
=============================  ===============================================

A file that misses a net or a device terminal, holds a garbled line or
names a net that the floorplan does not have stops the build. Without a
file, ``--parasitics predict`` estimates them from the floorplan's wire
lengths, the kit's sheet and via resistances and Magic's area and
perimeter coefficients.

``make resize`` sizes from the committed file, draws, extracts and
compares the extraction's parasitics with the file: the capacitance of
every pair of nets within 1 fF, and the effective resistance between every
pair of labelled terminals of each net within 0.05 Ω. It stops when they
agree and renews the committed schematic, and otherwise writes the
extraction's set over the file and runs again, in at most four passes. The
test ``parasitics-current`` makes the same comparison on the build of
every ``make test``.

6.3 The build of cps_5g8_n67
----------------------------

The report below is ``build/size/cps_5g8_n67.txt`` of ``make`` on commit
ae2ddb3, sized from the committed parasitics. The search took 1297
evaluations. Its spirals have 3 turns, 10 um wide with d = 101.18 um for
the π-cell and 8 um wide with d = 104.45 um for the NGD cells, the plates
are 10.255 and 15.395 um and the rppd is 7.11 um wide, 82.86 Ω at
typical, with 11.9 % in its heads. The report prints beside each spiral's
model L the L of its drawn path, 1.606 and 1.708 nH.

::

    Predicted figures, extracted view, 175 points
      corner               phase_fn   phase_flat       s21_fn   s21_ripple     s11_band     s22_band
      typical               -65.809        1.031       -6.141        0.783      -11.907      -12.642
      slow                  -66.256        3.299       -5.718        0.535      -11.838      -12.612
      fast                  -66.490        2.042       -6.603        1.238      -12.073      -12.766
      res_wcs_cap_bcs       -66.818        1.082       -5.839        1.097      -12.012      -12.809
      res_bcs_cap_wcs       -64.518        1.671       -6.412        0.527      -11.745      -12.416

    Margins, share of each row's scale
      corner               phase_fn   phase_flat       s21_fn   s21_ripple     s11_band     s22_band
      scale                       3            4            8          1.5           10           10
      typical                 60.3%        74.2%        23.2%        47.8%        19.1%        26.4%
      slow                    75.2%        17.5%        28.5%        64.4%        18.4%        26.1%
      fast                    83.0%        48.9%        17.5%        17.5%        20.7%        27.7%
      res_wcs_cap_bcs         93.9%        72.9%        27.0%        26.9%        20.1%        28.1%
      res_bcs_cap_wcs         17.3%        58.2%        19.8%        64.9%        17.5%        24.2%

    Worst margin 17.3 % (phase_fn, res_bcs_cap_wcs)
    Ceiling of the model before the grid 17.5 %
    Robust worst margin 9.8 %, L x 0.97: 9.8 % (s21_ripple, fast); L x 1.00: 17.3 % (phase_fn, res_bcs_cap_wcs); L x 1.03: 10.8 % (phase_flat, slow)

Sign-off's figures on the extraction of the same layout give a least
margin of 16.8 % (phase_flat, slow). ``prediction-*`` runs the sp bench in
ngspice on the extracted netlist at the five corners, and every predicted
figure lies within 0.042° and 0.022 dB of it, against the 0.1° and 0.05 dB allowed.

On a clean clone of commit 955df52 restricted to two cores (``taskset -c
2,3 make layout``), the sizing, both spiral cells and the tiler took 70 s
of wall time, the sizing alone 61 s. The same run on commit ae2ddb3, which
sizes the same block, took 89 and 69 s.

6.4 Other specifications
------------------------

``generality.test`` sizes two further specifications in one pass on
predicted parasitics, with the rows of ``cps_5g8_n67``. The results of the
CI run of commit ae2ddb3 are listed below.

=================  ============================================================
Specification      Result
=================  ============================================================
5.8 GHz, −80°      worst margin −9.0 % (phase_fn, res_bcs_cap_wcs), printed
                   and not written
2.4 GHz, −67°      stops at the spiral synthesis: the π-cell spiral of 5.109 nH needs
                   an outer diameter of 207.4 um, past the 200 um limit
1 GHz, −67°        stops at the spiral synthesis: the π-cell spiral would pass its
                   largest diameter
=================  ============================================================

The two that stop are listed misses (``generality-2.2``,
``generality-3.served``), each with its one-line error.

6.5 Behavioural model
---------------------

The build also writes a Verilog-A module of the block (``NAME(RF_IN,
RF_OUT, GND)``) from the same elements that the search solves, taken at
the typical corner. It therefore holds every parasitic wire and
capacitance, each plate with the kit's series resistance, each rppd
segment with its end capacitance, and the three spirals with their runs,
Cw, oxide change and mutuals. ``make`` writes it to
``build/size/cps_5g8_n67.va`` and compiles it with OpenVAF to
``build/osdi/cps_5g8_n67.osdi``, which sign-off loads for its model bench.
Each element is written as listed below.

=================  ==========================================================
Element            Contribution
=================  ==========================================================
``r``              ``I(a, b) <+ V(a, b)/R``
``c``              ``I(a, b) <+ ddt(C*V(a, b))``
``rc``             R and C through an inner node ``plateN``
``rl``             branch ``runN``, ``V <+ R*I + ddt(L*I)``
``cores``          branch ``coreN`` for each spiral, ``V <+ R*I + ddt(L*I +
                   M*I(other) + ...)``
=================  ==========================================================

A node name that is no Verilog-A identifier, such as the spiral end
``xlp.end``, has each other character replaced by an underscore. A name
that would then start with a digit or be a keyword gains the prefix
``n_``, and a name already taken gains a numbered suffix.
