// Megref behavioural model

`include "constants.vams"
`include "disciplines.vams"

module megref(vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, pd, isrc0, isrc1, isnk0, isnk1);
    inout vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, pd, isrc0, isrc1, isnk0, isnk1;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, pd, isrc0, isrc1, isnk0, isnk1;

    // design constants, never fitted
    parameter real ratio = 7 from (1:inf);
    parameter real fixed_units = 74 from (0:inf);
    parameter real trim_units = 63 from (0:inf);
    parameter real tref = 27;
    parameter real veb_current = 1e-6 from (0:inf);
    parameter real inom = 2e-6 from (0:inf);
    parameter real vout_ref = 0.9;
    parameter real trim_width = 0.02 from (0:inf);
    parameter real headroom = 0.05 from (0:inf);
    parameter real vdd_on = 1.2;
    parameter real vdd_width = 0.05 from (0:inf);

    // Defaults below are the typical corner's fit and do not track ss_cold or ff_hot. No card for
    // another corner ships with the model: simulate every other corner with the card that the
    // model bench fits and writes for it (model_params.spice in its run folder).

    // unit pnp, VEB at veb_current
    parameter real veb_ref = 0.6796;
    parameter real veb_gap = 1.109;
    parameter real veb_xti = 5.64;
    parameter real veb_ideality = 1.0125 from (0:inf);

    // resistor units
    parameter real r1_unit = 467.8 from (0:inf);
    parameter real r1_tc1 = 3.83e-4;
    parameter real r1_tc2 = 9.2e-7;
    parameter real r2_unit = 6710 from (0:inf);
    parameter real r2_tc1 = 4.76e-4;
    parameter real r2_tc2 = 1.15e-6;

    // switches in series with each R2
    parameter real switch_r = 1730 from [0:inf);
    parameter real switch_tc1 = 2.09e-3;
    parameter real switch_tc2 = 6.2e-6;

    // OTA offset, sense tap less node a, in volts
    parameter real offset = -0.19e-3;
    parameter real offset_tc1 = -0.75e-6;
    parameter real offset_tc2 = 0;
    parameter real offset_slope = -0.125e-3;

    // reference copy against branch B
    parameter real mirror = 1.0005 from (0:inf);
    parameter real mirror_tc1 = -2.2e-5;
    parameter real mirror_tc2 = 7e-8;
    parameter real mirror_slope = 2.8e-4;

    // distribution, each output against the reference copy
    parameter real src0 = 5.0047 from (0:inf);
    parameter real src0_tc1 = 4.9e-6;
    parameter real src0_tc2 = -1.1e-8;
    parameter real src0_slope = 1.81e-3;
    parameter real src0_gout = 1.56e-3;
    parameter real src1 = 5.0047 from (0:inf);
    parameter real src1_tc1 = 4.9e-6;
    parameter real src1_tc2 = -1.1e-8;
    parameter real src1_slope = 1.81e-3;
    parameter real src1_gout = 1.56e-3;
    parameter real snk0 = 5.0071 from (0:inf);
    parameter real snk0_tc1 = -2.5e-6;
    parameter real snk0_tc2 = 1.7e-8;
    parameter real snk0_slope = 2.82e-3;
    parameter real snk0_gout = 1.05e-3;
    parameter real snk1 = 5.0071 from (0:inf);
    parameter real snk1_tc1 = -2.5e-6;
    parameter real snk1_tc2 = 1.7e-8;
    parameter real snk1_slope = 2.82e-3;
    parameter real snk1_gout = 1.05e-3;

    // supply current, outputs excluded
    parameter real supply_gain = 9.08 from [0:inf);
    parameter real supply_gain_tc1 = -1.9e-4;
    parameter real supply_gain_tc2 = -4.6e-7;
    parameter real supply_bend = 0.189;
    parameter real supply_idle = 1.54e-6;
    parameter real supply_idle_tc1 = 1.39e-3;
    parameter real supply_idle_tc2 = 4.7e-6;

    real temp, dt, tau, vt, half, code, unit_count, r1, r2;
    real ptat, veb, branch_current, tap_offset, reference_current, awake, on;
    real v_src0, v_src1, v_snk0, v_snk1;
    integer step;

    analog function real bit;
        input level, half, width;
        real level, half, width;
        bit = 0.5 * (1 + tanh((level - half) / width));
    endfunction

    // smooth turn-off as an output runs out of headroom
    analog function real room;
        input volts, width;
        real volts, width;
        room = tanh(0.5 * (volts + sqrt(volts * volts + 1e-6)) / width);
    endfunction

    analog function real quadratic;
        input dt, tc1, tc2;
        real dt, tc1, tc2;
        quadratic = 1 + tc1 * dt + tc2 * dt * dt;
    endfunction

    analog function real unit_veb;
        input current, tau, vt, veb_ref, veb_gap, veb_xti, veb_ideality, veb_current;
        real current, tau, vt, veb_ref, veb_gap, veb_xti, veb_ideality, veb_current;
        unit_veb = veb_ref * tau + veb_gap * (1 - tau) - veb_xti * vt * ln(tau)
                 + veb_ideality * vt * ln(max(current, 1e-15) / veb_current);
    endfunction

    analog begin
        temp = $temperature;
        dt = temp - `P_CELSIUS0 - tref;
        tau = temp / (tref + `P_CELSIUS0);
        vt = `P_K * temp / `P_Q;

        // trim code from the pins, against vdd/2
        half = 0.5 * V(vdd, vss);
        code = bit(V(trim0, vss), half, trim_width) + 2 * bit(V(trim1, vss), half, trim_width)
             + 4 * bit(V(trim2, vss), half, trim_width) + 8 * bit(V(trim3, vss), half, trim_width)
             + 16 * bit(V(trim4, vss), half, trim_width) + 32 * bit(V(trim5, vss), half, trim_width);
        unit_count = fixed_units + trim_units - code;

        // R1 below the sense tap, and each R2 with its switches
        r1 = unit_count * r1_unit * quadratic(dt, r1_tc1, r1_tc2);
        r2 = unit_count * r2_unit * quadratic(dt, r2_tc1, r2_tc2) + switch_r * quadratic(dt, switch_tc1, switch_tc2);

        // PTAT part: the OTA holds the tap at node a plus its offset, so R1 carries
        // n VT ln(ratio) plus the offset, with n the unit pnp's own ideality
        ptat = veb_ideality * vt * ln(ratio) / r1;
        for (step = 0; step < 4; step = step + 1) begin
            veb = unit_veb(ptat, tau, vt, veb_ref, veb_gap, veb_xti, veb_ideality, veb_current);
            branch_current = ptat + veb / r2;
            tap_offset = offset + offset_tc1 * dt + offset_tc2 * dt * dt + offset_slope * (branch_current / inom - 1);
            ptat = (veb_ideality * vt * ln(ratio) + tap_offset) / r1;
        end

        // VEB part at Q1's current
        veb = unit_veb(ptat, tau, vt, veb_ref, veb_gap, veb_xti, veb_ideality, veb_current);
        branch_current = ptat + veb / r2;

        // reference copy into the distribution
        reference_current = branch_current * mirror
                          * (quadratic(dt, mirror_tc1, mirror_tc2) + mirror_slope * (branch_current / inom - 1));

        // power-down and supply gates
        // pd gates every current at once, with no wake-up time, because timed events
        // don't simulate correctly once OpenVAF has compiled them.
        awake = 1 - bit(V(pd, vss), half, trim_width);
        on = awake * 0.5 * (1 + tanh((V(vdd, vss) - vdd_on) / vdd_width));

        // outputs
        v_src0 = V(vdd, isrc0);
        v_src1 = V(vdd, isrc1);
        v_snk0 = V(isnk0, vss);
        v_snk1 = V(isnk1, vss);
        I(vdd, isrc0) <+ on * reference_current * src0
                         * (quadratic(dt, src0_tc1, src0_tc2) + src0_slope * (reference_current / inom - 1))
                         * (1 + src0_gout * (v_src0 - vout_ref)) * room(v_src0, headroom);
        I(vdd, isrc1) <+ on * reference_current * src1
                         * (quadratic(dt, src1_tc1, src1_tc2) + src1_slope * (reference_current / inom - 1))
                         * (1 + src1_gout * (v_src1 - vout_ref)) * room(v_src1, headroom);
        I(isnk0, vss) <+ on * reference_current * snk0
                         * (quadratic(dt, snk0_tc1, snk0_tc2) + snk0_slope * (reference_current / inom - 1))
                         * (1 + snk0_gout * (v_snk0 - vout_ref)) * room(v_snk0, headroom);
        I(isnk1, vss) <+ on * reference_current * snk1
                         * (quadratic(dt, snk1_tc1, snk1_tc2) + snk1_slope * (reference_current / inom - 1))
                         * (1 + snk1_gout * (v_snk1 - vout_ref)) * room(v_snk1, headroom);

        // supply current, outputs excluded
        I(vdd, vss) <+ on * (supply_gain * quadratic(dt, supply_gain_tc1, supply_gain_tc2) * branch_current
                             + supply_bend * branch_current * branch_current / inom
                             + supply_idle * quadratic(dt, supply_idle_tc1, supply_idle_tc2));
    end
endmodule
