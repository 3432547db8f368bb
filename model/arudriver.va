// Behavioural model of arudriver, a fully differential class-AB folded-cascode amplifier.

`include "constants.vams"
`include "disciplines.vams"

// A card holds both modes, fitted at one corner. Each fitted parameter has an lp twin, and an
// internal bias state moves every one of them between the two as the transistors' bias moves.
module arudriver(vinp, vinm, voutp, voutm, vref, vdd, vss, pd, lp);
    inout vinp, vinm, voutp, voutm, vref, vdd, vss, pd, lp;
    electrical vinp, vinm, voutp, voutm, vref, vdd, vss, pd, lp;
    electrical cp, cm;          // cascode sources, where the pair, the CM injection and the Miller caps meet
    electrical xp, xm;          // first-stage nodes, the output gates
    electrical sp, sm;          // gate snubber midpoints
    electrical sense, mirror;   // CM sense and the cmc mirror
    electrical wake, awake;     // start-up delay and the share of the bias that runs
    electrical surging, lag;    // the surge's start, and that lagging by surge_tau
    electrical lpgate, mode;    // lp switch gate and the bias current in normal-mode units
    electrical cascode;         // share of the fold's current that its NMOS cascodes pass

    // INPUT PAIR
    parameter real gm1 = 83e-6 from (0:inf);            // transconductance of one pair device, S
    parameter real slew_rate = 3.4e6 from (0:inf);      // differential, V/s; sets the tail as slew_rate * cc
    parameter real pair_shape = 1 from (0:inf);         // curvature of the pair's transfer against a tanh
    parameter real cin = 0.1e-12 from [0:inf);          // each input to vss, F
    parameter real cdiff = 0.1e-12 from [0:inf);        // between the inputs, F

    // FOLD AND FIRST STAGE
    parameter real gmc = 300e-6 from (0:inf);           // cascode source conductance, S
    parameter real cs = 1e-12 from (0:inf);             // cascode source capacitance, F
    parameter real g1 = 3e-10;                          // first-stage conductance, S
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
    parameter real pd_width = 0.05 from (0:inf);        // pd and lp threshold width, V

    // BIAS DYNAMICS, FROM THE BIAS BLOCK'S OWN RECORD
    parameter real wake_delay = 0.4e-6 from (0:inf);    // pd falling to the bias starting, s
    parameter real wake_tau = 20e-9 from (0:inf);       // s
    parameter real surge_gain = 0 from [0:inf);         // start-up surge's peak above the normal bias
    parameter real surge_tau = 0.1e-6 from (0:inf);     // s
    parameter real surge_delay = 0 from [0:inf);        // pd falling to the surge, s; below wake_delay it starts with the bias
    parameter real lp_delay = 2.4e-6 from (0:inf);      // lp rising to the switch opening, full bias, s
    parameter real lp_head_start = 0 from [0:1);        // switch gate's share charged by the start-up surge
    parameter real mode_fall_tau = 0.15e-6 from (0:inf); // bias falling into lp, s
    parameter real mode_rise_tau = 0.3e-6 from (0:inf); // bias rising out of lp, s
    parameter real lp_ratio = 0.28 from (0:1);          // lp bias current over the normal one
    parameter real cascode_delay = 0 from [0:inf);      // pd falling to the cascodes opening, s; below wake_delay they open with the bias
    parameter real cascode_tau = 20e-9 from (0:inf);    // s

    // LOW-POWER TWINS
    // Fitted at lp = 1 at the same corner as the rest. One that is not given takes its normal value.
    parameter real gm1_lp = 28e-6 from (0:inf);
    parameter real slew_rate_lp = 1e6 from (0:inf);
    parameter real pair_shape_lp = 1 from (0:inf);
    parameter real cin_lp = 0.1e-12 from [0:inf);
    parameter real cdiff_lp = 0.1e-12 from [0:inf);
    parameter real gmc_lp = 100e-6 from (0:inf);
    parameter real cs_lp = 1e-12 from (0:inf);
    parameter real g1_lp = 1e-10;
    parameter real c1_lp = 0.2e-12 from (0:inf);
    parameter real ctail_lp = 0.1e-12 from [0:inf);
    parameter real gm2_lp = 180e-6 from (0:inf);
    parameter real go_lp = 2e-6 from [0:inf);
    parameter real co_lp = 0.2e-12 from [0:inf);
    parameter real isource_lp = 1e-3 from (0:inf);
    parameter real isink_lp = 1e-3 from (0:inf);
    parameter real stage_cubic_lp = 0 from [0:inf);
    parameter real swing_low_lp = 1.4e-3 from [0:inf);
    parameter real swing_high_lp = 1.3e-3 from [0:inf);
    parameter real cm_gm_lp = 7e-6 from (0:inf);
    parameter real cm_pole_lp = 4e6 from (0:inf);
    parameter real noise_white_lp = 50e-9 from [0:inf);
    parameter real noise_corner_lp = 10e3 from [0:inf);
    parameter real idd_lp = 30e-6 from [0:inf);

    real itail, gscale, ibias, glimit, enable, arg, vid, x, iin, u;
    real error, inoise, low, high, io_p, io_m, isrc_p, isrc_m, qtail;
    real tref, reset_tau, lp_on, started, surge_start, opening, opened, passing, excess, boost, running, switched, target, settle_tau, weight, share;
    real gm1_now, slew_now, shape_now, cin_now, cdiff_now, gmc_now, cs_now, g1_now, c1_now, ctail_now;
    real gm2_now, go_now, co_now, isource_now, isink_now, cubic_now, swing_low_now, swing_high_now;
    real cm_gm_now, cm_pole_now, white_now, corner_now, idd_now;

    analog function real smooth_clip;
        input value, lower, upper;
        real value, lower, upper;
        smooth_clip = lower + (upper - lower) * 0.5 * (1 + tanh((2 * value - upper - lower) / (upper - lower)));
    endfunction

    analog function real logistic;
        input value;
        real value;
        logistic = 1 / (1 + exp(-min(max(value, -50), 50)));
    endfunction

    analog function real between;
        input low, normal, weight;
        real low, normal, weight;
        between = low + weight * (normal - low);
    endfunction

    analog function real softplus;
        input value;
        real value;
        softplus = (value > 30) ? value : ln(1 + exp(value));
    endfunction

    analog begin
        gscale = 1e-3;
        ibias = 1e-9;
        glimit = 10e-3;
        tref = 1e-6;
        reset_tau = 10e-9;

        // POWER-DOWN AND MODE PINS
        arg = (V(pd, vss) - 0.5 * V(vdd, vss)) / pd_width;
        arg = min(max(arg, -50), 50);
        enable = 1 / (1 + exp(arg));
        lp_on = logistic((V(lp, vss) - 0.5 * V(vdd, vss)) / pd_width);

        // BIAS START-UP
        // wake charges towards 2 and starts the bias as it passes 1, after wake_delay. pd clears it.
        I(wake) <+ gscale * tref * (ddt(V(wake)) - enable * (2 - V(wake)) * `M_LN2 / wake_delay
                                    + (1 - enable) * V(wake) / reset_tau);
        started = enable * logistic((V(wake) - 1) / 0.02);
        I(awake) <+ gscale * tref * (ddt(V(awake)) - (started - V(awake)) / wake_tau);

        // START-UP SURGE
        // The start-up pull-down drives the bias lines past their rest, so every current overshoots
        // and dies away. The surge raises the tail and the CMFB tail, and the pair's gm1 with the tail
        // by the power law that links the two modes' fits. The output stage keeps its gm2, since a
        // local loop five times faster only stalls the solver. The excess is held near and above 0 by a smooth limit, so that pd rising
        // shows none. The limit's corner is 0.01 wide, since a sharper one stalls the solver where
        // the surge begins, and it is shifted to give exactly 0 at rest. The source copies conduct only
        // as vbp falls, so the surge starts surge_delay after pd, as wake passes the level it reaches then.
        surge_start = 2 * (1 - pow(2, -max(surge_delay, wake_delay) / wake_delay));
        I(surging) <+ gscale * tref * (ddt(V(surging))
                                       - (enable * logistic((V(wake) - surge_start) / 0.005) - V(surging)) / wake_tau);
        I(lag) <+ gscale * tref * (ddt(V(lag)) - (V(surging) - V(lag)) / surge_tau);
        excess = V(surging) - V(lag);
        excess = 0.5 * (excess + sqrt(excess * excess + 1e-4)) - 0.005;
        boost = 1 + surge_gain * excess;
        running = V(awake);

        // CASCODE GATE
        // vcn rises only once vbp has fallen, and until then the fold passes nothing to the output
        // stage. The cascodes open as wake passes the level that it reaches at cascode_delay.
        opening = 2 * (1 - pow(2, -max(cascode_delay, wake_delay) / wake_delay));
        opened = enable * logistic((V(wake) - opening) / 0.005);
        I(cascode) <+ gscale * tref * (ddt(V(cascode)) - (opened - V(cascode)) / cascode_tau);
        // Read into a variable first. With V(cascode) written into the two contributions below, the
        // compiled model's AC response lost its symmetry between the two sides at rest.
        passing = V(cascode);

        // LP SWITCH GATE
        // As on the transistors, the gate charges from the running bias while lp is high, and lp low
        // clears it. In power-down it waits at lp_head_start, the charge that the start-up surge gives it.
        I(lpgate) <+ gscale * tref * (ddt(V(lpgate))
                                      - lp_on * enable * running * boost * V(mode) * (2 - V(lpgate)) * `M_LN2 / lp_delay
                                      + (1 - lp_on) * V(lpgate) / reset_tau
                                      + lp_on * (1 - enable) * (V(lpgate) - lp_head_start) / reset_tau);
        switched = logistic((V(lpgate) - 1) / 0.005);

        // BIAS CURRENT
        // The mode node follows the switch with the bias block's own time constants, and every
        // fitted parameter lies between its two values by the same share.
        target = 1 - switched * (1 - lp_ratio);
        settle_tau = mode_rise_tau + (mode_fall_tau - mode_rise_tau) * logistic((V(mode) - target) / 0.01);
        I(mode) <+ gscale * tref * (ddt(V(mode)) - (target - V(mode)) / settle_tau);
        // The share is held above 0 by a smooth limit, since a hard one has no derivative where the
        // mode node starts from 0 in a run with uic.
        weight = (V(mode) - lp_ratio) / (1 - lp_ratio);
        weight = 0.5 * (weight + sqrt(weight * weight + 1e-12));
        share = running * between(lp_ratio, 1, weight);

        gm1_now = between($param_given(gm1_lp) ? gm1_lp : gm1, gm1, weight);
        slew_now = between($param_given(slew_rate_lp) ? slew_rate_lp : slew_rate, slew_rate, weight);
        shape_now = between($param_given(pair_shape_lp) ? pair_shape_lp : pair_shape, pair_shape, weight);
        cin_now = between($param_given(cin_lp) ? cin_lp : cin, cin, weight);
        cdiff_now = between($param_given(cdiff_lp) ? cdiff_lp : cdiff, cdiff, weight);
        gmc_now = between($param_given(gmc_lp) ? gmc_lp : gmc, gmc, weight);
        cs_now = between($param_given(cs_lp) ? cs_lp : cs, cs, weight);
        g1_now = between($param_given(g1_lp) ? g1_lp : g1, g1, weight);
        c1_now = between($param_given(c1_lp) ? c1_lp : c1, c1, weight);
        ctail_now = between($param_given(ctail_lp) ? ctail_lp : ctail, ctail, weight);
        gm2_now = between($param_given(gm2_lp) ? gm2_lp : gm2, gm2, weight);
        go_now = between($param_given(go_lp) ? go_lp : go, go, weight);
        co_now = between($param_given(co_lp) ? co_lp : co, co, weight);
        isource_now = between($param_given(isource_lp) ? isource_lp : isource, isource, weight);
        isink_now = between($param_given(isink_lp) ? isink_lp : isink, isink, weight);
        cubic_now = between($param_given(stage_cubic_lp) ? stage_cubic_lp : stage_cubic, stage_cubic, weight);
        swing_low_now = between($param_given(swing_low_lp) ? swing_low_lp : swing_low, swing_low, weight);
        swing_high_now = between($param_given(swing_high_lp) ? swing_high_lp : swing_high, swing_high, weight);
        cm_gm_now = between($param_given(cm_gm_lp) ? cm_gm_lp : cm_gm, cm_gm, weight);
        cm_pole_now = between($param_given(cm_pole_lp) ? cm_pole_lp : cm_pole, cm_pole, weight);
        white_now = between($param_given(noise_white_lp) ? noise_white_lp : noise_white, noise_white, weight);
        corner_now = between($param_given(noise_corner_lp) ? noise_corner_lp : noise_corner, noise_corner, weight);
        idd_now = between($param_given(idd_lp) ? idd_lp : idd, idd, weight);
        itail = slew_now * cc;

        // INPUT PAIR INTO THE CASCODE SOURCES
        // Each side receives half the pair's differential current, limited by the tail. The shape
        // term bends the tanh towards the pair's own curvature without moving its slope at rest.
        vid = V(vinp, vinm) - vos;
        x = gm1_now * pow(boost, ln(gm1 / ($param_given(gm1_lp) ? gm1_lp : gm1)) / ln(1 / lp_ratio)) * vid
            / (itail * boost);
        iin = running * 0.5 * itail * boost * tanh(x * (1 + (shape_now - 1) * x * x / (1 + x * x)));
        u = iin / (0.5 * itail * boost);
        I(cp) <+ iin;
        I(cm) <+ -iin;
        I(vinp, vss) <+ ddt(cin_now * V(vinp, vss));
        I(vinm, vss) <+ ddt(cin_now * V(vinm, vss));
        I(vinp, vinm) <+ ddt(cdiff_now * V(vinp, vinm));

        // NOISE
        // Current noise at the cascode sources takes the signal's own path. Each side carries
        // half the signal current but its own noise, so the differential input sees noise_white
        // with gm1 / sqrt(2) per side, and the 1/f part below noise_corner.
        inoise = white_now * gm1_now / sqrt(2);
        I(cp) <+ white_noise(running * inoise * inoise, "white");
        I(cm) <+ white_noise(running * inoise * inoise, "white");
        I(cp) <+ flicker_noise(running * inoise * inoise * corner_now, 1, "flicker");
        I(cm) <+ flicker_noise(running * inoise * inoise * corner_now, 1, "flicker");

        // CASCODES
        I(cp) <+ gmc_now * V(cp) + ddt(cs_now * V(cp));
        I(cm) <+ gmc_now * V(cm) + ddt(cs_now * V(cm));
        I(xp) <+ -gmc_now * passing * V(cp);
        I(xm) <+ -gmc_now * passing * V(cm);

        // FIRST STAGE WITH ITS SNUBBERS
        I(xp) <+ g1_now * V(xp) + ddt(c1_now * V(xp)) - cubic_now * pow(V(voutp, vref), 3);
        I(xm) <+ g1_now * V(xm) + ddt(c1_now * V(xm)) - cubic_now * pow(V(voutm, vref), 3);
        I(xp, sp) <+ V(xp, sp) / rsnub;
        I(xm, sm) <+ V(xm, sm) / rsnub;
        I(sp) <+ ddt(csnub * V(sp));
        I(sm) <+ ddt(csnub * V(sm));

        // TAIL CHARGE AT FULL STEERING
        // Once one input device is off, the tail follows the other gate, by half the input
        // step, and its charge goes through the conducting device into the fold. The Miller cap
        // carries it to the output as a step that grows with the input step.
        qtail = ctail_now * 0.5 * vid * pow(abs(u), steer_order);
        I(cp) <+ ddt(qtail);
        I(cm) <+ -ddt(qtail);

        // MILLER CAPS INTO THE CASCODE SOURCES
        I(cp, voutp) <+ ddt(cc * V(cp, voutp));
        I(cm, voutm) <+ ddt(cc * V(cm, voutm));

        // OUTPUT STAGE
        // A transconductance into the output node, so the deck's own load sets the output pole.
        // Sourced current comes from vdd and sunk current goes to vss; with pd high both stop.
        io_p = running * smooth_clip(-gm2_now * V(xp), -isink_now, isource_now);
        io_m = running * smooth_clip(-gm2_now * V(xm), -isink_now, isource_now);
        isrc_p = 0.5 * (io_p + sqrt(io_p * io_p + (running * running + 1e-6) * ibias * ibias));
        isrc_m = 0.5 * (io_m + sqrt(io_m * io_m + (running * running + 1e-6) * ibias * ibias));
        I(vdd, voutp) <+ isrc_p;
        I(voutp, vss) <+ isrc_p - io_p;
        I(vdd, voutm) <+ isrc_m;
        I(voutm, vss) <+ isrc_m - io_m;
        I(voutp, vref) <+ running * go_now * V(voutp, vref);
        I(voutm, vref) <+ running * go_now * V(voutm, vref);
        // co moves with the mode, so its charge is taken against vref, where the output rests, to keep
        // the current that its change adds small. vref is as quiet a return as vss.
        I(voutp, vref) <+ ddt(co_now * V(voutp, vref));
        I(voutm, vref) <+ ddt(co_now * V(voutm, vref));
        I(voutp, vss) <+ 1e-12 * V(voutp, vss);
        I(voutm, vss) <+ 1e-12 * V(voutm, vss);

        // SWING LIMITS
        // The output devices leave saturation near each rail; a steep conductance stands for them.
        low = swing_low_now;
        high = V(vdd, vss) - swing_high_now;
        I(voutp, vss) <+ running * glimit * swing_width * (softplus((V(voutp, vss) - high) / swing_width) - softplus((low - V(voutp, vss)) / swing_width));
        I(voutm, vss) <+ running * glimit * swing_width * (softplus((V(voutm, vss) - high) / swing_width) - softplus((low - V(voutm, vss)) / swing_width));

        // CM SENSE AND LOOP
        // The error pair's current passes the cmc mirror pole and is injected into both cascode
        // sources. Its limit is the CMFB tail, which moves with the bias.
        I(voutp, sense) <+ V(voutp, sense) / rsense + ddt(csense * V(voutp, sense));
        I(voutm, sense) <+ V(voutm, sense) / rsense + ddt(csense * V(voutm, sense));
        I(sense, vss) <+ ddt(cgate * V(sense, vss));
        error = share * boost * cm_limit * tanh(cm_gm_now * V(sense, vref) / (share * boost * cm_limit + 1e-15));
        I(mirror) <+ gscale * (V(mirror) + ddt(V(mirror)) / (`M_TWO_PI * cm_pole_now)) - error;
        I(cp) <+ -gscale * V(mirror);
        I(cm) <+ -gscale * V(mirror);

        // SUPPLY
        I(vdd, vss) <+ running * boost * idd_now + (1 - running) * idd_pd;
    end
endmodule
