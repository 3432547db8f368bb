// Behavioural model of arudriver, a fully differential class-AB folded-cascode amplifier.

`include "constants.vams"
`include "disciplines.vams"

// lp is on the pin list so that the model takes arudriver's place in a netlist, but nothing here
// reads it. A card holds one mode, as fitted by the model bench at lp = 0 or at lp = 1.
module arudriver(vinp, vinm, voutp, voutm, vref, vdd, vss, pd, lp);
    inout vinp, vinm, voutp, voutm, vref, vdd, vss, pd, lp;
    electrical vinp, vinm, voutp, voutm, vref, vdd, vss, pd, lp;
    electrical cp, cm;          // cascode sources, where the pair, the CM injection and the Miller caps meet
    electrical xp, xm;          // first-stage nodes, the output gates
    electrical sp, sm;          // gate snubber midpoints
    electrical sense, mirror;   // CM sense and the cmc mirror

    // INPUT PAIR
    parameter real gm1 = 83e-6 from (0:inf);            // transconductance of one pair device, S
    parameter real slew_rate = 3.4e6 from (0:inf);      // differential, V/s; sets the tail as slew_rate * cc
    parameter real pair_shape = 1 from (0:inf);         // curvature of the pair's transfer against a tanh
    parameter real cin = 0.1e-12 from [0:inf);          // each input to vss, F
    parameter real cdiff = 0.1e-12 from [0:inf);        // between the inputs, F

    // FOLD AND FIRST STAGE
    parameter real gmc = 300e-6 from (0:inf);           // cascode source conductance, S
    parameter real cs = 1e-12 from (0:inf);             // cascode source capacitance, F
    parameter real g1 = 3e-10;                          // first-stage conductance, S; slightly negative at ff_hot in lp
    parameter real c1 = 0.2e-12 from (0:inf);           // first-stage capacitance, F
    parameter real rsnub = 20e3 from (0:inf);           // both gate snubbers of one side, Ohm
    parameter real csnub = 0.3e-12 from (0:inf);        // F

    // COMPENSATION
    parameter real cc = 2.52e-12 from (0:inf);          // both Miller caps of one side, F
    parameter real ctail = 0.1e-12 from [0:inf);        // tail node, discharged into the fold at full steering, F
    parameter real steer_order = 9 from [1:inf);        // sharpness of full steering in the pair current

    // OUTPUT STAGE
    parameter real gm2 = 550e-6 from (0:inf);           // S
    parameter real go = 5e-6 from [0:inf);              // S
    parameter real co = 0.2e-12 from [0:inf);           // output node capacitance besides the deck's load, F
    parameter real isource = 1e-3 from (0:inf);         // largest current into the load, A
    parameter real isink = 1e-3 from (0:inf);           // largest current out of the load, A
    parameter real stage_cubic = 0 from [0:inf);        // cubic term of the stage's load on the first stage, A/V^3
    parameter real swing_low = 1.4e-3 from [0:inf);     // closest approach to vss, V
    parameter real swing_high = 1.3e-3 from [0:inf);    // closest approach to vdd, V
    parameter real swing_width = 5e-3 from (0:inf);     // rounding of the swing limits, V

    // COMMON MODE
    parameter real rsense = 200e3 from (0:inf);         // each sense resistor, Ohm
    parameter real csense = 0.43e-12 from [0:inf);      // each bypass cap, F
    parameter real cgate = 0.14e-12 from [0:inf);       // error pair gate at the sense node, F
    parameter real cm_gm = 20e-6 from (0:inf);          // error current injected into each side per volt, S
    parameter real cm_limit = 7e-6 from (0:inf);        // largest error current, A
    parameter real cm_pole = 11e6 from (0:inf);         // cmc mirror pole, Hz

    // NOISE, INPUT-REFERRED AND DIFFERENTIAL
    parameter real noise_white = 30e-9 from [0:inf);    // V/rtHz
    parameter real noise_corner = 10e3 from [0:inf);    // 1/f corner, Hz

    // OFFSET AND SUPPLY
    parameter real vos = 0;                             // input offset, V
    parameter real idd = 97.7e-6 from [0:inf);          // supply current at rest, A
    parameter real idd_pd = 1e-9 from [0:inf);          // supply current with pd high, A
    parameter real pd_width = 0.05 from (0:inf);        // pd threshold width, V

    real itail, gscale, ibias, glimit, enable, arg, vid, x, iin, u;
    real error, inoise, low, high, io_p, io_m, isrc_p, isrc_m, qtail;

    analog function real smooth_clip;
        input value, lower, upper;
        real value, lower, upper;
        smooth_clip = lower + (upper - lower) * 0.5 * (1 + tanh((2 * value - upper - lower) / (upper - lower)));
    endfunction

    analog function real softplus;
        input value;
        real value;
        softplus = (value > 30) ? value : ln(1 + exp(value));
    endfunction

    analog begin
        itail = slew_rate * cc;
        gscale = 1e-3;
        ibias = 1e-9;
        glimit = 10e-3;

        // POWER-DOWN
        arg = (V(pd, vss) - 0.5 * V(vdd, vss)) / pd_width;
        arg = min(max(arg, -50), 50);
        enable = 1 / (1 + exp(arg));

        // INPUT PAIR INTO THE CASCODE SOURCES
        // Each side receives half the pair's differential current, limited by the tail. The shape
        // term bends the tanh towards the pair's own curvature without moving its slope at rest.
        vid = V(vinp, vinm) - vos;
        x = gm1 * vid / itail;
        iin = enable * 0.5 * itail * tanh(x * (1 + (pair_shape - 1) * x * x / (1 + x * x)));
        u = iin / (0.5 * itail);
        I(cp) <+ iin;
        I(cm) <+ -iin;
        I(vinp, vss) <+ ddt(cin * V(vinp, vss));
        I(vinm, vss) <+ ddt(cin * V(vinm, vss));
        I(vinp, vinm) <+ ddt(cdiff * V(vinp, vinm));

        // NOISE
        // Current noise at the cascode sources takes the signal's own path. Each side carries
        // half the signal current but its own noise, so the differential input sees noise_white
        // with gm1 / sqrt(2) per side, and the 1/f part below noise_corner.
        inoise = noise_white * gm1 / sqrt(2);
        I(cp) <+ white_noise(enable * inoise * inoise, "white");
        I(cm) <+ white_noise(enable * inoise * inoise, "white");
        I(cp) <+ flicker_noise(enable * inoise * inoise * noise_corner, 1, "flicker");
        I(cm) <+ flicker_noise(enable * inoise * inoise * noise_corner, 1, "flicker");

        // CASCODES
        I(cp) <+ gmc * V(cp) + ddt(cs * V(cp));
        I(cm) <+ gmc * V(cm) + ddt(cs * V(cm));
        I(xp) <+ -gmc * V(cp);
        I(xm) <+ -gmc * V(cm);

        // FIRST STAGE WITH ITS SNUBBERS
        I(xp) <+ g1 * V(xp) + ddt(c1 * V(xp)) - stage_cubic * pow(V(voutp, vref), 3);
        I(xm) <+ g1 * V(xm) + ddt(c1 * V(xm)) - stage_cubic * pow(V(voutm, vref), 3);
        I(xp, sp) <+ V(xp, sp) / rsnub;
        I(xm, sm) <+ V(xm, sm) / rsnub;
        I(sp) <+ ddt(csnub * V(sp));
        I(sm) <+ ddt(csnub * V(sm));

        // TAIL CHARGE AT FULL STEERING
        // Once one input device is off, the tail follows the other gate, by half the input
        // step, and its charge goes through the conducting device into the fold. The Miller cap
        // carries it to the output as a step that grows with the input step.
        qtail = ctail * 0.5 * vid * pow(abs(u), steer_order);
        I(cp) <+ ddt(qtail);
        I(cm) <+ -ddt(qtail);

        // MILLER CAPS INTO THE CASCODE SOURCES
        I(cp, voutp) <+ ddt(cc * V(cp, voutp));
        I(cm, voutm) <+ ddt(cc * V(cm, voutm));

        // OUTPUT STAGE
        // A transconductance into the output node, so the deck's own load sets the output pole.
        // Sourced current comes from vdd and sunk current goes to vss; with pd high both stop.
        io_p = enable * smooth_clip(-gm2 * V(xp), -isink, isource);
        io_m = enable * smooth_clip(-gm2 * V(xm), -isink, isource);
        isrc_p = 0.5 * (io_p + sqrt(io_p * io_p + enable * enable * ibias * ibias));
        isrc_m = 0.5 * (io_m + sqrt(io_m * io_m + enable * enable * ibias * ibias));
        I(vdd, voutp) <+ isrc_p;
        I(voutp, vss) <+ isrc_p - io_p;
        I(vdd, voutm) <+ isrc_m;
        I(voutm, vss) <+ isrc_m - io_m;
        I(voutp, vref) <+ enable * go * V(voutp, vref);
        I(voutm, vref) <+ enable * go * V(voutm, vref);
        I(voutp, vss) <+ ddt(co * V(voutp, vss)) + 1e-12 * V(voutp, vss);
        I(voutm, vss) <+ ddt(co * V(voutm, vss)) + 1e-12 * V(voutm, vss);

        // SWING LIMITS
        // The output devices leave saturation near each rail; a steep conductance stands for them.
        low = swing_low;
        high = V(vdd, vss) - swing_high;
        I(voutp, vss) <+ enable * glimit * swing_width * (softplus((V(voutp, vss) - high) / swing_width) - softplus((low - V(voutp, vss)) / swing_width));
        I(voutm, vss) <+ enable * glimit * swing_width * (softplus((V(voutm, vss) - high) / swing_width) - softplus((low - V(voutm, vss)) / swing_width));

        // CM SENSE AND LOOP
        // The error pair's current passes the cmc mirror pole and is injected into both cascode sources.
        I(voutp, sense) <+ V(voutp, sense) / rsense + ddt(csense * V(voutp, sense));
        I(voutm, sense) <+ V(voutm, sense) / rsense + ddt(csense * V(voutm, sense));
        I(sense, vss) <+ ddt(cgate * V(sense, vss));
        error = enable * cm_limit * tanh(cm_gm * V(sense, vref) / cm_limit);
        I(mirror) <+ gscale * (V(mirror) + ddt(V(mirror)) / (`M_TWO_PI * cm_pole)) - error;
        I(cp) <+ -gscale * V(mirror);
        I(cm) <+ -gscale * V(mirror);

        // SUPPLY
        I(vdd, vss) <+ enable * idd + (1 - enable) * idd_pd;
    end
endmodule
