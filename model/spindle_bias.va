// ----------------------------------------------------------------------------
// spindle_bias.va   behavioural model of the bias IP
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module spindle_bias(vdd, vss, lp, out0, out1, out2, out3, out4, out5, out6, out7);
    inout vdd, vss, lp, out0, out1, out2, out3, out4, out5, out6, out7;
    electrical vdd, vss, lp, out0, out1, out2, out3, out4, out5, out6, out7;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // core: Vgs1(T) across R(T) = rppd(T) + rhigh(T)
    parameter real tnom          = 27.0;
    parameter real vgs1          = 1.05     from (0:inf);
    parameter real vgs1_tc1      = -1.0e-4;
    parameter real vgs1_tc2      = 0.0;
    parameter real vgs1_tc3      = 0.0;
    parameter real rppd          = 94.0e3   from [0:inf);
    parameter real rppd_tc1      = 0.0;
    parameter real rppd_tc2      = 0.0;
    parameter real rhigh         = 12.0e3   from [0:inf);
    parameter real rhigh_tc1     = 0.0;
    parameter real rhigh_tc2     = 0.0;
    parameter real mirror        = 1.0      from (0:inf);
    parameter real vdd_nom       = 3.3;
    parameter real supply_coeff  = 0.0;

    // ranges and the lp decode
    parameter real gain_full     = 1.0      from (0:inf);
    parameter real gain_low      = 0.1      from (0:inf);
    parameter real lp_trip       = 0.48     from (0:1);
    parameter real lp_width      = 1.0e-3   from (0:inf);
    parameter real lp_pull       = 0.026    from [0:inf);
    parameter real lp_pull_v     = 0.24     from (0:inf);

    // output: knee, conductance and impact ionisation
    parameter real knee_v        = 0.12     from (0:inf);
    parameter real knee_n        = 1.0      from (0:inf);
    parameter real out_ref       = 1.65;
    parameter real out_slope     = 0.0;
    parameter real out_slope_low = 0.0;
    parameter real ion_onset     = 0.8;
    parameter real ion_gain      = 0.0      from [0:inf);
    parameter real ion_field     = 17.0     from (0:inf);

    // Supply current and power-up. vdd_on is not fitted: it only fades the
    // core out well below the 3.0 V end of the supply range.
    parameter real quiescent     = 5.2      from [0:inf);
    parameter real vdd_on        = 2.0;
    parameter real vdd_on_width  = 0.1      from (0:inf);

    // ------------------------------------------------------------------------
    // Output characteristic, relative to the current at out_ref
    // ------------------------------------------------------------------------

    analog function real compliance;
        input v, knee_v, knee_n, out_ref, out_slope, ion_onset, ion_gain, ion_field;
        real v, knee_v, knee_n, out_ref, out_slope, ion_onset, ion_gain, ion_field;
        real magnitude, knee, over, ionisation;
        begin
            // odd in v, so the sink reverses smoothly below vss
            magnitude = abs(v) / knee_v + 1.0e-12;
            knee = pow(tanh(pow(magnitude, knee_n)), 1.0 / knee_n);
            if (v < 0.0)
                knee = -knee;

            over = v - ion_onset;
            ionisation = 0.0;
            if (over > 1.0e-3)
                ionisation = ion_gain * over * exp(-ion_field / over);

            compliance = knee * (1.0 + out_slope * (v - out_ref) + ionisation);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Currents
    // ------------------------------------------------------------------------

    real dt, vgs, resistance, supply, powered, core, low, gain, slope, unit;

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
        unit = core * gain;

        I(vdd, vss) <+ quiescent * core;
        I(lp, vss)  <+ lp_pull * core * tanh(V(lp, vss) / lp_pull_v);

        I(out0, vss) <+ unit * compliance(V(out0, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out1, vss) <+ unit * compliance(V(out1, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out2, vss) <+ unit * compliance(V(out2, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out3, vss) <+ unit * compliance(V(out3, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out4, vss) <+ unit * compliance(V(out4, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out5, vss) <+ unit * compliance(V(out5, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out6, vss) <+ unit * compliance(V(out6, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
        I(out7, vss) <+ unit * compliance(V(out7, vss), knee_v, knee_n, out_ref, slope, ion_onset, ion_gain, ion_field);
    end

endmodule
