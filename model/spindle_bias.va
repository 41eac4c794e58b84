// ----------------------------------------------------------------------------
// spindle_bias.va   behavioural model of the bias IP
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module spindle_bias(vdd, vss, lp, pd, out0, out1, out2, out3, out4, out5, out6, out7);
    inout vdd, vss, lp, pd, out0, out1, out2, out3, out4, out5, out6, out7;
    electrical vdd, vss, lp, pd, out0, out1, out2, out3, out4, out5, out6, out7;
    electrical wake_full, wake_low;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // core: Vgs1(T) across R(T) = rppd(T) + rhigh(T)
    parameter real tnom                 = 27.0;
    parameter real vgs1                 = 1.05     from (0:inf);
    parameter real vgs1_tc1             = -1.0e-4;
    parameter real vgs1_tc2             = 0.0;
    parameter real vgs1_tc3             = 0.0;
    parameter real rppd                 = 94.0e3   from [0:inf);
    parameter real rppd_tc1             = 0.0;
    parameter real rppd_tc2             = 0.0;
    parameter real rhigh                = 12.0e3   from [0:inf);
    parameter real rhigh_tc1            = 0.0;
    parameter real rhigh_tc2            = 0.0;
    parameter real mirror               = 1.0      from (0:inf);
    parameter real vdd_nom              = 3.3;
    parameter real supply_coeff         = 0.0;

    // ranges and the lp decode
    parameter real gain_full            = 1.0      from (0:inf);
    parameter real gain_low             = 0.1      from (0:inf);
    parameter real lp_trip              = 0.48     from (0:1);
    parameter real lp_width             = 1.0e-3   from (0:inf);
    parameter real lp_pull              = 0.026    from [0:inf);
    parameter real lp_pull_v            = 0.24     from (0:inf);

    // output: knee, conductance and impact ionisation
    parameter real knee_v               = 0.12     from (0:inf);
    parameter real knee_n               = 1.0      from (0:inf);
    parameter real knee_v_low           = 0.12     from (0:inf);
    parameter real knee_n_low           = 1.0      from (0:inf);
    parameter real out_ref              = 1.65;
    parameter real out_slope            = 0.0;
    parameter real out_slope_low        = 0.0;
    parameter real ion_onset            = 0.8;
    parameter real ion_gain             = 0.0      from [0:inf);
    parameter real ion_field            = 17.0     from (0:inf);

    // output shield: threshold with its body effect, overdrive each range
    parameter real shield_vt            = 1.1;
    parameter real shield_body          = 0.0;
    parameter real shield_overdrive     = 0.25     from (0:inf);
    parameter real shield_overdrive_low = 0.08     from (0:inf);

    // off current of the nine switched cascodes, low-power range
    parameter real off_current          = 0.0      from [0:inf);
    parameter real off_tc               = 0.0;

    // Supply current and power-up. vdd_on is not fitted: it only fades the
    // core out well below the 3.0 V end of the supply range.
    parameter real quiescent            = 5.2      from [0:inf);
    parameter real vdd_on               = 2.0;
    parameter real vdd_on_width         = 0.1      from (0:inf);

    // Power-down and wake-up. The pd decode is centred between the
    // trigger's two levels and is not fitted, so the trigger's hysteresis
    // is not modelled. wake_onset is not fitted either: a sink conducts from
    // about three quarters of its gate line's running level, 200 mV of
    // overdrive on about 0.8 V.
    parameter real pd_trip              = 0.5      from (0:1);
    parameter real pd_width             = 0.05     from (0:inf);
    parameter real down_current         = 2.0e-9   from [0:inf);
    parameter real wake_tau_full        = 0.7e-6   from (0:inf);
    parameter real wake_tau_low         = 0.6e-6   from (0:inf);
    parameter real wake_onset           = 0.75     from [0:1);

    // ------------------------------------------------------------------------
    // Output characteristic, relative to the current at out_ref
    // ------------------------------------------------------------------------

    // Top of the cascode stack below the shield, whose gate is on vdd. The
    // shield's drain pinches off at vdd less its threshold (pinch). By the
    // square law at a fixed current, (pinch - stack)^2 - (pinch - v)^2 is
    // the overdrive squared in triode, and stack = pinch - overdrive once
    // saturated.
    analog function real stack;
        input v, pinch, overdrive;
        real v, pinch, overdrive, triode;
        begin
            triode = max(pinch - v, 0.0);
            stack = pinch - sqrt(overdrive * overdrive + triode * triode);
        end
    endfunction

    // The knee follows the output. The slope and the impact ionisation
    // come from the cascodes, so they follow the top of the stack.
    analog function real compliance;
        input v, pinch, overdrive, knee_v, knee_n, out_ref, out_slope, ion_onset, ion_gain, ion_field;
        real v, pinch, overdrive, knee_v, knee_n, out_ref, out_slope, ion_onset, ion_gain, ion_field;
        real magnitude, knee, top, over, ionisation;
        begin
            // odd in v, so the sink reverses smoothly below vss
            magnitude = abs(v) / knee_v + 1.0e-12;
            knee = pow(tanh(pow(magnitude, knee_n)), 1.0 / knee_n);
            if (v < 0.0)
                knee = -knee;

            top = stack(v, pinch, overdrive);
            over = top - ion_onset;
            ionisation = 0.0;
            if (over > 1.0e-3)
                ionisation = ion_gain * over * exp(-ion_field / over);

            compliance = knee * (1.0 + out_slope * (top - out_ref) + ionisation);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Sink conduction against its gate line, 0 to 1
    // ------------------------------------------------------------------------

    // Square law above the onset, with the corner rounded over 1e-3 so that
    // the derivative stays continuous. It is exactly 1 at a settled line.
    analog function real conduction;
        input line, onset;
        real line, onset, drive, rounded, top;
        begin
            drive = (line - onset) / (1.0 - onset);
            rounded = 0.5 * (drive + sqrt(drive * drive + 1.0e-6));
            top = 0.5 * (1.0 + sqrt(1.0 + 1.0e-6));
            conduction = (rounded / top) * (rounded / top);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Currents
    // ------------------------------------------------------------------------

    real dt, vgs, resistance, supply, powered, core, low, gain, slope, unit;
    real knee_v_range, knee_n_range, pinch, overdrive, down, running, awake, leakage;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;

        vgs = vgs1 * (1.0 + vgs1_tc1 * dt + vgs1_tc2 * dt * dt + vgs1_tc3 * dt * dt * dt);
        resistance = rppd  * (1.0 + rppd_tc1  * dt + rppd_tc2  * dt * dt)
                   + rhigh * (1.0 + rhigh_tc1 * dt + rhigh_tc2 * dt * dt);

        supply = V(vdd, vss);
        powered = 0.5 * (1.0 + tanh((supply - vdd_on) / vdd_on_width));
        core = mirror * vgs / resistance * (1.0 + supply_coeff * (supply - vdd_nom)) * powered;

        low = 0.5 * (1.0 + tanh((V(lp, vss) - lp_trip * supply) / lp_width));
        gain = gain_full + (gain_low - gain_full) * low;
        slope = out_slope + (out_slope_low - out_slope) * low;
        knee_v_range = knee_v + (knee_v_low - knee_v) * low;
        knee_n_range = knee_n + (knee_n_low - knee_n) * low;

        // shield
        pinch = supply - shield_vt - shield_body * (supply - vdd_nom);
        overdrive = shield_overdrive + (shield_overdrive_low - shield_overdrive) * low;

        // power-down decode
        down = 0.5 * (1.0 + tanh((V(pd, vss) - pd_trip * supply) / pd_width));
        running = 1.0 - down;

        // Wake-up lags, 1 V when settled. Each range has one first-order
        // line: the switched cascode line behind its rhigh filter at full
        // rate, the bank gate line at low power. The sinks follow their line
        // by a square law above the onset, which gives the dead time after
        // the edge. The lines also fall with the same lag in power-down.
        I(wake_full) <+ V(wake_full) - running;
        I(wake_full) <+ ddt(wake_tau_full * V(wake_full));
        I(wake_low)  <+ V(wake_low) - running;
        I(wake_low)  <+ ddt(wake_tau_low * V(wake_low));
        awake = (1.0 - low) * conduction(V(wake_full), wake_onset) + low * conduction(V(wake_low), wake_onset);
        unit = core * gain * running * awake;

        // In the low-power range the switched cascodes are off but still
        // leak, about 0.5 nA an output at fast_hot and 125 C. The leakage
        // does not scale with the core current.
        leakage = off_current * exp(off_tc * dt) * low * running;

        I(vdd, vss) <+ quiescent * core * running + down_current * down;
        I(lp, vss)  <+ lp_pull * core * running * tanh(V(lp, vss) / lp_pull_v);

        I(out0, vss) <+ (unit + leakage) * compliance(V(out0, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out1, vss) <+ (unit + leakage) * compliance(V(out1, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out2, vss) <+ (unit + leakage) * compliance(V(out2, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out3, vss) <+ (unit + leakage) * compliance(V(out3, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out4, vss) <+ (unit + leakage) * compliance(V(out4, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out5, vss) <+ (unit + leakage) * compliance(V(out5, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out6, vss) <+ (unit + leakage) * compliance(V(out6, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out7, vss) <+ (unit + leakage) * compliance(V(out7, vss), pinch, overdrive, knee_v_range, knee_n_range, out_ref, slope, ion_onset, ion_gain, ion_field);
    end

endmodule
