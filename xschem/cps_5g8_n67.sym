v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cps_5g8_n67.sym    symbol of the constant phase shifter
* ============================================================================
* spice_sym_def holds only a comment, so xschem writes no empty .subckt of
* its own and every deck includes the schematic or the extracted netlist.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* cps_5g8_n67 comes from its schematic or extracted netlist, included by the deck"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -120 0 -80 0 {}
L 4 80 0 120 0 {}
L 4 0 50 0 90 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RF_IN dir=inout sim_pinnumber=1}
B 5 117.5 -2.5 122.5 2.5 {name=RF_OUT dir=inout sim_pinnumber=2}
B 5 -2.5 87.5 2.5 92.5 {name=GND dir=inout sim_pinnumber=3}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {5.8 GHz, -67 deg, 50 ohm} 0 5 0 0 0.15 0.15 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {RF_IN} -75 -12 0 0 0.15 0.15 {}
T {RF_OUT} 75 -12 0 1 0.15 0.15 {}
T {GND} 5 30 0 0 0.15 0.15 {}
