* a raw extraction that lost its GND port
.subckt cps_5g8_n67_ext RF_IN RF_OUT
X0 RF_IN RF_OUT cap_cmim l=10u w=10u
C1 RF_IN RF_OUT 1f
.ends
