* extraction of the parasitics tests' block: the rppd X2 lists its ends
* swapped, and its node ngd_r_head2 starts with both ngd and ngd_r
.subckt cps_case RF_IN RF_OUT GND
xl RF_IN RF_OUT GND inductor2 w=10u s=2.1u d=100u nr_r=2 oxide=0
xt ngd_r_xt_la GND_xt_lb GND inductor2 w=10u s=2.1u d=100u
+ nr_r=2 oxide=0
X0 RF_IN_t0 GND_t0 cap_cmim l=10u w=10u
X1 RF_OUT_t0 ngd cap_cmim l=12u w=12u
X2 ngd_r_head2 ngd_head1 GND rppd l=2u w=6u
r1 RF_IN RF_IN_t0 0.1
r2 RF_OUT RF_OUT_t0 0.2
r3 ngd ngd_head1 0.3
r4 ngd_r_head2 ngd_r_xt_la 0.4
r5 GND_pin1 GND_t0 0.5
r6 GND_pin1 GND_xt_lb 0.25
rpin1 GND GND_pin1 0.001
c1 GND_t0 RF_IN 80f
c2 RF_IN RF_OUT 0.8f
c3 GND_pin1 ngd 4.5f
c4 GND_xt_lb ngd_r_xt_la 90f
.ends cps_case
