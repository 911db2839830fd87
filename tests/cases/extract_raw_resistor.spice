* a C-only netlist that holds a resistor line
.subckt cps_5g8_n67_ext RF_IN RF_OUT GND
X0 RF_IN GND cap_cmim l=10u w=10u
R1 RF_IN RF_OUT 1
C1 RF_IN GND 1f
.ends
