// cps_5g8_n67.va    written by `bin/ferngd build --fn 5.8e9 --phase -67 --name cps_5g8_n67`; edit the sizing, not this file
// ============================================================================
// typical corner, every element of the extracted view as sized

`include "disciplines.vams"

module cps_5g8_n67(RF_IN, RF_OUT, GND);
    inout RF_IN, RF_OUT, GND;
    electrical RF_IN, RF_OUT, GND;
    electrical GND_pin2, GND_pin4, GND_t0, GND_t1, GND_xln1_lb, GND_xln2_lb;
    electrical RF_IN_t0, RF_IN_t1, RF_OUT_t0, RF_OUT_t1, ngd1_c, ngd1_c_head1;
    electrical ngd1_r_head2, ngd1_r_xln1_la, ngd2_c, ngd2_c_head3, ngd2_r_head4, ngd2_r_xln2_la;
    electrical plate1, plate2, plate3, plate4, xln1_end, xln2_end;
    electrical xlp_end;

    branch (RF_IN, xlp_end) run1;
    branch (ngd1_r_xln1_la, xln1_end) run2;
    branch (ngd2_r_xln2_la, xln2_end) run3;
    branch (xlp_end, RF_OUT) core1;
    branch (xln1_end, GND_xln1_lb) core2;
    branch (xln2_end, GND_xln2_lb) core3;

    analog begin
        // wiring and rppd resistors
        I(GND, GND_pin2) <+ V(GND, GND_pin2)/0.001;
        I(GND, GND_pin4) <+ V(GND, GND_pin4)/0.001;
        I(GND_pin2, GND_pin4) <+ V(GND_pin2, GND_pin4)/0.331608;
        I(GND_pin2, GND_t1) <+ V(GND_pin2, GND_t1)/0.178232;
        I(GND_pin2, GND_xln1_lb) <+ V(GND_pin2, GND_xln1_lb)/0.356976;
        I(GND_pin2, GND_xln2_lb) <+ V(GND_pin2, GND_xln2_lb)/2.92962;
        I(GND_pin4, GND_t0) <+ V(GND_pin4, GND_t0)/0.178232;
        I(GND_pin4, GND_xln1_lb) <+ V(GND_pin4, GND_xln1_lb)/1.32898;
        I(GND_pin4, GND_xln2_lb) <+ V(GND_pin4, GND_xln2_lb)/0.284944;
        I(GND_xln1_lb, GND_xln2_lb) <+ V(GND_xln1_lb, GND_xln2_lb)/11.741;
        I(RF_IN, RF_IN_t0) <+ V(RF_IN, RF_IN_t0)/0.0996759;
        I(RF_IN, RF_IN_t1) <+ V(RF_IN, RF_IN_t1)/0.088383;
        I(RF_IN_t0, RF_IN_t1) <+ V(RF_IN_t0, RF_IN_t1)/0.658535;
        I(RF_OUT, RF_OUT_t0) <+ V(RF_OUT, RF_OUT_t0)/0.0996759;
        I(RF_OUT, RF_OUT_t1) <+ V(RF_OUT, RF_OUT_t1)/0.088383;
        I(RF_OUT_t0, RF_OUT_t1) <+ V(RF_OUT_t0, RF_OUT_t1)/0.658535;
        I(ngd1_c, ngd1_c_head1) <+ V(ngd1_c, ngd1_c_head1)/0.302884;
        I(ngd1_r_head2, ngd1_r_xln1_la) <+ V(ngd1_r_head2, ngd1_r_xln1_la)/0.404211;
        I(ngd2_c, ngd2_c_head3) <+ V(ngd2_c, ngd2_c_head3)/0.302884;
        I(ngd2_r_head4, ngd2_r_xln2_la) <+ V(ngd2_r_head4, ngd2_r_xln2_la)/0.403936;
        I(ngd1_c_head1, ngd1_r_head2) <+ V(ngd1_c_head1, ngd1_r_head2)/82.51085669;
        I(ngd2_c_head3, ngd2_r_head4) <+ V(ngd2_c_head3, ngd2_r_head4)/82.51085669;

        // extracted and device capacitance
        I(GND_pin2, ngd1_c) <+ ddt(8.78398e-15*V(GND_pin2, ngd1_c));
        I(GND_pin2, ngd1_c_head1) <+ ddt(3.88979e-15*V(GND_pin2, ngd1_c_head1));
        I(GND_pin2, ngd1_r_head2) <+ ddt(3.53233e-15*V(GND_pin2, ngd1_r_head2));
        I(GND_pin4, ngd2_c) <+ ddt(8.87852e-15*V(GND_pin4, ngd2_c));
        I(GND_pin4, ngd2_c_head3) <+ ddt(3.93166e-15*V(GND_pin4, ngd2_c_head3));
        I(GND_pin4, ngd2_r_head4) <+ ddt(3.69535e-15*V(GND_pin4, ngd2_r_head4));
        I(GND_t0, RF_OUT) <+ ddt(7.67907e-14*V(GND_t0, RF_OUT));
        I(GND_t0, RF_OUT_t0) <+ ddt(3.84187e-15*V(GND_t0, RF_OUT_t0));
        I(GND_t0, RF_OUT_t1) <+ ddt(1.53746e-15*V(GND_t0, RF_OUT_t1));
        I(GND_t1, RF_IN) <+ ddt(8.00261e-14*V(GND_t1, RF_IN));
        I(GND_t1, RF_IN_t0) <+ ddt(3.90632e-15*V(GND_t1, RF_IN_t0));
        I(GND_t1, RF_IN_t1) <+ ddt(1.56326e-15*V(GND_t1, RF_IN_t1));
        I(GND_xln1_lb, ngd1_r_xln1_la) <+ ddt(6.98738e-14*V(GND_xln1_lb, ngd1_r_xln1_la));
        I(GND_xln2_lb, ngd2_r_xln2_la) <+ ddt(7.02063e-14*V(GND_xln2_lb, ngd2_r_xln2_la));
        I(RF_IN, RF_OUT) <+ ddt(7.91412e-16*V(RF_IN, RF_OUT));
        I(RF_IN_t0, RF_OUT_t0) <+ ddt(1.37412e-15*V(RF_IN_t0, RF_OUT_t0));
        I(RF_IN_t0, ngd1_c) <+ ddt(1.33668e-15*V(RF_IN_t0, ngd1_c));
        I(RF_IN_t0, ngd1_c_head1) <+ ddt(5.91919e-16*V(RF_IN_t0, ngd1_c_head1));
        I(RF_IN_t0, ngd2_c) <+ ddt(7.47283e-17*V(RF_IN_t0, ngd2_c));
        I(RF_IN_t0, ngd2_c_head3) <+ ddt(3.30917e-17*V(RF_IN_t0, ngd2_c_head3));
        I(RF_IN_t1, RF_OUT_t1) <+ ddt(5.49905e-16*V(RF_IN_t1, RF_OUT_t1));
        I(RF_OUT_t0, ngd1_c) <+ ddt(7.47283e-17*V(RF_OUT_t0, ngd1_c));
        I(RF_OUT_t0, ngd1_c_head1) <+ ddt(3.30917e-17*V(RF_OUT_t0, ngd1_c_head1));
        I(RF_OUT_t0, ngd2_c) <+ ddt(1.33668e-15*V(RF_OUT_t0, ngd2_c));
        I(RF_OUT_t0, ngd2_c_head3) <+ ddt(5.91919e-16*V(RF_OUT_t0, ngd2_c_head3));
        I(ngd1_c, ngd2_c) <+ ddt(4.97107e-16*V(ngd1_c, ngd2_c));
        I(ngd1_c, ngd2_c_head3) <+ ddt(2.20133e-16*V(ngd1_c, ngd2_c_head3));
        I(ngd1_c_head1, ngd1_r_head2) <+ ddt(1.76635e-16*V(ngd1_c_head1, ngd1_r_head2));
        I(ngd1_c_head1, ngd1_r_xln1_la) <+ ddt(3.44555e-16*V(ngd1_c_head1, ngd1_r_xln1_la));
        I(ngd2_c_head3, ngd2_r_head4) <+ ddt(1.76401e-16*V(ngd2_c_head3, ngd2_r_head4));
        I(ngd2_c_head3, ngd2_r_xln2_la) <+ ddt(3.44789e-16*V(ngd2_c_head3, ngd2_r_xln2_la));
        I(ngd1_c_head1, GND) <+ ddt(1.038516e-15*V(ngd1_c_head1, GND));
        I(ngd1_r_head2, GND) <+ ddt(1.038516e-15*V(ngd1_r_head2, GND));
        I(ngd2_c_head3, GND) <+ ddt(1.038516e-15*V(ngd2_c_head3, GND));
        I(ngd2_r_head4, GND) <+ ddt(1.038516e-15*V(ngd2_r_head4, GND));
        I(xlp_end, RF_OUT) <+ ddt(1.390484533e-14*V(xlp_end, RF_OUT));
        I(RF_IN, GND) <+ ddt(1.493942399e-17*V(RF_IN, GND));
        I(RF_OUT, GND) <+ ddt(1.493942399e-17*V(RF_OUT, GND));
        I(xln1_end, GND_xln1_lb) <+ ddt(1.363205986e-14*V(xln1_end, GND_xln1_lb));
        I(ngd1_r_xln1_la, GND) <+ ddt(-3.469800738e-16*V(ngd1_r_xln1_la, GND));
        I(GND_xln1_lb, GND) <+ ddt(-3.469800738e-16*V(GND_xln1_lb, GND));
        I(xln2_end, GND_xln2_lb) <+ ddt(1.363205986e-14*V(xln2_end, GND_xln2_lb));
        I(ngd2_r_xln2_la, GND) <+ ddt(-3.469800738e-16*V(ngd2_r_xln2_la, GND));
        I(GND_xln2_lb, GND) <+ ddt(-3.469800738e-16*V(GND_xln2_lb, GND));

        // cap_cmim plates and spiral runs
        I(RF_IN_t1, plate1) <+ V(RF_IN_t1, plate1)/0.055;
        I(plate1, GND_t1) <+ ddt(1.48599e-13*V(plate1, GND_t1));
        I(RF_OUT_t1, plate2) <+ V(RF_OUT_t1, plate2)/0.055;
        I(plate2, GND_t0) <+ ddt(1.48599e-13*V(plate2, GND_t0));
        I(RF_IN_t0, plate3) <+ V(RF_IN_t0, plate3)/0.055;
        I(plate3, ngd1_c) <+ ddt(3.526624e-13*V(plate3, ngd1_c));
        I(RF_OUT_t0, plate4) <+ V(RF_OUT_t0, plate4)/0.055;
        I(plate4, ngd2_c) <+ ddt(3.526624e-13*V(plate4, ngd2_c));
        V(run1) <+ ddt(2.333424076e-13*I(run1));
        V(run2) <+ ddt(5.676843851e-11*I(run2));
        V(run3) <+ ddt(5.167859094e-11*I(run3));

        // coupled spiral cores
        V(core1) <+ 3.694125191*I(core1) + ddt(1.815540466e-09*I(core1) + 3.696770028e-11*I(core2) + 3.198567409e-11*I(core3));
        V(core2) <+ 4.132089479*I(core2) + ddt(3.696770028e-11*I(core1) + 1.885784512e-09*I(core2) - 5.408460139e-12*I(core3));
        V(core3) <+ 4.132089479*I(core3) + ddt(3.198567409e-11*I(core1) - 5.408460139e-12*I(core2) + 1.885784512e-09*I(core3));
    end
endmodule
