.. ============================================================================
.. cps_5g8_n67.rst    datasheet of the 5.8 GHz constant phase shifter
.. ============================================================================

==========================================
cps_5g8_n67 constant phase shifter
==========================================

1. Description
==============

cps_5g8_n67 is a passive constant phase shifter on IHP SG13G2 that delays
a 50 Ω signal by 67° at 5.8 GHz and holds that phase within 4 deg over
4.93 to 6.67 GHz. It is placed in the 5.8 GHz receive channel behind the
LNA. The block is a CLC π-cell between two shunt series-RLC cells of
negative group delay (NGD). It contains three ``inductor2`` spirals, four
``cap_cmim`` plates and two ``rppd`` resistors, and it draws no supply.

Every figure of this datasheet comes from one sign-off run, listed below,
unless its own section names another.

===============  ==========================================================
Item             Value
===============  ==========================================================
Commit           ae2ddb3
Build            ``make`` (PDK_ROOT=/opt/pdk, PYTHON_EXE=/opt/eda/bin/python3)
Sign-off         ``signoff run signoff/rx_5g8.toml``, signoff 1.6c
Band figures     ``make datasheet`` after the sign-off run
Netlist          the extracted netlist ``build/pex/cps_5g8_n67.spice``
PDK              IHP SG13G2 in /opt/pdk (its changelog heads an unreleased
                 entry of 2024-10-14)
Tools            ngspice 45, Magic 8.3.629, KLayout 0.30.8, OpenVAF,
                 xschem 3.4.7
Verdict          SIGNOFF PASS
===============  ==========================================================

Every check of the run passed: the lock, the rebuilt schematic, model and
LEF, the LEF abstract, LVS, DRC, the extraction check, the ten binding
rows and all nine planted faults. The DRC does not run the density and
antenna rules, and no goal has a bound. The stretch row phase_sigma is
printed unmet (section 5).

2. Ports
========

The block has three ports on four pins, listed below. Each RF port forms a
ground-signal pair with the GND pin beside it. Positions are the centres
of the 1 × 1 um pin shapes in the block's own coordinates, whose origin is
the centre of the π-cell spiral, read from the drawn layout
``build/gds/cps_5g8_n67.gds`` of the commit above.

=======  =======  ==========  =====================  =============================
Port     Type     Layer       Position (x, y), um    Use
=======  =======  ==========  =====================  =============================
RF_IN    signal   TopMetal2   (−7.55, −102.79)       input, 50 Ω, from the LNA
RF_OUT   signal   TopMetal2   (7.55, −102.79)        output, 50 Ω
GND      ground   TopMetal1   (−21.23, −112.92)      ground of the RF_IN pair
GND      ground   TopMetal1   (21.23, −112.92)       ground of the RF_OUT pair
=======  =======  ==========  =====================  =============================

The bounding box runs from (−265.09, −246.57) to (265.09, 105.79) um. The
pins sit where the RF legs and the ground spines end, in the channel
between the two NGD spirals, so an integrator reaches both pins of a pair
without crossing a spiral.

The LEF abstract ``lef/cps_5g8_n67.lef`` is written by ``scripts/lef.py``
from the same drawn layout. Each of its pins is the metal under the label
of the table above, on the same layer, and each rectangle holds that
label's position (RF_IN from −12.55 to −2.55 um in x and from −146.79 to
−101.29 um in y, RF_OUT its mirror image, GND one rectangle on each spine
from ±18.09 to ±29.67 um in x). The behavioural model
``models/cps_5g8_n67.va`` and the xschem symbol ``xschem/cps_5g8_n67.sym``
carry the pins in the order RF_IN, RF_OUT, GND.

3. Specification
================

The corners of the specification are listed below. The block is judged
at every corner on its extracted netlist. The supply of 1.5 V is part of
each corner but unused by the block.

=================  =======  ===========  ===========  ===========  ======
Corner             Process  Resistors    Capacitors   HBT          Temp.
=================  =======  ===========  ===========  ===========  ======
typical            tt       typical      typical      typical      27 °C
slow               ss       wcs          wcs          wcs          27 °C
fast               ff       bcs          bcs          bcs          27 °C
res_wcs_cap_bcs    tt       wcs          bcs          typical      27 °C
res_bcs_cap_wcs    tt       bcs          wcs          typical      27 °C
=================  =======  ===========  ===========  ===========  ======

The binding rows and their figures from the sign-off run of section 1 are
listed below. The band is 4.93 to 6.67 GHz, and the worst figure is the
one nearest its limit over the five corners.

==================  ===============  ==============  ==============  =================  ============
Row                 Limit            Typical         Worst           Worst corner       Status
==================  ===============  ==============  ==============  =================  ============
phase_fn            −70 to −64 deg   −65.81 deg      −64.52 deg      res_bcs_cap_wcs    met
phase_flat          ≤ 4 deg          1.06 deg        3.33 deg        slow               met
s21_fn              ≥ −8 dB          −6.13 dB        −6.60 dB        fast               met
s21_ripple          ≤ 1.5 dB         0.78 dB         1.23 dB         fast               met
s11_band            ≤ −10 dB         −11.89 dB       −11.73 dB       res_bcs_cap_wcs    met
s22_band            ≤ −10 dB         −12.62 dB       −12.40 dB       res_bcs_cap_wcs    met
area                ≤ 450 000 um²    186 811 um²     186 811 um²     layout             met
model_phase_gap     ≤ 1 deg          0.032 deg       0.032 deg       typical only       met
model_s21_gap       ≤ 0.3 dB         0.014 dB        0.014 dB        typical only       met
==================  ===============  ==============  ==============  =================  ============

phase_fn is the phase of S21 at 5.8 GHz, and phase_flat the largest
departure from it over the band. s21_fn is S21 at 5.8 GHz, and s21_ripple
the largest less the smallest S21 over the band. s11_band and s22_band are
the largest S11 and S22 over the band. The phase at 5.8 GHz lies between
−66.82 and −64.52 deg over the five corners. Each spiral is judged with
the specification's model, the current-sheet L and the TopMetal2 sheet
resistance of its drawn w, s, d and nr_r. The two model rows compare
the compiled Verilog-A model with the extracted netlist at the typical
corner, over the band.

4. Band figures
===============

The figures below show each corner over the band, with the limits of the
binding rows as black lines. They were drawn by ``make datasheet`` from
the band data that the sp bench wrote in each corner's run folder of the
sign-off run of section 1 (commit ae2ddb3), and each names that run at its
foot. The phase_fn window applies at 5.8 GHz only and is drawn as a bar
there.

.. figure:: figures/cps_5g8_n67_phase.png

   Phase of S21 (top) and its departure from the value at 5.8 GHz
   (bottom), ``signoff run signoff/rx_5g8.toml`` on commit ae2ddb3.

.. figure:: figures/cps_5g8_n67_s21.png

   S21 (top) and S21 below its largest value in the band (bottom),
   ``signoff run signoff/rx_5g8.toml`` on commit ae2ddb3.

.. figure:: figures/cps_5g8_n67_s11.png

   S11, ``signoff run signoff/rx_5g8.toml`` on commit ae2ddb3.

.. figure:: figures/cps_5g8_n67_s22.png

   S22, ``signoff run signoff/rx_5g8.toml`` on commit ae2ddb3.

5. Phase spread
===============

The stretch row phase_sigma asks for a σ of the phase at 5.8 GHz of at
most 2 deg over 40 fixed-seed samples at the typical corner, with the
kit's mismatch and an independent 5 % spread of each spiral's w and d.
The row is unmet and gates nothing. The figures are listed below.

=========================  ============  ==============================================
Figure                     σ at 5.8 GHz  Run
=========================  ============  ==============================================
sampled, 40 samples        3.193 deg     ``signoff run signoff/rx_5g8.toml`` on commit
                                         ae2ddb3
predicted                  2.815 deg     ``make`` on commit ae2ddb3, from the linear
                                         sensitivities of ``ferngd build``
=========================  ============  ==============================================

Two thirds of the variance comes from the diameter of the π-cell spiral.
More compact spirals lower the predicted σ to 2.40 deg at best while
costing worst margin, so 2 deg is out of reach with independent 5 % draws
of each spiral (cps_5g8_n67 phase spread, sections 2 and 3).

6. Area
=======

The bounding box is 530.17 × 352.36 um, 186 811 um² (area row, limit
450 000 um²), from the sign-off run of section 1.

7. Integration notes
====================

The integrator's ground plane must join both GND pins. The extracted
netlist ties each GND pin to the bench's one ground by 1 mΩ, which stands
for that plane, so every figure of this datasheet assumes it. Without it
only the on-chip TopMetal1 bar joins the two pins (0.25 Ω from pin to
pin, ferngd README, section 6). Each RF port is to be driven as a
ground-signal pair with the GND pin on its own side.

The table below gives the worst figure of each row with both GND pins tied
and with the tie of the RF_OUT side's pin removed, from ``python3
studies/pin_tie.py`` on the extracted netlist of commit ae2ddb3. The
removed tie moves each figure by at most 0.077 deg (phase_fn, fast) and
0.024 dB (s22_band, fast), and every row still holds.

============  ==============================  ==============================
Row           Both pins tied                  RF_OUT side's pin untied
============  ==============================  ==============================
phase_fn      −64.52 deg, res_bcs_cap_wcs     −64.45 deg, res_bcs_cap_wcs
phase_flat    3.33 deg, slow                  3.34 deg, slow
s21_fn        −6.60 dB, fast                  −6.59 dB, fast
s21_ripple    1.23 dB, fast                   1.22 dB, fast
s11_band      −11.73 dB, res_bcs_cap_wcs      −11.73 dB, res_bcs_cap_wcs
s22_band      −12.40 dB, res_bcs_cap_wcs      −12.38 dB, res_bcs_cap_wcs
============  ==============================  ==============================

Note that phase_fn keeps 0.45 deg of margin to its −64 deg edge with one
pin untied, against 0.52 deg with both tied.

The ground rings of the spirals are each cut once, and the π-cell ring is
tied to ground on one side of its cut only, so that neither the on-chip
bar nor the plane joining the GND pins closes a loop round a spiral (ferngd
README, section 3).
