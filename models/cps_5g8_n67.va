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
        I(GND_pin2, GND_pin4) <+ V(GND_pin2, GND_pin4)/0.337203;
        I(GND_pin2, GND_t1) <+ V(GND_pin2, GND_t1)/0.178232;
        I(GND_pin2, GND_xln1_lb) <+ V(GND_pin2, GND_xln1_lb)/0.335505;
        I(GND_pin2, GND_xln2_lb) <+ V(GND_pin2, GND_xln2_lb)/2.79619;
        I(GND_pin4, GND_t0) <+ V(GND_pin4, GND_t0)/0.178232;
        I(GND_pin4, GND_xln1_lb) <+ V(GND_pin4, GND_xln1_lb)/1.26193;
        I(GND_pin4, GND_xln2_lb) <+ V(GND_pin4, GND_xln2_lb)/0.266402;
        I(GND_xln1_lb, GND_xln2_lb) <+ V(GND_xln1_lb, GND_xln2_lb)/10.4643;
        I(RF_IN, RF_IN_t0) <+ V(RF_IN, RF_IN_t0)/0.0998242;
        I(RF_IN, RF_IN_t1) <+ V(RF_IN, RF_IN_t1)/0.0886924;
        I(RF_IN_t0, RF_IN_t1) <+ V(RF_IN_t0, RF_IN_t1)/0.649897;
        I(RF_OUT, RF_OUT_t0) <+ V(RF_OUT, RF_OUT_t0)/0.0998242;
        I(RF_OUT, RF_OUT_t1) <+ V(RF_OUT, RF_OUT_t1)/0.0886924;
        I(RF_OUT_t0, RF_OUT_t1) <+ V(RF_OUT_t0, RF_OUT_t1)/0.649897;
        I(ngd1_c, ngd1_c_head1) <+ V(ngd1_c, ngd1_c_head1)/0.302884;
        I(ngd1_r_head2, ngd1_r_xln1_la) <+ V(ngd1_r_head2, ngd1_r_xln1_la)/0.398037;
        I(ngd2_c, ngd2_c_head3) <+ V(ngd2_c, ngd2_c_head3)/0.302884;
        I(ngd2_r_head4, ngd2_r_xln2_la) <+ V(ngd2_r_head4, ngd2_r_xln2_la)/0.397762;
        I(ngd1_c_head1, ngd1_r_head2) <+ V(ngd1_c_head1, ngd1_r_head2)/82.85848687;
        I(ngd2_c_head3, ngd2_r_head4) <+ V(ngd2_c_head3, ngd2_r_head4)/82.85848687;

        // extracted and device capacitance
        I(GND_pin2, ngd1_c) <+ ddt(8.63846e-15*V(GND_pin2, ngd1_c));
        I(GND_pin2, ngd1_c_head1) <+ ddt(3.81514e-15*V(GND_pin2, ngd1_c_head1));
        I(GND_pin2, ngd1_r_head2) <+ ddt(3.48948e-15*V(GND_pin2, ngd1_r_head2));
        I(GND_pin4, ngd2_c) <+ ddt(8.81847e-15*V(GND_pin4, ngd2_c));
        I(GND_pin4, ngd2_c_head3) <+ ddt(3.89464e-15*V(GND_pin4, ngd2_c_head3));
        I(GND_pin4, ngd2_r_head4) <+ ddt(3.4563e-15*V(GND_pin4, ngd2_r_head4));
        I(GND_t0, RF_OUT) <+ ddt(6.58297e-14*V(GND_t0, RF_OUT));
        I(GND_t0, RF_OUT_t0) <+ ddt(3.94085e-15*V(GND_t0, RF_OUT_t0));
        I(GND_t0, RF_OUT_t1) <+ ddt(1.65215e-15*V(GND_t0, RF_OUT_t1));
        I(GND_t1, RF_IN) <+ ddt(6.7944e-14*V(GND_t1, RF_IN));
        I(GND_t1, RF_IN_t0) <+ ddt(3.99345e-15*V(GND_t1, RF_IN_t0));
        I(GND_t1, RF_IN_t1) <+ ddt(1.67421e-15*V(GND_t1, RF_IN_t1));
        I(GND_xln1_lb, ngd1_r_xln1_la) <+ ddt(6.37525e-14*V(GND_xln1_lb, ngd1_r_xln1_la));
        I(GND_xln2_lb, ngd2_r_xln2_la) <+ ddt(6.37041e-14*V(GND_xln2_lb, ngd2_r_xln2_la));
        I(RF_IN, RF_OUT) <+ ddt(7.87024e-16*V(RF_IN, RF_OUT));
        I(RF_IN_t0, RF_OUT_t0) <+ ddt(1.3716e-15*V(RF_IN_t0, RF_OUT_t0));
        I(RF_IN_t0, ngd1_c) <+ ddt(1.33972e-15*V(RF_IN_t0, ngd1_c));
        I(RF_IN_t0, ngd1_c_head1) <+ ddt(5.91681e-16*V(RF_IN_t0, ngd1_c_head1));
        I(RF_IN_t0, ngd2_c) <+ ddt(7.49422e-17*V(RF_IN_t0, ngd2_c));
        I(RF_IN_t0, ngd2_c_head3) <+ ddt(3.30978e-17*V(RF_IN_t0, ngd2_c_head3));
        I(RF_IN_t1, RF_OUT_t1) <+ ddt(5.75027e-16*V(RF_IN_t1, RF_OUT_t1));
        I(RF_OUT_t0, ngd1_c) <+ ddt(7.49422e-17*V(RF_OUT_t0, ngd1_c));
        I(RF_OUT_t0, ngd1_c_head1) <+ ddt(3.30978e-17*V(RF_OUT_t0, ngd1_c_head1));
        I(RF_OUT_t0, ngd2_c) <+ ddt(1.33972e-15*V(RF_OUT_t0, ngd2_c));
        I(RF_OUT_t0, ngd2_c_head3) <+ ddt(5.91681e-16*V(RF_OUT_t0, ngd2_c_head3));
        I(ngd1_c, ngd2_c) <+ ddt(4.98424e-16*V(ngd1_c, ngd2_c));
        I(ngd1_c, ngd2_c_head3) <+ ddt(2.20126e-16*V(ngd1_c, ngd2_c_head3));
        I(ngd1_c_head1, ngd1_r_head2) <+ ddt(1.83226e-16*V(ngd1_c_head1, ngd1_r_head2));
        I(ngd1_c_head1, ngd1_r_xln1_la) <+ ddt(3.37964e-16*V(ngd1_c_head1, ngd1_r_xln1_la));
        I(ngd2_c_head3, ngd2_r_head4) <+ ddt(1.82992e-16*V(ngd2_c_head3, ngd2_r_head4));
        I(ngd2_c_head3, ngd2_r_xln2_la) <+ ddt(3.38198e-16*V(ngd2_c_head3, ngd2_r_xln2_la));
        I(ngd1_c_head1, GND) <+ ddt(1.0344189e-15*V(ngd1_c_head1, GND));
        I(ngd1_r_head2, GND) <+ ddt(1.0344189e-15*V(ngd1_r_head2, GND));
        I(ngd2_c_head3, GND) <+ ddt(1.0344189e-15*V(ngd2_c_head3, GND));
        I(ngd2_r_head4, GND) <+ ddt(1.0344189e-15*V(ngd2_r_head4, GND));
        I(xlp_end, RF_OUT) <+ ddt(1.270462661e-14*V(xlp_end, RF_OUT));
        I(RF_IN, GND) <+ ddt(2.440105918e-16*V(RF_IN, GND));
        I(RF_OUT, GND) <+ ddt(2.440105918e-16*V(RF_OUT, GND));
        I(xln1_end, GND_xln1_lb) <+ ddt(1.265912483e-14*V(xln1_end, GND_xln1_lb));
        I(ngd1_r_xln1_la, GND) <+ ddt(-1.711768364e-16*V(ngd1_r_xln1_la, GND));
        I(GND_xln1_lb, GND) <+ ddt(-1.711768364e-16*V(GND_xln1_lb, GND));
        I(xln2_end, GND_xln2_lb) <+ ddt(1.265912483e-14*V(xln2_end, GND_xln2_lb));
        I(ngd2_r_xln2_la, GND) <+ ddt(-1.711768364e-16*V(ngd2_r_xln2_la, GND));
        I(GND_xln2_lb, GND) <+ ddt(-1.711768364e-16*V(GND_xln2_lb, GND));

        // cap_cmim plates and spiral runs
        I(RF_IN_t1, plate1) <+ V(RF_IN_t1, plate1)/0.055;
        I(plate1, GND_t1) <+ ddt(1.593883375e-13*V(plate1, GND_t1));
        I(RF_OUT_t1, plate2) <+ V(RF_OUT_t1, plate2)/0.055;
        I(plate2, GND_t0) <+ ddt(1.593883375e-13*V(plate2, GND_t0));
        I(RF_IN_t0, plate3) <+ V(RF_IN_t0, plate3)/0.055;
        I(plate3, ngd1_c) <+ ddt(3.579722375e-13*V(plate3, ngd1_c));
        I(RF_OUT_t0, plate4) <+ V(RF_OUT_t0, plate4)/0.055;
        I(plate4, ngd2_c) <+ ddt(3.579722375e-13*V(plate4, ngd2_c));
        V(run1) <+ ddt(2.333424076e-13*I(run1));
        V(run2) <+ ddt(5.393011361e-11*I(run2));
        V(run3) <+ ddt(4.884718847e-11*I(run3));

        // coupled spiral cores
        V(core1) <+ 2.912121628*I(core1) + ddt(1.815664892e-09*I(core1) + 3.146230821e-11*I(core2) + 2.686594094e-11*I(core3));
        V(core2) <+ 3.360981455*I(core2) + ddt(3.146230821e-11*I(core1) + 1.914689894e-09*I(core2) - 4.60317483e-12*I(core3));
        V(core3) <+ 3.360981455*I(core3) + ddt(2.686594094e-11*I(core1) - 4.60317483e-12*I(core2) + 1.914689894e-09*I(core3));
    end
endmodule
