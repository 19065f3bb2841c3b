// Real-number model of the Frovane LNA and its test-mode sense path.
// The small-signal path is solved as the node equations of x, dn, dp and y, with each
// block given by the figures that the model bench characterises at one corner
// (frovane_params.svh). Noise figure, IIP3 and the detector balance are built on the
// same transfers, so all four follow the trim code through gm3 and the y admittance.

`timescale 1ns / 1ps

module frovane_model (
    input  real        tone_v,
    input  real        freq_hz,
    input  logic [3:0] code,
    input  real        tap_error_db,
    input  logic       az,
    input  logic       cmp_clk,
    output logic       cmp,
    output real        out_v,
    output real        gain_db,
    output real        nf_db,
    output real        iip3_dbm,
    output real        balance_db
);

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0_K = 290.0;
    localparam real RS_OHM = 50.0;
    localparam integer RESET_CODE = 8;

    `include "frovane_params.svh"

    // complex numbers as two reals in one vector
    typedef logic [127:0] cplx;

    function automatic cplx c(input real re_part, input real im_part);
        return {$realtobits(re_part), $realtobits(im_part)};
    endfunction

    function automatic real re(input cplx z);
        return $bitstoreal(z[127:64]);
    endfunction

    function automatic real im(input cplx z);
        return $bitstoreal(z[63:0]);
    endfunction

    function automatic cplx add(input cplx a, input cplx b);
        return c(re(a) + re(b), im(a) + im(b));
    endfunction

    function automatic cplx sub(input cplx a, input cplx b);
        return c(re(a) - re(b), im(a) - im(b));
    endfunction

    function automatic cplx mul(input cplx a, input cplx b);
        return c(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
    endfunction

    function automatic cplx scale(input cplx a, input real k);
        return c(k * re(a), k * im(a));
    endfunction

    function automatic real mag2(input cplx a);
        return re(a) * re(a) + im(a) * im(a);
    endfunction

    function automatic real mag(input cplx a);
        return $sqrt(mag2(a));
    endfunction

    function automatic cplx div(input cplx a, input cplx b);
        real d;
        d = mag2(b);
        return c((re(a) * re(b) + im(a) * im(b)) / d, (im(a) * re(b) - re(a) * im(b)) / d);
    endfunction

    function automatic cplx inv(input cplx a);
        return div(c(1.0, 0.0), a);
    endfunction

    // element and block forms
    function automatic real omega(input real f);
        return 2.0 * PI * f;
    endfunction

    function automatic cplx capacitor(input real cap_f, input real r_ohm, input real f);
        return c(r_ohm, -1.0 / (omega(f) * cap_f));
    endfunction

    function automatic cplx inductor(input real l_h, input real r_ohm, input real f);
        return c(r_ohm, omega(f) * l_h);
    endfunction

    function automatic cplx parallel(input cplx a, input cplx b);
        return div(mul(a, b), add(a, b));
    endfunction

    // a conductance with its shunt capacitance: the node's resistance and pole
    function automatic cplx admittance(input real g_s, input real cap_f, input real f);
        return c(g_s, omega(f) * cap_f);
    endfunction

    // a transconductance of fixed size with a delay; sign -1 for an inverting stage
    function automatic cplx delayed(input real sign, input real g_s, input real tau_s, input real f);
        return c(sign * g_s * $cos(omega(f) * tau_s), -sign * g_s * $sin(omega(f) * tau_s));
    endfunction

    // input network: source, Cdc, Cin to ground, L1 to x
    function automatic cplx source_series(input real f);
        return add(c(RS_OHM, 0.0), capacitor(CDC_F, CDC_R_OHM, f));
    endfunction

    function automatic cplx thevenin_z(input real f);
        return add(parallel(source_series(f), capacitor(CIN_F, CIN_R_OHM, f)), inductor(L1_H, L1_R_OHM, f));
    endfunction

    function automatic cplx thevenin_v(input real f);
        cplx z_cin;
        z_cin = capacitor(CIN_F, CIN_R_OHM, f);
        return div(z_cin, add(source_series(f), z_cin));
    endfunction

    // blocks
    function automatic cplx y_core(input real f);
        return admittance(YX_G_S, YX_C_F, f);
    endfunction

    function automatic cplx g_n(input real f);
        return delayed(1.0, GN_S, GN_TAU_S, f);
    endfunction

    function automatic cplx g_p(input real f);
        return delayed(1.0, GP_S, GP_TAU_S, f);
    endfunction

    function automatic cplx z_dn(input real f);
        return inv(admittance(YDN_G_S, YDN_C_F, f));
    endfunction

    function automatic cplx z_dp(input real f);
        return inv(admittance(YDP_G_S, YDP_C_F, f));
    endfunction

    function automatic cplx k_n(input real f);
        return admittance(KN_G_S, KN_C_F, f);
    endfunction

    function automatic cplx k_p(input real f);
        return admittance(KP_G_S, KP_C_F, f);
    endfunction

    function automatic cplx w_n(input real f);
        return delayed(-1.0, WN_S, WN_TAU_S, f);
    endfunction

    function automatic cplx w_p(input real f);
        return delayed(-1.0, WP_S, WP_TAU_S, f);
    endfunction

    function automatic cplx g_cs(input integer k, input real f);
        return delayed(-1.0, gm3_s(k), gm3_tau_s(k), f);
    endfunction

    function automatic cplx y_y(input integer k, input real f);
        return admittance(yy_g_s(k), yy_c_f(k), f);
    endfunction

    function automatic cplx h_buf(input real f);
        return delayed(1.0, HBUF, HBUF_TAU_S, f);
    endfunction

    // node voltages per unit source emf
    function automatic cplx v_x(input real f);
        return div(thevenin_v(f), add(c(1.0, 0.0), mul(thevenin_z(f), y_core(f))));
    endfunction

    function automatic cplx z_x(input real f);
        return inv(add(inv(thevenin_z(f)), y_core(f)));
    endfunction

    function automatic cplx m_np(input real f);
        return admittance(MNP_G_S, MNP_C_F, f);
    endfunction

    function automatic cplx m_pn(input real f);
        return admittance(MPN_G_S, MPN_C_F, f);
    endfunction

    // Node equations of dn, dp and y for a given x and currents injected at dn, dp and y:
    //   Ydn vdn = Gn vx + Mnp vdp + Kn vy + idn
    //   Ydp vdp = Gp vx + Mpn vdn + Kp vy + idp
    //   Yy  vy  = Wn vdn + Wp vdp + Gcs vx + iy
    // y is taken out first, then dn and dp are solved by Cramer's rule. Kn and Kp carry y
    // back into the drains through the combiner's gate-drain capacitance, and Mnp and Mpn
    // are the coupling of the two drain nets.
    function automatic cplx v_drain(input integer side, input integer k, input real f, input cplx vx, input cplx i_dn, input cplx i_dp, input cplx i_y);
        cplx y_node, from_y, a11, a12, a21, a22, b1, b2, det;
        y_node = y_y(k, f);
        from_y = div(add(mul(g_cs(k, f), vx), i_y), y_node);
        a11 = sub(inv(z_dn(f)), div(mul(k_n(f), w_n(f)), y_node));
        a12 = scale(add(m_np(f), div(mul(k_n(f), w_p(f)), y_node)), -1.0);
        a21 = scale(add(m_pn(f), div(mul(k_p(f), w_n(f)), y_node)), -1.0);
        a22 = sub(inv(z_dp(f)), div(mul(k_p(f), w_p(f)), y_node));
        b1 = add(add(mul(g_n(f), vx), i_dn), mul(k_n(f), from_y));
        b2 = add(add(mul(g_p(f), vx), i_dp), mul(k_p(f), from_y));
        det = sub(mul(a11, a22), mul(a12, a21));
        if (side == 0)
            return div(sub(mul(b1, a22), mul(a12, b2)), det);
        return div(sub(mul(a11, b2), mul(a21, b1)), det);
    endfunction

    function automatic cplx v_y_from(input integer k, input real f, input cplx vx, input cplx i_dn, input cplx i_dp, input cplx i_y);
        cplx current;
        current = mul(w_n(f), v_drain(0, k, f, vx, i_dn, i_dp, i_y));
        current = add(current, mul(w_p(f), v_drain(1, k, f, vx, i_dn, i_dp, i_y)));
        current = add(current, add(mul(g_cs(k, f), vx), i_y));
        return div(current, y_y(k, f));
    endfunction

    function automatic cplx v_y(input integer k, input real f);
        return v_y_from(k, f, v_x(f), c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0));
    endfunction

    function automatic cplx v_dn(input integer k, input real f);
        return v_drain(0, k, f, v_x(f), c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0));
    endfunction

    function automatic cplx v_dp(input integer k, input real f);
        return v_drain(1, k, f, v_x(f), c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0));
    endfunction

    function automatic cplx v_out(input integer k, input real f);
        return mul(h_buf(f), v_y(k, f));
    endfunction

    function automatic real s21_db(input integer k, input real f);
        return 20.0 * $log10(2.0 * mag(v_out(k, f)));
    endfunction

    // noise: output noise of each group at the reset code and 2.4 GHz, carried to
    // the code and frequency by that group's own transfer
    function automatic cplx out_from_x(input integer k, input real f, input cplx i_x, input cplx i_dn, input cplx i_dp, input cplx i_y);
        return mul(h_buf(f), v_y_from(k, f, mul(z_x(f), i_x), i_dn, i_dp, i_y));
    endfunction

    function automatic real pair_transfer(input integer k, input real f);
        cplx n_side, p_side;
        n_side = out_from_x(k, f, c(1.0, 0.0), c(-1.0, 0.0), c(0.0, 0.0), c(0.0, 0.0));
        p_side = out_from_x(k, f, c(-1.0, 0.0), c(0.0, 0.0), c(1.0, 0.0), c(0.0, 0.0));
        return mag2(n_side) + mag2(p_side);
    endfunction

    function automatic real input_transfer(input integer k, input real f);
        return mag2(out_from_x(k, f, c(1.0, 0.0), c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0)));
    endfunction

    function automatic real y_transfer(input integer k, input real f);
        return mag2(out_from_x(k, f, c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0), c(1.0, 0.0)));
    endfunction

    function automatic real device_noise(input integer k, input real f);
        real cs, pair, source_side, rest;
        cs = NOISE_CS_V2 * (gm3_s(k) / gm3_s(RESET_CODE)) * y_transfer(k, f) / y_transfer(RESET_CODE, F_REF_HZ);
        pair = NOISE_PAIR_V2 * pair_transfer(k, f) / pair_transfer(RESET_CODE, F_REF_HZ);
        source_side = NOISE_INPUT_V2 * input_transfer(k, f) / input_transfer(RESET_CODE, F_REF_HZ);
        rest = NOISE_REST_V2 * y_transfer(k, f) / y_transfer(RESET_CODE, F_REF_HZ);
        return cs + pair + source_side + rest;
    endfunction

    function automatic real noise_figure_db(input integer k, input real f);
        real source_noise;
        source_noise = 4.0 * BOLTZMANN * T0_K * RS_OHM * mag2(v_out(k, f));
        return 10.0 * $log10(1.0 + device_noise(k, f) / source_noise);
    endfunction

    // third order: each stage as G(v + rho v^3), its two-tone product carried to out
    function automatic cplx third_order(input real rho, input cplx stage_input, input cplx stage_output);
        return scale(stage_output, 0.75 * rho * mag2(stage_input));
    endfunction

    function automatic real iip3_dbm_at(input integer k, input real f);
        cplx vx, vdn, vdp, vy, products;
        real amplitude_squared;
        vx = v_x(f);
        vdn = v_dn(k, f);
        vdp = v_dp(k, f);
        vy = v_y(k, f);
        products = third_order(RHO_CG_N, vx, out_from_x(k, f, c(0.0, 0.0), mul(g_n(f), vx), c(0.0, 0.0), c(0.0, 0.0)));
        products = add(products, third_order(RHO_CG_P, vx, out_from_x(k, f, c(0.0, 0.0), c(0.0, 0.0), mul(g_p(f), vx), c(0.0, 0.0))));
        products = add(products, third_order(RHO_CS, vx, out_from_x(k, f, c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0), mul(g_cs(k, f), vx))));
        products = add(products, third_order(RHO_COMB_N, vdn, out_from_x(k, f, c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0), mul(w_n(f), vdn))));
        products = add(products, third_order(RHO_COMB_P, vdp, out_from_x(k, f, c(0.0, 0.0), c(0.0, 0.0), c(0.0, 0.0), mul(w_p(f), vdp))));
        products = add(products, third_order(RHO_BUF, vy, mul(h_buf(f), vy)));
        if (mag(products) == 0.0)
            return 99.0;
        amplitude_squared = mag(v_out(k, f)) / mag(products);
        return 10.0 * $log10(amplitude_squared / (8.0 * RS_OHM) / 1e-3);
    endfunction

    // detector inputs per volt of emf
    function automatic real y_tap(input integer k, input real f);
        return TY * mag(v_y(k, f));
    endfunction

    function automatic real dn_tap(input integer k, input real f);
        return TDN * mag(v_dn(k, f));
    endfunction

    // outputs
    integer k;
    real emf_iip3, compression, y_amplitude, dn_amplitude, difference, stored;

    task automatic evaluate();
        k = $isunknown(code) ? RESET_CODE : code;
        gain_db = s21_db(k, freq_hz);
        nf_db = noise_figure_db(k, freq_hz);
        iip3_dbm = iip3_dbm_at(k, freq_hz);
        balance_db = 20.0 * $log10(y_tap(k, F_REF_HZ) / dn_tap(k, F_REF_HZ)) + tap_error_db;

        // Past the peak of the cubic the output is held at the peak, so a tone
        // beyond compression never turns the output back down.
        emf_iip3 = $sqrt(8.0 * RS_OHM * 1e-3 * $pow(10.0, iip3_dbm / 10.0));
        compression = (tone_v * tone_v) / (emf_iip3 * emf_iip3);
        if (compression > 1.0 / 3.0)
            compression = 1.0 / 3.0;
        out_v = mag(v_out(k, freq_hz)) * tone_v * (1.0 - compression);

        y_amplitude = tone_v * y_tap(k, freq_hz) * $pow(10.0, tap_error_db / 20.0);
        dn_amplitude = az ? y_amplitude : tone_v * dn_tap(k, freq_hz);
        difference = DET_GAIN * (y_amplitude * y_amplitude - dn_amplitude * dn_amplitude) + DET_OFFSET_V;
    endtask

    // Icarus starts no always @* at time zero, so with inputs that never change the outputs
    // would stay unset. The #0 pass sets them once the drivers have settled.
    initial #0 evaluate();

    always @(tone_v or freq_hz or code or tap_error_db or az)
        evaluate();

    // comparator: auto-zeroed, decides on the rising strobe, az forces 0
    initial begin
        cmp = 1'b0;
        stored = 0.0;
    end

    always @(az or difference)
        if (az)
            stored = difference;

    always @(posedge cmp_clk)
        cmp <= !az && (difference - stored > 0.0);

endmodule
