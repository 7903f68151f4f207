// ---------------------------------------------------------------------------------------
// eng_afe.va  behavioural model of the ENG front end
// ---------------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// x / (1 + |x/l|^8)^(1/8): unity slope to within 1% up to 0.56 l, then flat at l
`define LIMIT(x, l) ((x) / pow(1.0 + pow(abs((x) / (l)), 8.0), 0.125))

module eng_afe(INP, INN, OUT, RANGE, VDD, VSS);
    inout INP, INN, OUT, RANGE, VDD, VSS;
    electrical INP, INN, OUT, RANGE, VDD, VSS;
    electrical nd, nin, ncm, ngo, nhp;

    // ---- block figures, from the model bench's block runs ----------------------------
    parameter real a_front    = -39.0   from [-1e6:1e6];    // stack and summer, V/V
    parameter real f_in       = 0.05    from (0:inf);       // input coupling, Hz
    parameter real a_high     = 260.0   from [-1e6:1e6];    // gain stage, high range
    parameter real a_low      = 26.0    from [-1e6:1e6];    // gain stage, low range
    parameter real f_lp_high  = 7.0e3   from (0:inf);       // gain stage's band edge, Hz
    parameter real f_lp_low   = 42.0e3  from (0:inf);
    parameter real a_buf      = 0.95    from [-10:10];      // high-pass and follower
    parameter real f_hp       = 85.0    from (0:inf);       // output high-pass, Hz
    parameter real out_rest   = 1.65;                       // OUT at rest, V
    parameter real idd        = 26.0e-6 from [0:inf);       // supply current, A
    parameter real sw         = 4.0e-17 from [0:inf);       // white input noise, V^2/Hz
    parameter real kf         = 1.0e-14 from [0:inf);       // 1/f input noise, V^2 at 1 Hz

    // input common mode to an equivalent differential input: 1 / CMRR, signed
    parameter real k_cm       = 0.0     from [-1:1];

    // ---- large-signal limits, estimates ----------------------------------------------
    // the summer's differential output swing
    parameter real v_front    = 0.3     from (0:inf);
    // GO clips this far inside the rails (a transistor artefact run took GO to VSS)
    parameter real go_margin  = 0.05    from [0:inf);
    // input common-mode window about rest: the rows gain_cm_minus and gain_cm_plus hold
    // the gain at +-150 mV; the edge at 0.3 V is the voltage plan's spare, not simulated
    parameter real cm_window  = 0.3     from (0:inf);
    // pseudo-resistor law: the coupling's current grows as sinh(V / v_pr), so a large
    // excursion drains faster than the small-signal corner f_in says
    parameter real v_pr       = 0.1     from (0:inf);
    parameter real out_low    = 0.1     from [0:inf);       // above VSS, V
    parameter real out_high   = 0.3     from [0:inf);       // below VDD, V
    parameter real r_out      = 20.0e3  from (0:inf);       // follower's 1/gm, ohm
    parameter real range_edge = 0.5     from (0:1);         // RANGE threshold / supply

    real vdd, vd, vx, vcm_in, vcm, gcm, hi, a_gain, tau_lp, vf, go, vo, mid, half;

    analog begin
        vdd = V(VDD, VSS);

        // input noise, added to INP - INN across 1 ohm
        I(nd) <+ V(nd) - V(INP, INN);
        I(nd) <+ white_noise(sw, "white");
        I(nd) <+ flicker_noise(kf, 1.0, "flicker");
        vd = V(nd);

        // input coupling: the differential and common-mode levels that the
        // pseudo-resistors let through decay with 1 / (2 pi f_in) when small
        I(nin) <+ -v_pr * sinh((vd - V(nin)) / v_pr);
        I(nin) <+ ddt(V(nin)) / (`M_TWO_PI * f_in);
        vx = vd - V(nin);
        vcm_in = 0.5 * (V(INP, VSS) + V(INN, VSS));
        I(ncm) <+ -v_pr * sinh((vcm_in - V(ncm)) / v_pr);
        I(ncm) <+ ddt(V(ncm)) / (`M_TWO_PI * f_in);
        vcm = vcm_in - V(ncm);
        gcm = 1.0 / (1.0 + pow(vcm / cm_window, 8.0));

        // stack and summer
        vf = `LIMIT(a_front * gcm * (vx + k_cm * vcm), v_front);

        // gain stage: range select, gain, clipping, band edge
        hi = 0.5 * (1.0 + tanh((V(RANGE, VSS) - range_edge * vdd) / 0.05));
        a_gain = hi * a_high + (1.0 - hi) * a_low;
        tau_lp = hi / (`M_TWO_PI * f_lp_high) + (1.0 - hi) / (`M_TWO_PI * f_lp_low);
        go = `LIMIT(a_gain * vf, 0.5 * vdd - go_margin);
        I(ngo) <+ V(ngo) - go;
        I(ngo) <+ tau_lp * ddt(V(ngo));

        // output high-pass
        I(nhp) <+ V(nhp) - V(ngo);
        I(nhp) <+ ddt(V(nhp)) / (`M_TWO_PI * f_hp);

        // follower, clipped at its swing
        mid  = 0.5 * (out_low + vdd - out_high);
        half = 0.5 * (vdd - out_high - out_low);
        vo = out_rest + a_buf * (V(ngo) - V(nhp));
        vo = mid + `LIMIT(vo - mid, half);
        I(OUT, VSS) <+ (V(OUT, VSS) - vo) / r_out;

        // supply
        I(VDD, VSS) <+ idd;
    end
endmodule
