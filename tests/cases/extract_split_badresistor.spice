* a split view netlist whose cut resistor has no value
.subckt cps_5g8_n67_ext RF_IN RF_OUT GND
X0 RF_IN GND cap_cmim l=10u w=10u
R1 xlp/cps_5g8_n67_lp_lead_0/cut_LA RF_IN
C1 RF_IN GND 1f
.ends
