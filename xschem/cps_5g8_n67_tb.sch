v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cps_5g8_n67_tb.sch    cps_5g8_n67 between two 50 ohm ports
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {S-parameter testbench of cps_5g8_n67. vp1 drives port 1 and vp2 terminates port 2, both in 50 ohm.} -300 -160 0 0 0.3 0.3 {}
N -240 30 -240 0 {lab=rf_in}
N -240 0 -120 0 {lab=rf_in}
N 240 30 240 0 {lab=rf_out}
N 240 0 120 0 {lab=rf_out}
N -240 90 -240 120 {lab=GND}
N 240 90 240 120 {lab=GND}
N 0 90 0 120 {lab=GND}
C {cps_5g8_n67.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -240 60 0 0 {name=vp1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {vsource.sym} 240 60 0 0 {name=vp2 value="dc 0 ac 0 portnum 2 z0 50" savecurrent=false}
C {gnd.sym} -240 120 0 0 {name=l1 lab=GND}
C {gnd.sym} 240 120 0 0 {name=l2 lab=GND}
C {gnd.sym} 0 120 0 0 {name=l3 lab=GND}
C {lab_pin.sym} -240 0 0 0 {name=p1 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 240 0 0 1 {name=p2 sig_type=std_logic lab=rf_out}
