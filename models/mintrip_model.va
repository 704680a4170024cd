`include "constants.vams"
`include "disciplines.vams"

module mintrip_model(vhv, vdd, vss, out, drv, rel, keep, run, stb, d5, d4, d3, d2, d1, d0,
                     comp, sn, g, int, vth);
    inout vhv, vdd, vss, out, comp, sn, g, int, vth;
    input drv, rel, keep, run, stb, d5, d4, d3, d2, d1, d0;
    electrical vhv, vdd, vss, out, drv, rel, keep, run, stb, d5, d4, d3, d2, d1, d0;
    electrical comp, sn, g, int, vth;
    electrical held;             // internal: the comparator's held decision, -1 to 1

    // REFERENCE
    parameter real vr_drop    = 0.99     from (0:inf);    // VHV - VR at VHV = 10 V, V
    parameter real vr_slope   = 0.0;                      // change of VHV - VR per volt of VHV, V/V

    // M1, SOURCE OF SN
    parameter real i_spec     = 1.0e-6   from (0:inf);    // M1's specific current, A
    parameter real vt_m1      = 1.1      from (0:inf);    // M1's threshold (source-gate), V
    parameter real n_ut       = 0.05     from (0:inf);    // M1's slope in weak inversion, V per e-fold
    parameter real vsg_min    = 0.3      from [0:inf);    // G clamp: least source-gate voltage, V
    parameter real vsg_max    = 3.0      from (0:inf);    // lowest G the OTA reaches, below VHV, V

    // SN REGULATION LOOP
    parameter real v_off      = 2.0e-3;                   // SN - VR at which the OTA balances, V
    parameter real v_lin      = 0.07     from (0:inf);    // OTA input range (tanh), V
    parameter real sr_floor   = 3.0e4    from [0:inf);    // G rate from the OTA's tail floor, V/s
    parameter real sr_adapt   = 2.5e10   from [0:inf);    // G rate from its adaptive tail, V/s per A of M1
    parameter real k_miller   = 1.0      from [0:inf);    // G step per step of SN through CM, V/V
    parameter real i_sink     = 1.2e-7   from [0:inf);    // sink at full OTA imbalance while KEEP is high, A
    parameter real c_sn       = 1.5e-12  from (0:inf);    // SN capacitance charged through M1, F
    parameter real i_keep     = 4.0e-9   from [0:inf);    // keeper current while KEEP is high, A
    parameter real i_sn_leak  = 0.0;                      // SN leakage to ground, A

    // OUTPUT SWITCHES
    parameter real r_mp       = 5.0e3    from (0:inf);    // MP on-resistance, ohm
    parameter real r_mn       = 5.0e3    from (0:inf);    // MN on-resistance, ohm

    // MIRROR AND INTEGRATOR
    parameter real beta       = 1.5      from (0:inf);    // INT current over M1 current
    parameter real i_int_leak = 0.0;                      // current into INT with M1 off, A
    parameter real g_int_leak = 0.0;                      // INT's leakage conductance, S
    parameter real c_int      = 2.0e-12  from (0:inf);    // INT capacitance at 0 V, F
    parameter real c_int_v    = 0.0;                      // its change per volt of INT, F/V
    parameter real v_ped      = 0.0;                      // INT step as the reset opens, V
    parameter real r_reset    = 1.0e3    from (0:inf);    // reset switch, ohm
    parameter real v_clamp    = 0.4;                      // INT above VDD at which the clamp sinks i_clamp, V
    parameter real i_clamp    = 1.0e-6   from (0:inf);    // the clamp's current at v_clamp, A
    parameter real n_clamp    = 0.05     from (0:inf);    // the clamp's slope, V per e-fold

    // LADDER: VTH = lsb_per_volt (VHV - v_il) (code + n_base)
    parameter real lsb_per_volt = 1.0e-3 from (0:inf);    // one code's step per volt of VHV - v_il, V/V
    parameter real v_il       = 0.5;                      // VHV at which the ladder current vanishes, V
    parameter real n_base     = 10.0;                     // ladder units below code 0

    // COMPARATOR: it decides 1 once INT - VTH exceeds v_os0 + v_os1 VTH
    parameter real v_os0      = 0.0;                      // offset at VTH = 0, V
    parameter real v_os1      = 0.0;                      // offset change per volt of VTH, V/V
    parameter real v_res      = 1.0e-4   from (0:inf);    // decision's resolution, V

    real vdd_level, keep_level, drv_level, vr, vsg, vov, i1, eps, ota, rate, sink, i_mp, load, code, vint,
         decision;

    analog function real level;        // 0 to 1 for a logic input, threshold at vdd/2
        input x, supply;
        real x, supply, u;
        begin
            u = (x - 0.5 * supply) / 0.03;
            if (u > 40.0)
                level = 1.0;
            else if (u < -40.0)
                level = 0.0;
            else
                level = 1.0 / (1.0 + exp(-u));
        end
    endfunction

    analog function real bounded_tanh;   // OpenVAF's tanh gives nan past about 350
        input u;
        real u;
        begin
            if (u > 20.0)
                bounded_tanh = 1.0;
            else if (u < -20.0)
                bounded_tanh = -1.0;
            else
                bounded_tanh = tanh(u);
        end
    endfunction

    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 40.0)
                softplus = u;
            else
                softplus = ln(1.0 + exp(u));
        end
    endfunction

    analog begin
        vdd_level = V(vdd, vss);

        // SN REGULATION
        // M1 from weak to strong inversion (EKV interpolation), driven by the OTA through G
        vr = V(vhv, vss) - vr_drop - vr_slope * (V(vhv, vss) - 10.0);
        vsg = V(vhv, g);
        vov = softplus((vsg - vt_m1) / (2.0 * n_ut));
        i1 = i_spec * vov * vov * bounded_tanh(V(vhv, sn) / 0.1);
        eps = V(sn, vss) - vr - v_off;
        ota = bounded_tanh(eps / v_lin);
        rate = sr_floor + sr_adapt * i1;

        // G: the OTA slews it, CM steps it with SN, and the clamps hold it within its range;
        // a flow of 1 pA per V/s of imbalance
        I(g) <+ -1.0e-12 * (ddt(V(vhv, g)) + rate * ota + k_miller * ddt(V(sn, vss))
                            - 1.0e8 * softplus((vsg_min - vsg) / 0.002)
                            + 1.0e8 * softplus((vsg - vsg_max) / 0.002));

        // while KEEP is high a copy of the OTA's imbalance sinks SN once it sits v_lin / 3 above
        // balance
        keep_level = level(V(keep, vss), vdd_level);
        sink = keep_level * i_sink * 3.0 * 0.01 * softplus((0.5 * ota - 1.0 / 6.0) / 0.01);

        drv_level = level(V(drv, vss), vdd_level);
        i_mp = V(sn, out) * (drv_level / r_mp + 1.0e-15);
        load = i_keep * keep_level + sink + i_sn_leak + i_mp;
        I(vhv, sn) <+ i1;
        I(sn, vhv) <+ ddt(c_sn * V(sn, vhv));
        I(sn, vss) <+ i_keep * keep_level + sink + i_sn_leak;
        I(sn, out) <+ i_mp;

        // The operating point starts the loop balanced: SN is held at balance and G is set so that
        // M1 carries SN's load. Newton found no balance through the loop itself, whose gain at a few
        // pA of M1 current is too small for its tolerances. ngspice's transient operating point is
        // not "static" to OSDI, hence the time test.
        if (analysis("static") || $abstime == 0.0) begin
            I(sn, vss) <+ 1.0e-3 * eps;
            I(g) <+ 1.0e-9 * (ln(max(load, 0.0) + 1.0e-18) - ln(i1 + 1.0e-18));
        end

        // OUTPUT
        I(out, vss) <+ V(out, vss) * (1.0 - level(V(rel, vss), vdd_level)) / r_mn;

        // MIRROR AND INTEGRATOR
        // the pedestal's charge arrives once the reset switch is off (RUN past 85% of VDD)
        vint = V(int, vss);
        I(vhv, int) <+ beta * i1 + i_int_leak;
        I(int, vss) <+ g_int_leak * vint;
        I(int, vss) <+ ddt(c_int * vint + 0.5 * c_int_v * vint * vint);
        I(int, vss) <+ vint * (1.0 - level(V(run, vss), vdd_level)) / r_reset;
        I(int, vss) <+ -c_int * v_ped * ddt(level(V(run, vss) - 0.35 * vdd_level, vdd_level));
        I(int, vss) <+ i_clamp * limexp((vint - vdd_level - v_clamp) / n_clamp);

        // LADDER
        code = 32.0 * level(V(d5, vss), vdd_level) + 16.0 * level(V(d4, vss), vdd_level)
             + 8.0 * level(V(d3, vss), vdd_level) + 4.0 * level(V(d2, vss), vdd_level)
             + 2.0 * level(V(d1, vss), vdd_level) + level(V(d0, vss), vdd_level);
        V(vth, vss) <+ lsb_per_volt * (V(vhv, vss) - v_il) * (code + n_base);

        // COMPARATOR
        // Tracks its decision while the strobe is high and holds it after. The held node keeps
        // 1 pS to its decision: less left the operating point's matrix singular.
        decision = bounded_tanh((vint - V(vth, vss) - v_os0 - v_os1 * V(vth, vss)) / v_res);
        I(held) <+ 1.0e-12 * ddt(V(held))
                   + (1.0e-3 * level(V(stb, vss), vdd_level) + 1.0e-12) * (V(held) - decision);
        V(comp, vss) <+ 0.5 * vdd_level * (1.0 + V(held));
    end
endmodule
