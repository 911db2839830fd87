* ============================================================================
* spiral.lib    inductor2 spiral pi-model at 5.8 GHz
* ============================================================================
* Plain subcircuit file, read with .include models/spiral.lib. Values match
* lib/spiral.tcl (spiral::model at f = 5.8 GHz) for nr_r from 1 to 5: the
* current-sheet L, the TopMetal2 sheet resistance with skin effect and
* vias, and the oxide capacitance. lrun and rrun are the L and R of the
* placed runs outside the spiral's path, the feed and the return in
* series, and replace the straight feed bar of length feed.

* Coupled spirals each own one slot node, whose voltage is 1 nH times their
* dI/dt. ngspice refuses K across subcircuit instances.
.global spiral_didt1 spiral_didt2 spiral_didt3

.subckt inductor2 LA LB SUB w=8u s=2.1u d=100u nr_r=2 oxide=1 spread=0 feed=0
+ lrun=0 rrun=0 slot=0 mut1=0 mut2=0 mut3=0 wdraw=1 ddraw=1

* Own draws for w and d, so spread=0 gives the nominal spiral exactly.
* ngspice draws agauss again wherever a .param that holds it is used, so
* each draw is made once, on this instance line, and handed down. A
* bench may give the draw itself as the factors wdraw and ddraw.
xdrawn LA LB SUB inductor2_drawn w={w} s={s} d={d} nr_r={nr_r} oxide={oxide} feed={feed}
+ lrun={lrun} rrun={rrun} slot={slot} mut1={mut1} mut2={mut2} mut3={mut3}
+ ww={w*wdraw*(1 + spread*agauss(0, 0.05, 1))} dd={d*ddraw*(1 + spread*agauss(0, 0.05, 1))}

.ends inductor2

.subckt inductor2_drawn LA LB SUB w=8u s=2.1u d=100u nr_r=2 oxide=1 feed=0
+ lrun=0 rrun=0 slot=0 mut1=0 mut2=0 mut3=0 ww=8u dd=100u

* ---------------------------------------------------------------- geometry

.param n      = {nr_r}
.param t8     = {sqrt(2) - 1}
.param pitch  = {ww + s}
.param dout   = {dd + 2*n*ww + 2*(n - 1)*s}
.param davg   = {(dout + dd)/2}
.param rho    = {(dout - dd)/(dout + dd)}
.param len    = {8*t8*(n*(dout - ww) - n*(n - 1)*pitch)}

* nominal length, for the oxide capacitance the extraction already holds
.param dout0  = {d + 2*n*w + 2*(n - 1)*s}
.param len0   = {8*t8*(n*(dout0 - w) - n*(n - 1)*(w + s))}

* ---------------------------------------------------------------- inductance

* current sheet, octagon coefficients
.param lcore  = {4e-7*3.14159265358979323846*n*n*davg*1.07/2*(ln(2.29/rho) + 0*rho + 0.19*rho*rho)}

* ---------------------------------------------------------------- resistance

.param kac    = {1 + 0.3702*pwr(ww/8u, 0.8584)*(1 + 0.3897*pwr(n - 1, 0.8713))}
.param rdc    = {0.011*len/ww}
.param vias   = {pwr(floor((ww - 1u + 1.06u)/1.96u + 1e-9), 2)}
.param under  = {2*sqrt(2)*ww + (3*sqrt(2) - 2)*s}
.param rvia   = {n > 1 ? (n - 1)*(2*1.1/vias + 0.018*under/ww) : 0}
.param rcore  = {kac*rdc + rvia}

* ---------------------------------------------------------------- capacitance

* TopMetal2 over the Metal1 shield at fill 1/1.5, Magic coefficients
.param cox    = {1e-18*(len*ww*1e12*(3.716/1.5 + 3.233*(1 - 1/1.5)) + 2*len*1e6*32.318)}

* The extracted netlist holds the nominal spiral's capacitance to the
* shield (oxide=0), so only what a draw adds to it is placed there.
.param cox0   = {1e-18*(len0*w*1e12*(3.716/1.5 + 3.233*(1 - 1/1.5)) + 2*len0*1e6*32.318)}
.param coxend = {oxide == 1 ? cox/2 : (cox - cox0)/2}

* Turn-to-turn sidewall weighted by the squared voltage along the path of
* layout/spiral.py, which enters and leaves on the outer turn. u0..u4 are
* half-turn lengths from the inner turn, sum0..sum3 their running sums, and
* a0..a3 the signed path offsets between facing halves at the bottom.
.param side   = {227.323e-12/(s*1e6 + 1.893)}
.param u0     = {4*t8*(dd + ww)}
.param u1     = {n > 1 ? 4*t8*(dd + ww + 2*pitch) : 0}
.param u2     = {n > 2 ? 4*t8*(dd + ww + 4*pitch) : 0}
.param u3     = {n > 3 ? 4*t8*(dd + ww + 6*pitch) : 0}
.param u4     = {n > 4 ? 4*t8*(dd + ww + 8*pitch) : 0}
.param sum0   = {u0}
.param sum1   = {sum0 + u1}
.param sum2   = {sum1 + u2}
.param sum3   = {sum2 + u3}
.param odd    = {n - 2*floor(n/2)}
.param step   = {8*t8*pitch}
.param a0     = {odd > 0.5 ? 2*sum0 : 0 - (u0 + u1)}
.param a1     = {odd > 0.5 ? 0 - (2*sum0 + u1 + u2) : 2*sum1}
.param a2     = {odd > 0.5 ? 2*sum2 : 0 - (2*sum1 + u2 + u3)}
.param a3     = {odd > 0.5 ? 0 - (2*sum2 + u3 + u4) : 2*sum3}
.param g0     = {n > 1 ? 4*t8*(dd + 2*ww + s)*(a0*a0 + a0*step + step*step/3) : 0}
.param g1     = {n > 2 ? 4*t8*(dd + 2*ww + s + 2*pitch)*(a1*a1 + a1*step + step*step/3) : 0}
.param g2     = {n > 3 ? 4*t8*(dd + 2*ww + s + 4*pitch)*(a2*a2 + a2*step + step*step/3) : 0}
.param g3     = {n > 4 ? 4*t8*(dd + 2*ww + s + 6*pitch)*(a3*a3 + a3*step + step*step/3) : 0}
.param cwind  = {2*side*(g0 + g1 + g2 + g3)/(len*len)}

* ---------------------------------------------------------------- feed

* Guard the logarithm only, so feed=0 gives exactly zero.
.param span   = {ww + 3u}
.param guard  = {max(feed, 1n)}
.param lfeed  = {2e-7*feed*(ln(2*guard/span) + 0.5 + 0.2235*span/guard)}
.param rfeed  = {(1 + 0.3702*pwr(ww/8u, 0.8584))*0.011*feed/ww}

* ---------------------------------------------------------------- draw

* The drawn w and d as the voltages of two nodes of their own, so a test
* can read what a sample drew. They touch nothing else.
vdraw_w draw_w 0 {ww}
vdraw_d draw_d 0 {dd}

* ---------------------------------------------------------------- network

* A zero-valued resistor is raised to 1e-12 ohm by ngspice, and its large
* conductance costs digits in every solve, so a run without R has no
* resistor and no run at all gives a short. The extracted netlist gives
* rrun=0, because its wires carry the runs' resistance.
.if (lrun > 0)
.if (rrun > 0)
rfeed LA   feed_a  {rrun}
lfeed feed_a end_a {lrun}
.else
lfeed LA   end_a   {lrun}
.endif
.elseif (feed > 0)
rfeed LA   feed_a  {rfeed}
lfeed feed_a end_a {lfeed}
.else
lfeed LA   end_a   0
.endif
cox_a end_a SUB    {coxend}
rcore end_a mid    {rcore}
.if (slot > 0)
lcore mid   core_1 {lcore}
ecpl1 core_1 core_2 spiral_didt1 0 {mut1/1n}
ecpl2 core_2 core_3 spiral_didt2 0 {mut2/1n}
ecpl3 core_3 core_4 spiral_didt3 0 {mut3/1n}
vsense core_4 LB   0

* Only the owner may put an inductor on a slot node, since two in parallel
* are a loop at DC. 1 Gohm on every slot node gives an unowned one its DC
* path and costs 4e-8 of the 36 ohm sense impedance at 5.8 GHz.
fcopy1 0 spiral_didt1 vsense {slot == 1 ? 1 : 0}
fcopy2 0 spiral_didt2 vsense {slot == 2 ? 1 : 0}
fcopy3 0 spiral_didt3 vsense {slot == 3 ? 1 : 0}
rslot1 spiral_didt1 0 1g
rslot2 spiral_didt2 0 1g
rslot3 spiral_didt3 0 1g
.if (slot == 1)
lslot1 spiral_didt1 0 1n
.endif
.if (slot == 2)
lslot2 spiral_didt2 0 1n
.endif
.if (slot == 3)
lslot3 spiral_didt3 0 1n
.endif
.else
lcore mid   LB     {lcore}
.endif
cw    end_a LB     {cwind}
cox_b LB    SUB    {coxend}

.ends inductor2_drawn
