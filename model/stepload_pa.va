`include "disciplines.vams"

module stepload_pa(inp, inn, dp, dn, out, mode, iref, vddpa, vdd, gnd);
    inout inp, inn, dp, dn, out, mode, iref, vddpa, vdd, gnd;
    electrical inp, inn, dp, dn, out, mode, iref, vddpa, vdd, gnd;
    electrical bank;

    // input pins, each to ground
    parameter real gin_ff = 20m from [0:inf);     // S
    parameter real cin_ff = 0 from [0:inf);       // F
    parameter real gin_bo = 20m from [0:inf);     // S
    parameter real cin_bo = 0 from [0:inf);       // F

    // drain current a side, i = i0 + gm1 v + gm2 v^2 + gm3 v^3, v half the differential input
    parameter real i0_ff = 15m;                   // A
    parameter real gm1_ff = 0.2;                  // A/V
    parameter real gm2_ff = 0;                    // A/V^2
    parameter real gm3_ff = 0;                    // A/V^3
    parameter real i0_bo = 12m;                   // A
    parameter real gm1_bo = 0.2;                  // A/V
    parameter real gm2_bo = 0;                    // A/V^2
    parameter real gm3_bo = 0;                    // A/V^3

    // supply currents beside the drains, rising with abs(v) and v^2
    parameter real kpa_ff = 0;                    // A/V, VDDPA
    parameter real idd0_ff = 25m;                 // A, VDD at rest
    parameter real kdd1_ff = 0;                   // A/V
    parameter real kdd2_ff = 0;                   // A/V^2
    parameter real kpa_bo = 0;                    // A/V
    parameter real idd0_bo = 20m;                 // A
    parameter real kdd1_bo = 0;                   // A/V
    parameter real kdd2_bo = 0;                   // A/V^2

    // load at the carrier: admittance across the drains, series bank and switch on OUT
    parameter real cd_ff = 3p from [0:inf);       // F
    parameter real gd_ff = 1m;                    // S
    parameter real cb_ff = 3p from (0:inf);       // F
    parameter real rb_ff = 1 from (0:inf);        // ohm
    parameter real cd_bo = 3p from [0:inf);       // F
    parameter real gd_bo = 1m;                    // S
    parameter real cb_bo = 0.6p from (0:inf);     // F
    parameter real rb_bo = 1 from (0:inf);        // ohm

    parameter real riref = 10k from (0:inf);      // ohm
    parameter real vround = 1m from (0:inf);      // V, rounds abs(v) at zero
    parameter real vmode = 50m from (0:inf);      // V, width of the MODE threshold

    real bo, v, vabs;
    real gin, cin, i0, gm1, gm2, gm3, kpa, idd0, kdd1, kdd2, cd, gd, cb, rb;

    analog begin
        // MODE above half of VDDPA selects back-off
        bo = 0.5 * (1 + tanh((V(mode, gnd) - 0.5 * V(vddpa, gnd)) / vmode));

        gin = gin_ff + bo * (gin_bo - gin_ff);
        cin = cin_ff + bo * (cin_bo - cin_ff);
        i0 = i0_ff + bo * (i0_bo - i0_ff);
        gm1 = gm1_ff + bo * (gm1_bo - gm1_ff);
        gm2 = gm2_ff + bo * (gm2_bo - gm2_ff);
        gm3 = gm3_ff + bo * (gm3_bo - gm3_ff);
        kpa = kpa_ff + bo * (kpa_bo - kpa_ff);
        idd0 = idd0_ff + bo * (idd0_bo - idd0_ff);
        kdd1 = kdd1_ff + bo * (kdd1_bo - kdd1_ff);
        kdd2 = kdd2_ff + bo * (kdd2_bo - kdd2_ff);
        cd = cd_ff + bo * (cd_bo - cd_ff);
        gd = gd_ff + bo * (gd_bo - gd_ff);
        cb = cb_ff + bo * (cb_bo - cb_ff);
        rb = rb_ff + bo * (rb_bo - rb_ff);

        v = 0.5 * V(inp, inn);
        vabs = sqrt(v * v + vround * vround) - vround;

        // input
        I(inp, gnd) <+ gin * V(inp, gnd) + ddt(cin * V(inp, gnd));
        I(inn, gnd) <+ gin * V(inn, gnd) + ddt(cin * V(inn, gnd));

        // drains
        I(dp, gnd) <+ i0 + gm1 * v + gm2 * v * v + gm3 * v * v * v;
        I(dn, gnd) <+ i0 - gm1 * v + gm2 * v * v - gm3 * v * v * v;
        I(dp, dn) <+ gd * V(dp, dn) + ddt(cd * V(dp, dn));

        // output bank
        I(out, bank) <+ V(out, bank) / rb;
        I(bank, gnd) <+ ddt(cb * V(bank, gnd));

        // supplies and reference pin
        I(vddpa, gnd) <+ kpa * vabs;
        I(vdd, gnd) <+ idd0 + kdd1 * vabs + kdd2 * v * v;
        I(iref, gnd) <+ V(iref, gnd) / riref;
    end
endmodule
