// ---------------------------------------------------------------------------
// rropamp.va  Behavioural model of the rail-to-rail op-amp
// ---------------------------------------------------------------------------
// The card is fitted and judged with the load of the datasheet, 10 kOhm to
// VDD/2 and 10 pF (load_r, load_c), and holds for that load only; no other
// load was run. Another load moves the response as a source of rout would,
// against the fitted load.
`include "constants.vams"
`include "disciplines.vams"

// Weight of grid point K in a piecewise-linear interpolation over x
`define HAT(K) max(0.0, 1.0 - abs(20.0*x - K))

module rropamp(VDD, VSS, INP, INN, OUT, EN);
    inout VDD, VSS, INP, INN, OUT, EN;
    electrical VDD, VSS, INP, INN, OUT, EN;
    electrical first, second, slope, latch, awake;

    // ========================================================================
    // Parameters
    // ========================================================================
    // Gain-bandwidth gm/(2 pi Cc) at common mode x = k/20 of the supply, Hz
    parameter real gbw00       = 15e6   from (0:inf);
    parameter real gbw01       = 15e6   from (0:inf);
    parameter real gbw02       = 15e6   from (0:inf);
    parameter real gbw03       = 15e6   from (0:inf);
    parameter real gbw04       = 15e6   from (0:inf);
    parameter real gbw05       = 15e6   from (0:inf);
    parameter real gbw06       = 15e6   from (0:inf);
    parameter real gbw07       = 15e6   from (0:inf);
    parameter real gbw08       = 15e6   from (0:inf);
    parameter real gbw09       = 15e6   from (0:inf);
    parameter real gbw10       = 15e6   from (0:inf);
    parameter real gbw11       = 15e6   from (0:inf);
    parameter real gbw12       = 15e6   from (0:inf);
    parameter real gbw13       = 15e6   from (0:inf);
    parameter real gbw14       = 15e6   from (0:inf);
    parameter real gbw15       = 15e6   from (0:inf);
    parameter real gbw16       = 15e6   from (0:inf);
    parameter real gbw17       = 15e6   from (0:inf);
    parameter real gbw18       = 15e6   from (0:inf);
    parameter real gbw19       = 15e6   from (0:inf);
    parameter real gbw20       = 15e6   from (0:inf);

    parameter real gain_db     = 100    from (0:200);   // DC gain, common mode and output at mid-supply
    parameter real fp2         = 50e6   from (0:inf);   // non-dominant pole pair, natural frequency, Hz
    parameter real qp2         = 0.5    from (0:inf);   // non-dominant pole pair, quality factor
    parameter real fz          = 1e15;                  // zero with the pair, Hz, negative in the right half-plane
    parameter real slew_rise   = 6e6    from (0:inf);   // rising output slew, V/s
    parameter real slew_fall   = 6e6    from (0:inf);   // falling output slew, V/s
    parameter real gap_low     = 0.01   from (0:inf);   // output limit from VSS at full gain loss, V
    parameter real gap_high    = 0.01   from (0:inf);   // output limit from VDD at full gain loss, V
    parameter real knee_low    = 8      from [1:100];   // sharpness of the lower output limit
    parameter real knee_high   = 8      from [1:100];   // sharpness of the upper output limit
    parameter real rout        = 100    from (0:inf);   // open-loop output resistance, Ohm
    parameter real load_r      = 10e3   from (0:inf);   // load fitted with, to mid-supply, Ohm
    parameter real load_c      = 10e-12 from [0:inf);   // load fitted with, to VSS, F
    parameter real idd         = 430e-6 from [0:inf);   // quiescent supply current, A
    parameter real vdd_overlap = 1.725  from (0:inf);   // lowest supply at which the pairs overlap, V

    // Power-down mode
    parameter real idd_off      = 5e-9   from [0:inf);  // supply current off, A
    parameter real en_delay     = 0.3e-6 from (0:inf);  // EN rising to the drive half on, s
    parameter real off_delay    = 10e-9  from (0:inf);  // EN falling to the drive half off, s
    parameter real en_rise      = 0.72   from (0:inf);  // EN switch level rising, V
    parameter real en_fall      = 0.66   from (0:inf);  // EN switch level falling, V
    parameter real en_width     = 0.2e-3 from (0:inf);  // EN transition width, V
    parameter real g_off        = 1e-10  from [0:inf);  // output leakage off, to each rail, S

    // Output current limit
    parameter real limit_source = 3e-3   from (0:inf);  // largest current sourced into OUT, A
    parameter real limit_sink   = 3e-3   from (0:inf);  // largest current sunk from OUT, A

    // Miller capacitance of the first stage, normalised
    localparam real cc = 1e-12;

    // Time constant of the first stage's reset while off
    localparam real reset_time = 10e-9;

    // Time constant of the EN receiver's latch
    localparam real latch_time = 1e-9;

    // Sharpness of the output current limit
    localparam real limit_knee = 4;

    real supply, middle, x, gbw, gm, r1, alive, drive_current, limit, half, knee, room, share;
    real drive, current, sourced, ceiling;
    real level, asked, lag, on;

    analog begin

        // EN receiver: the latch state L = V(latch) moves the switch level
        // from en_rise (L = 0) to en_fall (L = 1), so EN passing slowly
        // switches the amplifier once each way
        level = en_rise - (en_rise - en_fall)*V(latch);
        asked = 0.5*(1 + tanh((V(EN, VSS) - level)/en_width));
        I(latch) <+ V(latch) - asked + latch_time*ddt(V(latch));

        // Enable state A = V(awake), 0 off and 1 on, a first-order lag of
        // the latch: tau dA/dt = L - A. tau is each delay over ln 2, so the
        // drive is half on en_delay after EN rises and half off off_delay
        // after it falls.
        lag = V(awake) < V(latch) ? en_delay/ln(2) : off_delay/ln(2);
        I(awake) <+ V(awake) - V(latch) + lag*ddt(V(awake));
        on = 0.5*(1 + tanh((V(awake) - 0.5)/0.02));

        // Common mode as a share of the supply, held inside the rails
        supply = max(V(VDD, VSS), 1e-3);
        middle = supply/2;
        x = min(max((V(INP, VSS) + V(INN, VSS))/2/supply, 0.0), 1.0);

        // gm against common mode
        gbw = gbw00*`HAT(0)  + gbw01*`HAT(1)  + gbw02*`HAT(2)  + gbw03*`HAT(3)
            + gbw04*`HAT(4)  + gbw05*`HAT(5)  + gbw06*`HAT(6)  + gbw07*`HAT(7)
            + gbw08*`HAT(8)  + gbw09*`HAT(9)  + gbw10*`HAT(10) + gbw11*`HAT(11)
            + gbw12*`HAT(12) + gbw13*`HAT(13) + gbw14*`HAT(14) + gbw15*`HAT(15)
            + gbw16*`HAT(16) + gbw17*`HAT(17) + gbw18*`HAT(18) + gbw19*`HAT(19)
            + gbw20*`HAT(20);

        // No gain below the supply at which both pairs still conduct, so a
        // card fitted at any corner serves the whole supply range above it
        alive = 0.5*(1 + tanh((supply - vdd_overlap)/0.01));
        gm = `M_TWO_PI*gbw*cc*alive*on;

        // Input current into the Miller capacitance, saturating at the slew
        // current of each direction
        drive_current = gm*V(INP, INN);
        limit = drive_current >= 0 ? slew_rise*cc : slew_fall*cc;
        drive_current = limit*tanh(drive_current/limit);

        // DC gain against output level, (1 - |u|^n)^(1 + 1/n) with u the share
        // of the room to the rail, floored smoothly beyond the rail
        if (V(first) >= 0)
            half = max(middle - gap_high, 1e-3);
        else
            half = max(middle - gap_low, 1e-3);
        knee = V(first) >= 0 ? knee_high : knee_low;
        room = 1 - pow(abs(V(first))/half, knee);
        room = (room + sqrt(room*room + 1e-8))/2;
        share = pow(room, (knee + 1)/knee) + 1e-7;

        // First stage: the load r1/share falls as the output nears a rail,
        // so the DC gain falls there while the gain-bandwidth holds
        r1 = pow(10, gain_db/20)/(`M_TWO_PI*gbw10*cc);
        I(first) <+ -drive_current + V(first)/(r1*share) + cc*ddt(V(first));

        // Off, the first stage is held at mid-supply, so the loop restarts
        // from the output level that the load sets
        I(first) <+ (1 - on)*cc/reset_time*V(first);

        // Non-dominant pole pair and zero:
        // V(second)(1 + s/(q w2) + s^2/w2^2) = V(first)(1 + s/wz),
        // with V(slope) = dV(second)/dt / w2
        I(slope)  <+ V(slope) - ddt(V(second))/(`M_TWO_PI*fp2);
        I(second) <+ V(second) + V(slope)/qp2 + ddt(V(slope))/(`M_TWO_PI*fp2)
                   - V(first) - ddt(V(first))/(`M_TWO_PI*fz);

        // Output through rout, driven so that the fitted load sees V(second)
        // exactly. The pair then holds the whole fitted response, and another
        // load shifts it by the divider of rout and that load.
        drive = middle + V(second)*(1 + rout/load_r) + rout*load_c*ddt(V(second));
        current = (drive - V(OUT, VSS))/rout;

        // Output current limit, i/(1 + |i/limit|^n)^(1/n) for each direction
        ceiling = current >= 0 ? limit_source : limit_sink;
        current = current/pow(1 + pow(abs(current)/ceiling, limit_knee), 1/limit_knee);

        // Sourced current comes from VDD and sunk current goes to VSS
        sourced = (current + sqrt(current*current + 1e-18))/2;
        I(VDD, OUT) <+ on*sourced;
        I(OUT, VSS) <+ on*(sourced - current);

        // Off, the output only leaks to the rails
        I(VDD, OUT) <+ (1 - on)*g_off*V(VDD, OUT);
        I(OUT, VSS) <+ (1 - on)*g_off*V(OUT, VSS);

        // Quiescent current, on and off
        I(VDD, VSS) <+ on*idd + (1 - on)*idd_off;
    end
endmodule
