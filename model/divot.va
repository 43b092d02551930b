// Divot 500 mV reference, behavioural model fitted to block runs at one corner
`include "disciplines.vams"
`include "constants.vams"

module divot_model(vdd, vss, trim0, trim1, trim2, trim3, trim4, trim_sink,
                   trim_slope0, trim_slope1, trim_slope2, trim_slope3, vref);
    inout vdd, vss, trim0, trim1, trim2, trim3, trim4, trim_sink, trim_slope0, trim_slope1, trim_slope2,
          trim_slope3, vref;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, trim_sink, trim_slope0, trim_slope1, trim_slope2,
               trim_slope3, vref;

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

    // R1 of rhigh and rppd in series
    parameter real r1_rhigh = 360e3 from (0:inf);
    parameter real r1_rhigh_tc1 = 0.0;
    parameter real r1_rhigh_tc2 = 0.0;
    parameter real r1_rppd = 14e3 from [0:inf);
    parameter real r1_rppd_tc1 = 0.0;
    parameter real r1_rppd_tc2 = 0.0;

    // R2: main units, then the slope string's short units down to the closed switch
    parameter real r2_main = 3.4e6 from (0:inf);
    parameter real r2_main_tc1 = 0.0;
    parameter real r2_main_tc2 = 0.0;
    parameter real r2_short = 20e3 from [0:inf);
    parameter real r2_short_tc1 = 0.0;
    parameter real r2_short_tc2 = 0.0;
    parameter real r2_switch = 1e3 from [0:inf);
    parameter real r2_switch_tc1 = 0.0;
    parameter real r2_switch_tc2 = 0.0;
    parameter integer slope_taps = 16 from [2:inf);

    // open slope switch: L exp(dibl V) (1 - exp(-V/Vt)) at V on its tap
    parameter real switch_leakage = 0.0 from [0:inf);
    parameter real switch_leakage_tc1 = 0.0;
    parameter real switch_leakage_tc2 = 0.0;
    parameter real switch_leakage_tc3 = 0.0;
    parameter real switch_dibl = 0.0;
    parameter real switch_dibl_tc1 = 0.0;
    parameter real switch_dibl_tc2 = 0.0;

    // ladder unit, and the leakage into the taps as a current into the ladder at the middle code
    parameter real ladder_unit = 8.3e3 from (0:inf);
    parameter real ladder_unit_tc1 = 0.0;
    parameter real ladder_unit_tc2 = 0.0;
    parameter real ladder_unit_supply = 0.0;
    parameter real ladder_unit_supply_tc1 = 0.0;
    parameter real ladder_base = 184;
    parameter real ladder_window = 10;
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

    real t, dt, vt, supply, high;
    real r1, r2, main, short, switch, series, unit;
    real leakage_scale, dibl, string_current, tap_voltage, passed;
    real emission_t, offset, startup, q1, q2, dvbe, vbe, core_current;
    integer pass, round, slope, k;
    real ratio, copy;
    real code, leakage, tap;
    real sink, buffer;

    analog begin
        t = $temperature;
        dt = t - nominal_temperature;
        vt = `P_K * t / `P_Q;
        supply = V(vdd, vss) - nominal_supply;
        high = 0.5 * V(vdd, vss);

        // resistors
        r1 = r1_rhigh * (1 + r1_rhigh_tc1 * dt + r1_rhigh_tc2 * dt * dt)
           + r1_rppd * (1 + r1_rppd_tc1 * dt + r1_rppd_tc2 * dt * dt);
        main = r2_main * (1 + r2_main_tc1 * dt + r2_main_tc2 * dt * dt);
        short = r2_short * (1 + r2_short_tc1 * dt + r2_short_tc2 * dt * dt);
        switch = r2_switch * (1 + r2_switch_tc1 * dt + r2_switch_tc2 * dt * dt);
        unit = ladder_unit * (1 + ladder_unit_tc1 * dt + ladder_unit_tc2 * dt * dt
                              + (ladder_unit_supply + ladder_unit_supply_tc1 * dt) * supply);

        // va at vb + offset, and the start-up drawing from vb
        offset = amplifier_offset + amplifier_offset_tc1 * dt + amplifier_offset_tc2 * dt * dt
               + (amplifier_offset_supply + amplifier_offset_supply_tc1 * dt) * supply;
        startup = startup_leakage * exp(startup_leakage_tc1 * dt + startup_leakage_tc2 * dt * dt
                                        + startup_leakage_tc3 * dt * dt * dt);

        // slope code, and the open switches' leakage
        slope = (V(trim_slope0, vss) > high ? 1 : 0) + (V(trim_slope1, vss) > high ? 2 : 0)
              + (V(trim_slope2, vss) > high ? 4 : 0) + (V(trim_slope3, vss) > high ? 8 : 0);
        leakage_scale = switch_leakage * exp(switch_leakage_tc1 * dt + switch_leakage_tc2 * dt * dt
                                             + switch_leakage_tc3 * dt * dt * dt);
        dibl = switch_dibl + switch_dibl_tc1 * dt + switch_dibl_tc2 * dt * dt;
        series = main + slope * short + switch;
        r2 = series;

        // Bipolar pair. Both branches carry the same current, so Q1 carries the start-up's draw
        // and offset/R2 beside Q2's, and R1 I_Q2 = dVBE - offset. A few passes settle the split.
        // R2 is then taken as VBE over its current, and the pair solved again with it.
        emission_t = emission + emission_tc1 * dt + emission_tc2 * dt * dt + emission_tc3 * dt * dt * dt;
        q2 = (emission_t * vt * ln(density_ratio) - offset) / r1;
        for (round = 0; round < 2; round = round + 1) begin
            for (pass = 0; pass < 4; pass = pass + 1) begin
                q1 = q2 + startup - offset / r2;
                dvbe = emission_t * vt * ln(density_ratio * q1 / q2);
                q2 = (dvbe - offset) / r1;
            end
            q1 = q2 + startup - offset / r2;
            vbe = vbe_gap - (vbe_gap - vbe_nominal) * t / nominal_temperature
                - vbe_eta * vt * ln(t / nominal_temperature) + vbe_tc2 * dt * dt
                + (vbe_slope + vbe_slope_tc1 * dt + vbe_slope_tc2 * dt * dt) * vt * ln(q1 / vbe_current);

            // R2's current with VBE across it. The open switches between tap 0 and the closed
            // one draw current from the string, so the current is found by walking down the taps
            // and correcting it by the voltage left over at the closed switch.
            string_current = vbe / series;
            for (pass = 0; pass < 8; pass = pass + 1) begin
                tap_voltage = vbe - string_current * main;
                passed = string_current;
                for (k = 0; k < slope; k = k + 1) begin
                    passed = passed - leakage_scale * exp(dibl * tap_voltage) * (1 - exp(-tap_voltage / vt));
                    tap_voltage = tap_voltage - short * passed;
                end
                // the taps beyond the closed switch sit at its voltage
                passed = passed - (slope_taps - 1 - slope)
                                  * leakage_scale * exp(dibl * tap_voltage) * (1 - exp(-tap_voltage / vt));
                string_current = string_current + (tap_voltage - switch * passed) / series;
            end
            r2 = vbe / string_current;
        end

        // core branch current, I = (dVBE - offset)/R1 + R2's current at VBE + start-up
        core_current = q1 + string_current;

        // Output copy. The ratio moves with the ladder top over va, and the top is the copy
        // times the whole ladder, so the copy is solved in closed form.
        ratio = mirror_ratio * (1 + mirror_ratio_tc1 * dt + mirror_ratio_tc2 * dt * dt)
              + (mirror_ratio_supply + mirror_ratio_supply_tc1 * dt) * supply;
        copy = core_current * (ratio - mirror_ratio_drain * vbe)
             / (1 - mirror_ratio_drain * core_current * ladder_units * unit);

        // ladder tap, ten units lower in the sink window
        code = (V(trim0, vss) > high ? 1 : 0) + (V(trim1, vss) > high ? 2 : 0) + (V(trim2, vss) > high ? 4 : 0)
             + (V(trim3, vss) > high ? 8 : 0) + (V(trim4, vss) > high ? 16 : 0)
             - (V(trim_sink, vss) > high ? ladder_window : 0);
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
