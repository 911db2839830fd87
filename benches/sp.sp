* cps_5g8_n67 S-parameter bench, 4.93 to 6.67 GHz
* ============================================================================
* sp.sp    S-parameters of cps_5g8_n67 between 50 ohm ports
* ============================================================================

xdut rf_in rf_out 0 cps_5g8_n67

vp1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 175 4.93e9 6.67e9

* band figures
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let s22db = db(S_2_2)
let phdeg = cph(S_2_1)*180/pi
meas sp phase_cont find phdeg at=5.8e9
meas sp s21_fn_db find s21db at=5.8e9
let dev = abs(phdeg - phase_cont)
meas sp phase_dev_deg max dev
meas sp s21_hi max s21db
meas sp s21_lo min s21db
meas sp s11_max_db max s11db
meas sp s22_max_db max s22db

* principal value of the phase at fn
let wrapped = phase_cont - 360*floor((phase_cont + 180)/360)
let ripple = s21_hi - s21_lo
echo "phase_fn_deg = $&wrapped"
echo "s21_ripple_db = $&ripple"

* band data, in the folder the deck is run from
let s21_db = s21db
let s21_deg = phdeg + wrapped - phase_cont
let s11_db = s11db
let s22_db = s22db
set wr_singlescale
set wr_vecnames
wrdata sp_data.txt s21_db s21_deg s11_db s22_db
.endc

.end
