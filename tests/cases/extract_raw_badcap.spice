* a raw extraction with a capacitor value that is no number
.subckt cps_5g8_n67_ext RF_IN RF_OUT GND
X0 RF_IN GND cap_cmim l=10u w=10u
C1 RF_IN GND ten
.ends
