//==============================================================================
// channel.va - behavioural model of one recording channel
//==============================================================================
`include "constants.vams"
`include "disciplines.vams"

//------------------------------------------------------------------------------
// Helpers
//------------------------------------------------------------------------------
// Soft limit with its own headroom on each side, unity slope at zero
`define CLIP(x, up, down) ((x) > 0 ? (up) * tanh((x) / (up)) : (down) * tanh((x) / (down)))

// Odd conductance of an antiparallel pseudo-resistor pair, g0 at zero bias
`define PSEUDO(v, g0, vs) ((g0) * (vs) * 0.5 * (limexp((v) / (vs)) - limexp(-(v) / (vs))))

module channel(inp, inn, out, settle, vcm, vss);
    inout inp, inn, out, settle, vcm, vss;
    electrical inp, inn, out, settle, vcm, vss;

    // input, noise and compression
    electrical vin, vdc;
    // stage states: coupling node, lower pole, stage output
    electrical pa, sfc, cs, b1c, b1l, bp1, b2c, b2l, bp2, oac, oa;

    //--------------------------------------------------------------------------
    // Parameters
    //--------------------------------------------------------------------------
    // input capacitance of each electrode pin to the bath
    parameter real cin      = 5.4e-12  from [0:inf);

    // midband gain of each stage
    parameter real a_pa     = 29.9     from (0:inf);
    parameter real a_cs     = 9.48     from (0:inf);
    parameter real a_bp1    = 0.983    from (0:inf);
    parameter real a_bp2    = 0.983    from (0:inf);
    parameter real a_oa     = 4.07     from (0:inf);
    parameter real a_sw     = 1.0      from (0:inf);

    // upper poles, Hz
    parameter real fh_pa    = 68e3     from (0:inf);
    parameter real fh_cs    = 300e3    from (0:inf);
    parameter real fh_bp1   = 10e3     from (0:inf);
    parameter real fh_bp2   = 10e3     from (0:inf);
    parameter real fh_oa    = 300e3    from (0:inf);

    // band-pass lower (Miller) poles and coupling poles, Hz
    parameter real fl_bp1   = 5.0      from (0:inf);
    parameter real fl_bp2   = 5.0      from (0:inf);
    parameter real fc_cs    = 16e-3    from (0:inf);
    parameter real fc_bp1   = 10e-3    from (0:inf);
    parameter real fc_bp2   = 10e-3    from (0:inf);
    parameter real fc_oa    = 15e-3    from (0:inf);

    // Voltage scale of the coupling pseudo-resistors' sinh law. It is not
    // fitted: the AC sweeps see only the zero-bias conductance.
    parameter real vs_pr    = 0.036    from (0:inf);

    // input noise, V^2/Hz white and V^2 at 1 Hz flicker
    parameter real sv_white = 1.6e-15  from [0:inf);
    parameter real sv_flick = 1.5e-12  from [0:inf);

    // incremental gain against DC input, 1/(1 + (u/vc2)^2 + |u/vck|^n_comp)
    parameter real vc_mid   = 0.0;
    parameter real vc2      = 0.11     from (0:inf);
    parameter real vck      = 0.021    from (0:inf);
    parameter real n_comp   = 12.0     from [2:inf);
    parameter real tau_dc   = 0.1      from (0:inf);

    // output swing of each stage about its rest level
    parameter real up_cs    = 1.2      from (0:inf);
    parameter real down_cs  = 1.6      from (0:inf);
    parameter real up_bp    = 0.6      from (0:inf);
    parameter real down_bp  = 1.5      from (0:inf);
    parameter real up_oa    = 1.4      from (0:inf);
    parameter real down_oa  = 1.4      from (0:inf);

    // column output
    parameter real vout     = 1.8;
    parameter real rout     = 1e3      from (0:inf);

    // settle clamps
    parameter real vset     = 0.6;
    parameter real vset_w   = 0.05     from (0:inf);
    parameter real tau_set  = 1e-6     from (0:inf);

    real u, gain_dc, clamp, gset;
    real x_cs, x_bp1, x_bp2, x_oa;

    analog begin
        //----------------------------------------------------------------------
        // Input pins and input-referred noise
        //----------------------------------------------------------------------
        I(inp, vcm) <+ cin * ddt(V(inp, vcm));
        I(inn, vcm) <+ cin * ddt(V(inn, vcm));
        V(vin, vss) <+ V(inp, inn);
        V(vin, vss) <+ white_noise(sv_white, "white");
        V(vin, vss) <+ flicker_noise(sv_flick, 1.0, "flicker");

        // compression
        I(vdc, vss) <+ V(vdc, vss) - V(inp, inn);
        I(vdc, vss) <+ tau_dc * ddt(V(vdc, vss));
        u = V(vdc, vss) - vc_mid;
        gain_dc = 1.0 / (1.0 + pow(u / vc2, 2) + pow(abs(u) / vck, n_comp));

        // settle, 0 to 1
        clamp = 0.5 * (1.0 + tanh((V(settle, vss) - vset) / vset_w));
        gset = clamp / tau_set;

        //----------------------------------------------------------------------
        // Preamplifier
        //----------------------------------------------------------------------
        // The compressed gain acts on the signal about the DC input only. The
        // DC itself passes at full gain into the coupling capacitor, which
        // keeps the band gain exactly a_pa times gain_dc under an offset.
        I(pa, vss) <+ V(pa, vss) - a_pa * (gain_dc * (V(vin, vss) - V(vdc, vss)) + V(vdc, vss));
        I(pa, vss) <+ ddt(V(pa, vss)) / (`M_TWO_PI * fh_pa);

        //----------------------------------------------------------------------
        // Follower and CS stage
        //----------------------------------------------------------------------
        I(sfc, vss) <+ ddt(V(sfc, pa));
        I(sfc, vss) <+ `PSEUDO(V(sfc, vss), `M_TWO_PI * fc_cs, vs_pr) + gset * V(sfc, vss);
        x_cs = a_cs * V(sfc, vss);
        I(cs, vss) <+ V(cs, vss) - `CLIP(x_cs, up_cs, down_cs);
        I(cs, vss) <+ ddt(V(cs, vss)) / (`M_TWO_PI * fh_cs);

        //----------------------------------------------------------------------
        // Band-pass stages
        //----------------------------------------------------------------------
        I(b1c, vss) <+ ddt(V(b1c, cs));
        I(b1c, vss) <+ `PSEUDO(V(b1c, vss), `M_TWO_PI * fc_bp1, vs_pr) + gset * V(b1c, vss);
        I(b1l, vss) <+ ddt(V(b1l, b1c));
        I(b1l, vss) <+ (`M_TWO_PI * fl_bp1 + gset) * V(b1l, vss);
        x_bp1 = a_bp1 * V(b1l, vss);
        I(bp1, vss) <+ V(bp1, vss) - `CLIP(x_bp1, up_bp, down_bp);
        I(bp1, vss) <+ ddt(V(bp1, vss)) / (`M_TWO_PI * fh_bp1);

        I(b2c, vss) <+ ddt(V(b2c, bp1));
        I(b2c, vss) <+ `PSEUDO(V(b2c, vss), `M_TWO_PI * fc_bp2, vs_pr) + gset * V(b2c, vss);
        I(b2l, vss) <+ ddt(V(b2l, b2c));
        I(b2l, vss) <+ (`M_TWO_PI * fl_bp2 + gset) * V(b2l, vss);
        x_bp2 = a_bp2 * V(b2l, vss);
        I(bp2, vss) <+ V(bp2, vss) - `CLIP(x_bp2, up_bp, down_bp);
        I(bp2, vss) <+ ddt(V(bp2, vss)) / (`M_TWO_PI * fh_bp2);

        //----------------------------------------------------------------------
        // Output amplifier and column switch
        //----------------------------------------------------------------------
        I(oac, vss) <+ ddt(V(oac, bp2));
        I(oac, vss) <+ `PSEUDO(V(oac, vss), `M_TWO_PI * fc_oa, vs_pr) + gset * V(oac, vss);
        x_oa = a_oa * V(oac, vss);
        I(oa, vss) <+ V(oa, vss) - `CLIP(x_oa, up_oa, down_oa);
        I(oa, vss) <+ ddt(V(oa, vss)) / (`M_TWO_PI * fh_oa);

        I(out, vss) <+ (V(out, vss) - vout - a_sw * V(oa, vss)) / rout;
    end
endmodule
