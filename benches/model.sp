* cps_5g8_n67 Verilog-A model against the extracted block, 4.93 to 6.67 GHz
* ============================================================================
* model.sp    behavioural model of cps_5g8_n67 beside its extracted netlist
* ============================================================================

xdut rf_in rf_out 0 cps_5g8_n67

* The OSDI module carries the block's own name, so its model card takes
* another one to stay apart from the subcircuit.
nmodel va_in va_out 0 cps_5g8_n67_va
.model cps_5g8_n67_va cps_5g8_n67

vp1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
vp3 va_in  0 dc 0 ac 0 portnum 3 z0 50
vp4 va_out 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
sp lin 175 4.93e9 6.67e9

* model less extracted block, the phase taken from their ratio
let phase_gap = abs(ph(S_4_3/S_2_1))*180/pi
let s21_gap = abs(db(S_4_3) - db(S_2_1))
meas sp phase_gap_deg max phase_gap
meas sp s21_gap_db max s21_gap
.endc

.end
