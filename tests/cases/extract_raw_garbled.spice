* a raw extraction with a line no parser may accept
.subckt cps_5g8_n67_ext RF_IN RF_OUT GND
X0 RF_IN GND cap_cmim l=10u w=10u
L1 RF_IN RF_OUT 1n
.ends
