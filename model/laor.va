// ============================================================================
// laor.va   behavioural model of laor_amp with its bias
// ============================================================================
//
//   NMOS      i_n = in0 + a1 v + a2 v^2 + a3 v^3 + a4 v^4 + a5 v^5,   v = V(G) - vg0
//   cascode   i_c = law(vc0 - V(X)) - law(vc0 - vx0) + in0
//             or  = in0 + d1 s + ... + d5 s^5,      s = vx0 - V(X),       cascode_series = 1
//   PMOS      i_p = law(v_sg + sigma dv_sd) (1 + lambda dv_sd),      dv_sd = V(OUT) - vout0
//             law(u) or law(u0) + b1 s + ... + b5 s^5,  s = u - u0,   pmos_series = 1
//   law(u)    = ispec F^2 / (1 + theta F),    F = ln(1 + exp((u - vt) / (2 slope U_T)))
//
// The NMOS sinks i_n from the cascode node X, the cascode carries i_c from
// OUT to X, and the PMOS carries i_p from OUT to VSS. G, PG, OUT and X are
// joined by the passive network fitted from the stage's four-port
// admittance at 915 MHz, so PG, OUT and X are solved, not driven; the gate
// capacitances of both devices follow their bias. The rest of the current
// into OUT at the operating point (damping resistor, bias) is iout0 less
// the two device currents. Noise: thermal noise of the G and PG bias feeds,
// and a source in series with the NMOS input that carries the stage's
// short-circuit output noise. Beyond its fit window (+-v_span) the NMOS
// polynomial goes on along its tangent, and the NMOS current never goes
// below zero, so that large tones stay in a physical range. The series
// of the PMOS and cascode laws (pmos_series = 1, cascode_series = 1, both
// off by default) let a study leave out orders of one device; they go on
// along their tangents beyond +-v_span.

`include "constants.vams"
`include "disciplines.vams"

module laor_amp_model(g, out, pg, vss);
    inout g, out, pg, vss;
    electrical g, out, pg, vss;
    electrical gn, x;

    // ------------------------------------------------------------------------
    // Operating point
    // ------------------------------------------------------------------------
    parameter real vg0      = 0.475;
    parameter real vpg0     = 0.835;
    parameter real vout0    = 1.187;
    parameter real vx0      = 0.3;
    parameter real vc0      = 0.83;
    parameter real iout0    = 3.1e-3;
    parameter real in0      = 3.0e-3;

    // ------------------------------------------------------------------------
    // NMOS, polynomial about vg0
    // ------------------------------------------------------------------------
    parameter real a1       = 0.05;
    parameter real a2       = 0;
    parameter real a3       = 0;
    parameter real a4       = 0;
    parameter real a5       = 0;
    parameter real v_span   = 0.12     from (0:inf);
    parameter real i_floor  = 1e-6     from (0:inf);

    // ------------------------------------------------------------------------
    // Cascode and PMOS laws
    // ------------------------------------------------------------------------
    parameter real ispec_c  = 1e-2     from (0:inf);
    parameter real vt_c     = 0.4;
    parameter real slope_c  = 1.3      from (0:inf);
    parameter real theta_c  = 0        from [0:inf);
    parameter real ispec    = 1e-3     from (0:inf);
    parameter real vt       = 0.45;
    parameter real slope    = 1.3      from (0:inf);
    parameter real theta    = 0        from [0:inf);
    parameter real sigma    = 0;
    parameter real lambda   = 0;

    // PMOS law as its series b1..b5 about u0 = vout0 - vpg0 (1), or as the law (0)
    parameter integer pmos_series    = 0  from [0:1];
    parameter real b1       = 0;
    parameter real b2       = 0;
    parameter real b3       = 0;
    parameter real b4       = 0;
    parameter real b5       = 0;

    // cascode law as its series d1..d5 about vx0 (1), or as the law (0)
    parameter integer cascode_series = 0  from [0:1];
    parameter real d1       = 0;
    parameter real d2       = 0;
    parameter real d3       = 0;
    parameter real d4       = 0;
    parameter real d5       = 0;

    // ------------------------------------------------------------------------
    // Passive network: to VSS, and between ports
    // ------------------------------------------------------------------------
    parameter real c_g      = 0;
    parameter real g_g      = 0        from [0:inf);
    parameter real c_p      = 0;
    parameter real g_p      = 0        from [0:inf);
    parameter real c_o      = 0;
    parameter real g_o      = 0;
    parameter real c_x      = 0;
    parameter real g_x      = 0;
    parameter real c_gp     = 0;
    parameter real g_gp     = 0;
    parameter real c_go     = 0;
    parameter real g_go     = 0;
    parameter real c_gx     = 0;
    parameter real g_gx     = 0;
    parameter real c_po     = 0;
    parameter real g_po     = 0;
    parameter real c_px     = 0;
    parameter real g_px     = 0;
    parameter real c_ox     = 0;
    parameter real g_ox     = 0;

    // Gate capacitances against bias, C = c + c1 u + c2 u^2 with u from the
    // operating point: NMOS gate to VSS, PMOS gate to VSS and to its source
    parameter real c_g1     = 0;
    parameter real c_g2     = 0;
    parameter real c_p1     = 0;
    parameter real c_p2     = 0;
    parameter real c_po1    = 0;
    parameter real c_po2    = 0;

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    parameter real en       = 0        from [0:inf);    // V/sqrt(Hz) at the NMOS input

    real ut, v, w, i_n, i_c, i_p, u_g, u_p, u_po, dv_sd, u_sg, s, ws, l_p, l_0;

    analog function real polynomial;
        input v, a1, a2, a3, a4, a5;
        real v, a1, a2, a3, a4, a5;
        begin
            polynomial = v * (a1 + v * (a2 + v * (a3 + v * (a4 + v * a5))));
        end
    endfunction

    analog function real slope_of;
        input v, a1, a2, a3, a4, a5;
        real v, a1, a2, a3, a4, a5;
        begin
            slope_of = a1 + v * (2 * a2 + v * (3 * a3 + v * (4 * a4 + v * 5 * a5)));
        end
    endfunction

    analog function real law;
        input u, ispec, vt, slope, theta, ut;
        real u, ispec, vt, slope, theta, ut, f;
        begin
            f   = ln(1 + exp((u - vt) / (2 * slope * ut)));
            law = ispec * f * f / (1 + theta * f);
        end
    endfunction

    analog begin
        ut = `P_K * $temperature / `P_Q;

        // NMOS into the cascode node
        V(gn, g) <+ white_noise(en * en, "input");
        v = V(gn, vss) - vg0;
        w = min(max(v, -v_span), v_span);
        i_n = in0 + polynomial(w, a1, a2, a3, a4, a5) + slope_of(w, a1, a2, a3, a4, a5) * (v - w);
        i_n = (i_n + sqrt(i_n * i_n + i_floor * i_floor)) / 2;
        I(x, vss) <+ i_n;

        // cascode from OUT to X
        if (cascode_series == 1) begin
            s   = vx0 - V(x, vss);
            ws  = min(max(s, -v_span), v_span);
            i_c = in0 + polynomial(ws, d1, d2, d3, d4, d5) + slope_of(ws, d1, d2, d3, d4, d5) * (s - ws);
        end else
            i_c = law(vc0 - V(x, vss), ispec_c, vt_c, slope_c, theta_c, ut)
                - law(vc0 - vx0, ispec_c, vt_c, slope_c, theta_c, ut) + in0;
        I(out, x) <+ i_c;

        // PMOS from OUT to VSS, less its share at the operating point
        dv_sd = V(out, vss) - vout0;
        u_sg  = V(out, pg) + sigma * dv_sd;
        l_0   = law(vout0 - vpg0, ispec, vt, slope, theta, ut);
        if (pmos_series == 1) begin
            s   = u_sg - (vout0 - vpg0);
            ws  = min(max(s, -v_span), v_span);
            l_p = l_0 + polynomial(ws, b1, b2, b3, b4, b5) + slope_of(ws, b1, b2, b3, b4, b5) * (s - ws);
        end else
            l_p = law(u_sg, ispec, vt, slope, theta, ut);
        i_p   = l_p * (1 + lambda * dv_sd) - l_0;
        I(out, vss) <+ iout0 - in0 + i_p;

        // network to VSS
        u_g  = V(g, vss) - vg0;
        u_p  = V(pg, vss) - vpg0;
        u_po = V(pg, out) - (vpg0 - vout0);
        I(g, vss)   <+ g_g * u_g + ddt(c_g * V(g, vss) + u_g * u_g * (c_g1 / 2 + u_g * c_g2 / 3));
        I(pg, vss)  <+ g_p * u_p + ddt(c_p * V(pg, vss) + u_p * u_p * (c_p1 / 2 + u_p * c_p2 / 3));
        I(out, vss) <+ g_o * (V(out, vss) - vout0) + ddt(c_o * V(out, vss));
        I(x, vss)   <+ g_x * (V(x, vss) - vx0)     + ddt(c_x * V(x, vss));

        // network between ports
        I(g, pg)    <+ g_gp * (V(g, pg) - (vg0 - vpg0))   + ddt(c_gp * V(g, pg));
        I(g, out)   <+ g_go * (V(g, out) - (vg0 - vout0)) + ddt(c_go * V(g, out));
        I(g, x)     <+ g_gx * (V(g, x) - (vg0 - vx0))     + ddt(c_gx * V(g, x));
        I(pg, out)  <+ g_po * u_po + ddt(c_po * V(pg, out) + u_po * u_po * (c_po1 / 2 + u_po * c_po2 / 3));
        I(pg, x)    <+ g_px * (V(pg, x) - (vpg0 - vx0))   + ddt(c_px * V(pg, x));
        I(out, x)   <+ g_ox * (V(out, x) - (vout0 - vx0)) + ddt(c_ox * V(out, x));

        // thermal noise of the bias feeds
        I(g, vss)   <+ white_noise(4 * `P_K * $temperature * g_g, "gate feed");
        I(pg, vss)  <+ white_noise(4 * `P_K * $temperature * g_p, "canceller feed");
    end
endmodule
