// Behavioural model of arudriver, a fully differential class-AB folded-cascode amplifier.

`include "constants.vams"
`include "disciplines.vams"

module arudriver(vinp, vinm, voutp, voutm, vref, vdd, vss, pd);
    inout vinp, vinm, voutp, voutm, vref, vdd, vss, pd;
    electrical vinp, vinm, voutp, voutm, vref, vdd, vss, pd;
    electrical xp, xm;          // Miller-compensated first stage, one node a side
    electrical cp, cm;          // cascode source excursion
    electrical yp, ym, zp, zm;  // output pole pair, position and rate

    // OPEN LOOP
    parameter real gain_db = 110.6 from (0:200);
    parameter real ugb = 5.28e6 from (0:inf);           // Hz
    parameter real slew_rate = 3.4e6 from (0:inf);      // differential, V/s
    parameter real pole_freq = 45.4e6 from (0:inf);     // output pole pair, Hz
    parameter real pole_q = 1.41 from (0:inf);
    parameter real jump = 0.023 from [0:inf);           // output step of one side when a cascode cuts off, V
    parameter real jump_tau = 11.6e-9 from (0:inf);     // s
    parameter real jump_order = 9 from [1:inf);         // sharpness of the cut-off in the pair current
    parameter real cc = 2.5e-12 from (0:inf);           // Miller capacitance of one side, F

    // OUTPUT STAGE
    parameter real stage_cubic = 2.7e-12 from [0:inf);  // cubic term of the stage's DC load, A/V^3
    parameter real swing_low = 1.4e-3 from [0:inf);     // closest approach to vss, V
    parameter real swing_high = 1.3e-3 from [0:inf);    // closest approach to vdd, V
    parameter real swing_width = 5e-3 from (0:inf);     // rounding of the swing limits, V
    parameter real rout = 10 from (0:inf);              // Ohm

    // COMMON MODE, OFFSET, SUPPLY
    parameter real cm_ugb = 1.32e6 from (0:inf);        // Hz
    parameter real vos = 0;                             // input offset, V
    parameter real idd = 97.7e-6 from [0:inf);          // supply current at rest, A
    parameter real idd_pd = 1e-9 from [0:inf);          // supply current with pd high, A
    parameter real pd_width = 0.05 from (0:inf);        // pd threshold width, V

    real a0, gm1, itail, r1, gcm, w0, gscale;
    real enable, arg, vid, iin, u, cutoff, vcm, icm;
    real target_p, target_m, low, high, io_p, io_m, isrc_p, isrc_m, ibias;

    analog function real smooth_max;
        input a, b, w;
        real a, b, w;
        smooth_max = 0.5 * (a + b) + sqrt(0.25 * (a - b) * (a - b) + w * w);
    endfunction

    analog function real smooth_min;
        input a, b, w;
        real a, b, w;
        smooth_min = 0.5 * (a + b) - sqrt(0.25 * (a - b) * (a - b) + w * w);
    endfunction

    analog begin
        a0 = pow(10, gain_db / 20);
        gm1 = `M_TWO_PI * ugb * cc;
        itail = slew_rate * cc;
        r1 = a0 / gm1;
        gcm = `M_TWO_PI * cm_ugb * cc;
        w0 = `M_TWO_PI * pole_freq;
        gscale = 1e-3;
        ibias = 1e-9;

        // POWER-DOWN
        arg = (V(pd, vss) - 0.5 * V(vdd, vss)) / pd_width;
        arg = min(max(arg, -50), 50);
        enable = 1 / (1 + exp(arg));

        // INPUT PAIR INTO THE FOLD
        // Each side receives half the pair's differential current, limited by the tail.
        vid = V(vinp, vinm) - vos;
        iin = enable * 0.5 * itail * tanh(gm1 * vid / itail);
        u = iin / (0.5 * itail);

        // COMMON-MODE LOOP
        vcm = 0.5 * (V(voutp, vss) + V(voutm, vss));
        icm = enable * gcm * (V(vref, vss) - vcm);

        // MILLER INTEGRATORS
        // The output stage sits inside the Miller loop, so its DC nonlinearity appears as
        // the first stage's load, growing with the cube of the output excursion.
        I(xp) <+ ddt(cc * V(xp)) + V(xp) / r1 + stage_cubic * V(xp) * V(xp) * V(xp) - iin - icm;
        I(xm) <+ ddt(cc * V(xm)) + V(xm) / r1 + stage_cubic * V(xm) * V(xm) * V(xm) + iin - icm;

        // CASCODE CUT-OFF
        // At full steering one fold cascode turns off and its source moves; the Miller
        // capacitor carries that step to the output. It is odd in the pair current and
        // grows only near full steering.
        cutoff = jump * pow(abs(u), jump_order);
        if (u < 0)
            cutoff = -cutoff;
        I(cp) <+ gscale * (jump_tau * ddt(V(cp)) + V(cp) - cutoff);
        I(cm) <+ gscale * (jump_tau * ddt(V(cm)) + V(cm) + cutoff);

        // SWING LIMITS
        low = swing_low;
        high = V(vdd, vss) - swing_high;
        target_p = V(vref, vss) + V(xp) + V(cp);
        target_m = V(vref, vss) + V(xm) + V(cm);
        target_p = smooth_min(smooth_max(target_p, low, swing_width), high, swing_width);
        target_m = smooth_min(smooth_max(target_m, low, swing_width), high, swing_width);

        // OUTPUT POLE PAIR
        I(yp) <+ gscale * (ddt(V(yp)) / w0 - V(zp));
        I(zp) <+ gscale * (ddt(V(zp)) / w0 + V(zp) / pole_q + V(yp) - target_p);
        I(ym) <+ gscale * (ddt(V(ym)) / w0 - V(zm));
        I(zm) <+ gscale * (ddt(V(zm)) / w0 + V(zm) / pole_q + V(ym) - target_m);

        // OUTPUT DRIVERS
        // Sourced current comes from vdd and sunk current goes to vss; with pd high both stop
        // and only the leakage conductance holds the floating outputs.
        io_p = enable * (V(yp) - V(voutp, vss)) / rout;
        io_m = enable * (V(ym) - V(voutm, vss)) / rout;
        isrc_p = 0.5 * (io_p + sqrt(io_p * io_p + enable * enable * ibias * ibias));
        isrc_m = 0.5 * (io_m + sqrt(io_m * io_m + enable * enable * ibias * ibias));
        I(vdd, voutp) <+ isrc_p;
        I(voutp, vss) <+ isrc_p - io_p + 1e-12 * V(voutp, vss);
        I(vdd, voutm) <+ isrc_m;
        I(voutm, vss) <+ isrc_m - io_m + 1e-12 * V(voutm, vss);

        // SUPPLY
        I(vdd, vss) <+ enable * idd + (1 - enable) * idd_pd;
    end
endmodule
