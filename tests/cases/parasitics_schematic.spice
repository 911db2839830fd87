* schematic of a small block for the parasitics tests
.subckt cps_case RF_IN RF_OUT GND
xl RF_IN RF_OUT GND inductor2 w=10u s=2.1u d=100u nr_r=2
xc1 RF_IN GND cap_cmim w=10u l=10u
xc2 RF_OUT ngd cap_cmim w=12u l=12u
xr ngd ngd_r GND rppd w=6u l=2u
xt ngd_r GND GND inductor2 w=10u s=2.1u d=100u nr_r=2
.ends cps_case
