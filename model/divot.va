// Divot 500 mV reference, behavioural model fitted to block runs at one corner
`include "disciplines.vams"
`include "constants.vams"

module divot_model(vdd, vss, trim0, trim1, trim2, trim3, trim4, vref);
    inout vdd, vss, trim0, trim1, trim2, trim3, trim4, vref;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, vref;

    // corner of the block runs
    parameter real nominal_temperature = 300.15 from (0:inf);
    parameter real nominal_supply = 1.2 from (0:inf);

    // Q1's VBE at a fixed current, the unit's emission coefficient about it, and the pair's
    parameter real vbe_gap = 1.0;
    parameter real vbe_nominal = 0.53;
    parameter real vbe_eta = 1.8;
    parameter real vbe_tc2 = 0.0;
    parameter real vbe_current = 0.14e-6 from (0:inf);
    parameter real vbe_slope = 1.02 from (0:inf);
    parameter real vbe_slope_tc1 = 0.0;
    parameter real vbe_slope_tc2 = 0.0;
    parameter real density_ratio = 8.0 from (1:inf);
    parameter real emission = 1.02 from (0:inf);
    parameter real emission_tc1 = 0.0;
    parameter real emission_tc2 = 0.0;
    parameter real emission_tc3 = 0.0;

    // R1 of rhigh and rppd in series, R2 of rhigh
    parameter real r1_rhigh = 360e3 from (0:inf);
    parameter real r1_rhigh_tc1 = 0.0;
    parameter real r1_rhigh_tc2 = 0.0;
    parameter real r1_rppd = 14e3 from [0:inf);
    parameter real r1_rppd_tc1 = 0.0;
    parameter real r1_rppd_tc2 = 0.0;
    parameter real r2_rhigh = 3.5e6 from (0:inf);
    parameter real r2_rhigh_tc1 = 0.0;
    parameter real r2_rhigh_tc2 = 0.0;

    // ladder unit, and the leakage into the taps as a current into the ladder at the middle code
    parameter real ladder_unit = 8.3e3 from (0:inf);
    parameter real ladder_unit_tc1 = 0.0;
    parameter real ladder_unit_tc2 = 0.0;
    parameter real ladder_unit_supply = 0.0;
    parameter real ladder_unit_supply_tc1 = 0.0;
    parameter real ladder_base = 184;
    parameter real ladder_units = 215;
    parameter real ladder_leakage = 0.0 from [0:inf);
    parameter real ladder_leakage_tc1 = 0.0;
    parameter real ladder_leakage_tc2 = 0.0;
    parameter real ladder_leakage_tc3 = 0.0;
    parameter real ladder_leakage_supply = 0.0;
    parameter real ladder_leakage_supply_tc1 = 0.0;

    // error amplifier offset, va - vb
    parameter real amplifier_offset = 0.0;
    parameter real amplifier_offset_tc1 = 0.0;
    parameter real amplifier_offset_tc2 = 0.0;
    parameter real amplifier_offset_supply = 0.0;
    parameter real amplifier_offset_supply_tc1 = 0.0;

    // start-up's draw from vb, beside the core
    parameter real startup_leakage = 0.0 from [0:inf);
    parameter real startup_leakage_tc1 = 0.0;
    parameter real startup_leakage_tc2 = 0.0;
    parameter real startup_leakage_tc3 = 0.0;

    // output copy M_O/M_A, and its change with M_O's drain over M_A's
    parameter real mirror_ratio = 1.0 from (0:inf);
    parameter real mirror_ratio_tc1 = 0.0;
    parameter real mirror_ratio_tc2 = 0.0;
    parameter real mirror_ratio_drain = 0.0;
    parameter real mirror_ratio_supply = 0.0;
    parameter real mirror_ratio_supply_tc1 = 0.0;

    // buffer offset, vref - tap, and its shift with the sink current
    parameter real buffer_offset = 0.0;
    parameter real buffer_offset_tc1 = 0.0;
    parameter real buffer_offset_tc2 = 0.0;
    parameter real buffer_offset_supply = 0.0;
    parameter real buffer_offset_supply_tc1 = 0.0;
    parameter real buffer_sink = 20e3;
    parameter real buffer_sink_tc1 = 0.0;
    parameter real buffer_sink_square = 0.0;

    real t, dt, vt, supply;
    real r1, r2, unit;
    real emission_t, offset, startup, q1, q2, dvbe, vbe, core_current;
    integer pass;
    real ratio, copy;
    real code, leakage, tap;
    real sink, buffer;

    analog begin
        t = $temperature;
        dt = t - nominal_temperature;
        vt = `P_K * t / `P_Q;
        supply = V(vdd, vss) - nominal_supply;

        // resistors
        r1 = r1_rhigh * (1 + r1_rhigh_tc1 * dt + r1_rhigh_tc2 * dt * dt)
           + r1_rppd * (1 + r1_rppd_tc1 * dt + r1_rppd_tc2 * dt * dt);
        r2 = r2_rhigh * (1 + r2_rhigh_tc1 * dt + r2_rhigh_tc2 * dt * dt);
        unit = ladder_unit * (1 + ladder_unit_tc1 * dt + ladder_unit_tc2 * dt * dt
                              + (ladder_unit_supply + ladder_unit_supply_tc1 * dt) * supply);

        // va at vb + offset, and the start-up drawing from vb
        offset = amplifier_offset + amplifier_offset_tc1 * dt + amplifier_offset_tc2 * dt * dt
               + (amplifier_offset_supply + amplifier_offset_supply_tc1 * dt) * supply;
        startup = startup_leakage * exp(startup_leakage_tc1 * dt + startup_leakage_tc2 * dt * dt
                                        + startup_leakage_tc3 * dt * dt * dt);

        // Bipolar pair. Both branches carry the same current, so Q1 carries the start-up's draw
        // and offset/R2 beside Q2's, and R1 I_Q2 = dVBE - offset. A few passes settle the split.
        emission_t = emission + emission_tc1 * dt + emission_tc2 * dt * dt + emission_tc3 * dt * dt * dt;
        q2 = (emission_t * vt * ln(density_ratio) - offset) / r1;
        for (pass = 0; pass < 4; pass = pass + 1) begin
            q1 = q2 + startup - offset / r2;
            dvbe = emission_t * vt * ln(density_ratio * q1 / q2);
            q2 = (dvbe - offset) / r1;
        end
        q1 = q2 + startup - offset / r2;
        vbe = vbe_gap - (vbe_gap - vbe_nominal) * t / nominal_temperature
            - vbe_eta * vt * ln(t / nominal_temperature) + vbe_tc2 * dt * dt
            + (vbe_slope + vbe_slope_tc1 * dt + vbe_slope_tc2 * dt * dt) * vt * ln(q1 / vbe_current);

        // core branch current, I = (dVBE - offset)/R1 + (VBE - offset)/R2 + start-up
        core_current = q1 + vbe / r2;

        // Output copy. The ratio moves with the ladder top over va, and the top is the copy
        // times the whole ladder, so the copy is solved in closed form.
        ratio = mirror_ratio * (1 + mirror_ratio_tc1 * dt + mirror_ratio_tc2 * dt * dt)
              + (mirror_ratio_supply + mirror_ratio_supply_tc1 * dt) * supply;
        copy = core_current * (ratio - mirror_ratio_drain * vbe)
             / (1 - mirror_ratio_drain * core_current * ladder_units * unit);

        // ladder tap
        code = (V(trim0, vss) > 0.5 * V(vdd, vss) ? 1 : 0)
             + (V(trim1, vss) > 0.5 * V(vdd, vss) ? 2 : 0)
             + (V(trim2, vss) > 0.5 * V(vdd, vss) ? 4 : 0)
             + (V(trim3, vss) > 0.5 * V(vdd, vss) ? 8 : 0)
             + (V(trim4, vss) > 0.5 * V(vdd, vss) ? 16 : 0);
        leakage = ladder_leakage * exp(ladder_leakage_tc1 * dt + ladder_leakage_tc2 * dt * dt
                                       + ladder_leakage_tc3 * dt * dt * dt)
                + (ladder_leakage_supply + ladder_leakage_supply_tc1 * dt) * supply;
        tap = (copy + leakage) * unit * (ladder_base + code);

        // buffer
        sink = I(vref, vss);
        buffer = buffer_offset + buffer_offset_tc1 * dt + buffer_offset_tc2 * dt * dt
               + (buffer_offset_supply + buffer_offset_supply_tc1 * dt) * supply
               + sink * buffer_sink * (1 + buffer_sink_tc1 * dt) + buffer_sink_square * sink * sink;
        V(vref, vss) <+ tap + buffer;
    end
endmodule
