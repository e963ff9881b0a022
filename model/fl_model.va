// fl_model: behavioural model of fulcrum-ladder

`include "constants.vams"
`include "disciplines.vams"

module fl_model(VIN, VCM, VOUT, D0, D1, D2, D3, D4, D5, D6, D7, DN0, DN1, DN2, DN3, DN4, DN5, DN6, DN7, CLAMP, PD, VDD, VSS);
    inout VIN, VCM, VOUT, D0, D1, D2, D3, D4, D5, D6, D7, DN0, DN1, DN2, DN3, DN4, DN5, DN6, DN7, CLAMP, PD, VDD, VSS;
    electrical VIN, VCM, VOUT, D0, D1, D2, D3, D4, D5, D6, D7, DN0, DN1, DN2, DN3, DN4, DN5, DN6, DN7, CLAMP, PD, VDD, VSS;

    // ladder nodes below VIN, the virtual ground, the op-amp's state and the wake state
    electrical n0, n1, n2, n3, n4, n5, n6, iout, x, ready;

    // ladder: series arms, legs with their switches, terminator, feedback
    parameter real r_arm = 20e3 from (0:inf);
    parameter real g_leg0 = 25e-6 from (0:inf);
    parameter real g_leg1 = 25e-6 from (0:inf);
    parameter real g_leg2 = 25e-6 from (0:inf);
    parameter real g_leg3 = 25e-6 from (0:inf);
    parameter real g_leg4 = 25e-6 from (0:inf);
    parameter real g_leg5 = 25e-6 from (0:inf);
    parameter real g_leg6 = 25e-6 from (0:inf);
    parameter real g_leg7 = 25e-6 from (0:inf);
    parameter real g_term = 25e-6 from (0:inf);
    parameter real r_fb = 20e3 from (0:inf);
    parameter real c_fb = 0.5e-12 from [0:inf);
    parameter real c_iout = 0.3e-12 from [0:inf);

    // op-amp: input difference that holds OUT, as a polynomial in OUT - v_mid, and gain-bandwidth
    parameter real v_mid = 0.35;
    parameter real vid0 = 0;
    parameter real vid1 = 1e-3;
    parameter real vid2 = 0;
    parameter real vid3 = 0;
    parameter real vid4 = 0;
    parameter real f_gbw = 40e6 from (0:inf);
    parameter real g_out = 10 from (0:inf);

    // wake-up, clamp and logic thresholds
    parameter real tau_wake = 300e-9 from (0:inf);
    parameter real r_clamp = 1e3 from (0:inf);
    parameter real v_width = 20e-3 from (0:inf);

    real vth, s0, s1, s2, s3, s4, s5, s6, s7, sb0, sb1, sb2, sb3, sb4, sb5, sb6, sb7, on_clamp, on_pd;
    real vid, dout, hold, on;

    analog begin
        // Decide the logic inputs at half the supply
        // A smooth step keeps the model free of events. As in the drivers, a leg's IOUT switch
        // is on while DN is low and its VCM switch while D is low.
        vth = 0.5*V(VDD, VSS);
        s0 = 0.5*(1 - tanh((V(DN0, VSS) - vth)/v_width));
        sb0 = 0.5*(1 - tanh((V(D0, VSS) - vth)/v_width));
        s1 = 0.5*(1 - tanh((V(DN1, VSS) - vth)/v_width));
        sb1 = 0.5*(1 - tanh((V(D1, VSS) - vth)/v_width));
        s2 = 0.5*(1 - tanh((V(DN2, VSS) - vth)/v_width));
        sb2 = 0.5*(1 - tanh((V(D2, VSS) - vth)/v_width));
        s3 = 0.5*(1 - tanh((V(DN3, VSS) - vth)/v_width));
        sb3 = 0.5*(1 - tanh((V(D3, VSS) - vth)/v_width));
        s4 = 0.5*(1 - tanh((V(DN4, VSS) - vth)/v_width));
        sb4 = 0.5*(1 - tanh((V(D4, VSS) - vth)/v_width));
        s5 = 0.5*(1 - tanh((V(DN5, VSS) - vth)/v_width));
        sb5 = 0.5*(1 - tanh((V(D5, VSS) - vth)/v_width));
        s6 = 0.5*(1 - tanh((V(DN6, VSS) - vth)/v_width));
        sb6 = 0.5*(1 - tanh((V(D6, VSS) - vth)/v_width));
        s7 = 0.5*(1 - tanh((V(DN7, VSS) - vth)/v_width));
        sb7 = 0.5*(1 - tanh((V(D7, VSS) - vth)/v_width));
        on_clamp = 0.5*(1 + tanh((V(CLAMP, VSS) - vth)/v_width));
        on_pd = 0.5*(1 + tanh((V(PD, VSS) - vth)/v_width));

        // Join the series arms
        I(VIN, n6) <+ V(VIN, n6)/r_arm;
        I(n6, n5) <+ V(n6, n5)/r_arm;
        I(n5, n4) <+ V(n5, n4)/r_arm;
        I(n4, n3) <+ V(n4, n3)/r_arm;
        I(n3, n2) <+ V(n3, n2)/r_arm;
        I(n2, n1) <+ V(n2, n1)/r_arm;
        I(n1, n0) <+ V(n1, n0)/r_arm;

        // Steer each leg to the virtual ground or to VCM
        I(VIN, iout) <+ s7*g_leg7*V(VIN, iout);
        I(VIN, VCM) <+ sb7*g_leg7*V(VIN, VCM);
        I(n6, iout) <+ s6*g_leg6*V(n6, iout);
        I(n6, VCM) <+ sb6*g_leg6*V(n6, VCM);
        I(n5, iout) <+ s5*g_leg5*V(n5, iout);
        I(n5, VCM) <+ sb5*g_leg5*V(n5, VCM);
        I(n4, iout) <+ s4*g_leg4*V(n4, iout);
        I(n4, VCM) <+ sb4*g_leg4*V(n4, VCM);
        I(n3, iout) <+ s3*g_leg3*V(n3, iout);
        I(n3, VCM) <+ sb3*g_leg3*V(n3, VCM);
        I(n2, iout) <+ s2*g_leg2*V(n2, iout);
        I(n2, VCM) <+ sb2*g_leg2*V(n2, VCM);
        I(n1, iout) <+ s1*g_leg1*V(n1, iout);
        I(n1, VCM) <+ sb1*g_leg1*V(n1, VCM);
        I(n0, iout) <+ s0*g_leg0*V(n0, iout);
        I(n0, VCM) <+ sb0*g_leg0*V(n0, VCM);
        I(n0, VCM) <+ g_term*V(n0, VCM);

        // Close the loop through Rfb and Cf
        I(iout, VOUT) <+ V(iout, VOUT)/r_fb + c_fb*ddt(V(iout, VOUT));
        I(iout, VSS) <+ c_iout*ddt(V(iout, VSS));

        // Bring the op-amp up at release
        // CLAMP holds the op-amp off through the wake count, so it starts when CLAMP falls.
        I(ready, VSS) <+ V(ready, VSS) - (1 - on_pd)*(1 - on_clamp) + tau_wake*ddt(V(ready, VSS));
        on = max(V(ready, VSS), 0);

        // Integrate the op-amp's error against its DC curve
        // x is the op-amp's output at 1 pF; the curve gives the input difference that holds it.
        vid = V(VCM, iout);
        dout = V(x, VSS) - v_mid;
        hold = vid0 + dout*(vid1 + dout*(vid2 + dout*(vid3 + dout*vid4)));
        I(x, VSS) <+ 1e-12*ddt(V(x, VSS)) - 1e-12*`M_TWO_PI*f_gbw*on*(vid - hold);
        I(x, VCM) <+ 1e-15*V(x, VCM);

        // Drive VOUT from x, and clamp it to VCM
        I(VOUT, VSS) <+ g_out*on*V(VOUT, x);
        I(VOUT, VCM) <+ on_clamp*V(VOUT, VCM)/r_clamp;
    end
endmodule
