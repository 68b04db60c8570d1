// Real-number model of the 4-path filter, stepped in time by the trapezoidal rule.
//
// Once start is high, each rising edge of clk advances the circuit by dt. The nodes are rf, rf_sw,
// the four baseband x nodes and the four y nodes of the two gyrators; the unknowns are their
// voltages about the operating point. We write C dv/dt + G(t) v = s(t, v) and take, every step,
//   (C/dt + G(t+dt)/2) v(t+dt) = (C/dt - G(t)/2) v(t) + (s(t+dt) + s(t))/2,
// where the switches make G move with time and the tanh-limited transconductors sit in s,
// evaluated at the midpoint extrapolated from the last two steps.
//
// Left out: the switches' own nonlinearity, charge injection and LO feedthrough from the gates,
// device noise, the y nodes' capacitance to ground, the frequency dependence of the common-mode
// feedback (a conductance), and the parasitic resistance of C_dc and the MIMs.

`timescale 1ps / 1fs

module twinband_model (
    input  logic clk,
    input  logic start,
    output logic done
);

    localparam int NODES = 10;
    localparam int RF = 0, SW = 1;
    localparam int TONES = 8;

    // source, load and RF node
    real r_source   /*verilator public_flat_rw*/;
    real r_load     /*verilator public_flat_rw*/;
    real c_load     /*verilator public_flat_rw*/;
    real c_plate    /*verilator public_flat_rw*/;
    real g_plate    /*verilator public_flat_rw*/;
    real c_dc       /*verilator public_flat_rw*/;
    real c_rf       /*verilator public_flat_rw*/;

    // switches: window opens at on_k, closes at off_k (seconds into the LO period);
    // conductance ramps over ramp seconds at each end
    real f_lo       /*verilator public_flat_rw*/;
    real ramp       /*verilator public_flat_rw*/;
    real on0  /*verilator public_flat_rw*/, off0 /*verilator public_flat_rw*/, g_on0 /*verilator public_flat_rw*/;
    real on1  /*verilator public_flat_rw*/, off1 /*verilator public_flat_rw*/, g_on1 /*verilator public_flat_rw*/;
    real on2  /*verilator public_flat_rw*/, off2 /*verilator public_flat_rw*/, g_on2 /*verilator public_flat_rw*/;
    real on3  /*verilator public_flat_rw*/, off3 /*verilator public_flat_rw*/, g_on3 /*verilator public_flat_rw*/;

    // resonators I (x0, x2) and Q (x1, x3), per node: C_xg to vss, C_xf and G_q across x,
    // C_yf across y, output conductance, common-mode conductance, gm and its current limit
    real c_xg_i /*verilator public_flat_rw*/, c_xf_i /*verilator public_flat_rw*/, g_q_i /*verilator public_flat_rw*/;
    real c_yf_i /*verilator public_flat_rw*/, g_out_i /*verilator public_flat_rw*/, g_cm_i /*verilator public_flat_rw*/;
    real gm_i   /*verilator public_flat_rw*/, i_lim_i /*verilator public_flat_rw*/;
    real c_xg_q /*verilator public_flat_rw*/, c_xf_q /*verilator public_flat_rw*/, g_q_q /*verilator public_flat_rw*/;
    real c_yf_q /*verilator public_flat_rw*/, g_out_q /*verilator public_flat_rw*/, g_cm_q /*verilator public_flat_rw*/;
    real gm_q   /*verilator public_flat_rw*/, i_lim_q /*verilator public_flat_rw*/;

    // antenna tones: open-circuit peak volts and hertz
    real tone0_v /*verilator public_flat_rw*/, tone0_hz /*verilator public_flat_rw*/;
    real tone1_v /*verilator public_flat_rw*/, tone1_hz /*verilator public_flat_rw*/;
    real tone2_v /*verilator public_flat_rw*/, tone2_hz /*verilator public_flat_rw*/;
    real tone3_v /*verilator public_flat_rw*/, tone3_hz /*verilator public_flat_rw*/;
    real tone4_v /*verilator public_flat_rw*/, tone4_hz /*verilator public_flat_rw*/;
    real tone5_v /*verilator public_flat_rw*/, tone5_hz /*verilator public_flat_rw*/;
    real tone6_v /*verilator public_flat_rw*/, tone6_hz /*verilator public_flat_rw*/;
    real tone7_v /*verilator public_flat_rw*/, tone7_hz /*verilator public_flat_rw*/;

    // run: step, length, and the recorded window
    real dt           /*verilator public_flat_rw*/;
    real record_start /*verilator public_flat_rw*/;
    int  steps        /*verilator public_flat_rw*/;
    int  step         /*verilator public_flat_rw*/;
    real v_rf         /*verilator public_flat_rw*/;

    real cap [NODES][NODES];
    real v [NODES];
    real v_last [NODES];
    int  record;

    function automatic real source_volts(input real t);
        real total;
        total = tone0_v * $sin(2.0 * 3.14159265358979 * tone0_hz * t)
              + tone1_v * $sin(2.0 * 3.14159265358979 * tone1_hz * t)
              + tone2_v * $sin(2.0 * 3.14159265358979 * tone2_hz * t)
              + tone3_v * $sin(2.0 * 3.14159265358979 * tone3_hz * t)
              + tone4_v * $sin(2.0 * 3.14159265358979 * tone4_hz * t)
              + tone5_v * $sin(2.0 * 3.14159265358979 * tone5_hz * t)
              + tone6_v * $sin(2.0 * 3.14159265358979 * tone6_hz * t)
              + tone7_v * $sin(2.0 * 3.14159265358979 * tone7_hz * t);
        return total;
    endfunction

    // switch conductance: zero outside the window, a linear ramp at either end
    function automatic real switch_g(input real t, input real on, input real off, input real g_on);
        real period, phase, width, rise;
        period = 1.0 / f_lo;
        width = off - on;
        if (width < 0.0) width = width + period;
        phase = t - on - period * $floor((t - on) / period);
        if (phase >= width) return 0.0;
        rise = phase;
        if (width - phase < rise) rise = width - phase;
        if (rise >= ramp) return g_on;
        return g_on * rise / ramp;
    endfunction

    function automatic void conductances(input real t, output real g [NODES][NODES]);
        real g_sw [4];
        for (int row = 0; row < NODES; row++)
            for (int col = 0; col < NODES; col++)
                g[row][col] = 0.0;

        // rf: source, load, plate
        g[RF][RF] = 1.0 / r_source + 1.0 / r_load + g_plate;

        // switches rf_sw to x_k
        g_sw[0] = switch_g(t, on0, off0, g_on0);
        g_sw[1] = switch_g(t, on1, off1, g_on1);
        g_sw[2] = switch_g(t, on2, off2, g_on2);
        g_sw[3] = switch_g(t, on3, off3, g_on3);
        for (int k = 0; k < 4; k++) begin
            g[SW][SW] += g_sw[k];
            g[SW][2 + k] -= g_sw[k];
            g[2 + k][SW] -= g_sw[k];
            g[2 + k][2 + k] += g_sw[k];
        end

        // resonators
        stamp_resonator(g, 2, 4, 6, 7, g_q_i, g_out_i, g_cm_i);
        stamp_resonator(g, 3, 5, 8, 9, g_q_q, g_out_q, g_cm_q);
    endfunction

    function automatic void stamp_resonator(inout real g [NODES][NODES], input int xp, input int xn,
                                            input int yp, input int yn, input real g_q, input real g_out,
                                            input real g_cm);
        // R_q across x
        g[xp][xp] += g_q;  g[xn][xn] += g_q;
        g[xp][xn] -= g_q;  g[xn][xp] -= g_q;

        // output conductance of the gm cells at x and y
        g[xp][xp] += g_out;  g[xn][xn] += g_out;
        g[yp][yp] += g_out;  g[yn][yn] += g_out;

        // common-mode feedback: each node gets -g_cm times the pair's mean
        g[xp][xp] += g_cm / 2.0;  g[xp][xn] += g_cm / 2.0;
        g[xn][xp] += g_cm / 2.0;  g[xn][xn] += g_cm / 2.0;
        g[yp][yp] += g_cm / 2.0;  g[yp][yn] += g_cm / 2.0;
        g[yn][yp] += g_cm / 2.0;  g[yn][yn] += g_cm / 2.0;
    endfunction

    function automatic void stamp_capacitances();
        for (int row = 0; row < NODES; row++)
            for (int col = 0; col < NODES; col++)
                cap[row][col] = 0.0;

        // rf: load and plate to vss, C_dc to rf_sw, C_rf at rf_sw
        cap[RF][RF] = c_load + c_plate + c_dc;
        cap[RF][SW] = -c_dc;
        cap[SW][RF] = -c_dc;
        cap[SW][SW] = c_dc + c_rf;

        stamp_resonator_caps(2, 4, 6, 7, c_xg_i, c_xf_i, c_yf_i);
        stamp_resonator_caps(3, 5, 8, 9, c_xg_q, c_xf_q, c_yf_q);
    endfunction

    function automatic void stamp_resonator_caps(input int xp, input int xn, input int yp, input int yn,
                                                 input real c_xg, input real c_xf, input real c_yf);
        cap[xp][xp] += c_xg + c_xf;  cap[xn][xn] += c_xg + c_xf;
        cap[xp][xn] -= c_xf;         cap[xn][xp] -= c_xf;
        cap[yp][yp] += c_yf;         cap[yn][yn] += c_yf;
        cap[yp][yn] -= c_yf;         cap[yn][yp] -= c_yf;
    endfunction

    // gyrator currents into the nodes: x to y non-inverting, y to x inverting
    function automatic void gyrators(input real volts [NODES], output real s [NODES]);
        real drive;
        for (int node = 0; node < NODES; node++) s[node] = 0.0;

        drive = i_lim_i * $tanh(gm_i * (volts[2] - volts[4]) / i_lim_i);
        s[6] += drive / 2.0;  s[7] -= drive / 2.0;
        drive = i_lim_i * $tanh(gm_i * (volts[6] - volts[7]) / i_lim_i);
        s[2] -= drive / 2.0;  s[4] += drive / 2.0;

        drive = i_lim_q * $tanh(gm_q * (volts[3] - volts[5]) / i_lim_q);
        s[8] += drive / 2.0;  s[9] -= drive / 2.0;
        drive = i_lim_q * $tanh(gm_q * (volts[8] - volts[9]) / i_lim_q);
        s[3] -= drive / 2.0;  s[5] += drive / 2.0;
    endfunction

    // dense Gaussian elimination with partial pivoting
    function automatic void eliminate(input real a_in [NODES][NODES], input real b_in [NODES], output real x [NODES]);
        real a [NODES][NODES];
        real b [NODES];
        real factor, swap;
        int pivot;
        a = a_in;
        b = b_in;
        for (int col = 0; col < NODES; col++) begin
            pivot = col;
            for (int row = col + 1; row < NODES; row++)
                if ((a[row][col] < 0 ? -a[row][col] : a[row][col]) > (a[pivot][col] < 0 ? -a[pivot][col] : a[pivot][col]))
                    pivot = row;
            if (pivot != col) begin
                for (int k = 0; k < NODES; k++) begin
                    swap = a[col][k]; a[col][k] = a[pivot][k]; a[pivot][k] = swap;
                end
                swap = b[col]; b[col] = b[pivot]; b[pivot] = swap;
            end
            for (int row = col + 1; row < NODES; row++) begin
                factor = a[row][col] / a[col][col];
                for (int k = col; k < NODES; k++) a[row][k] -= factor * a[col][k];
                b[row] -= factor * b[col];
            end
        end
        for (int row = NODES - 1; row >= 0; row--) begin
            x[row] = b[row];
            for (int k = row + 1; k < NODES; k++) x[row] -= a[row][k] * x[k];
            x[row] = x[row] / a[row][row];
        end
    endfunction

    real g_now [NODES][NODES];
    real g_next [NODES][NODES];
    real lhs [NODES][NODES];
    real rhs [NODES];
    real s_mid [NODES];
    real v_mid [NODES];
    real t_now;

    initial begin
        step = 0;
        done = 1'b0;
        record = 0;
        for (int node = 0; node < NODES; node++) begin
            v[node] = 0.0;
            v_last[node] = 0.0;
        end
        v_rf = 0.0;
    end

    always @(posedge clk) if (start) begin
        if (step == 0) begin
            stamp_capacitances();
            record = $fopen("model_rf.dat", "w");
        end
        if (step < steps) begin
            t_now = step * dt;
            conductances(t_now, g_now);
            conductances(t_now + dt, g_next);

            // source at both ends, gyrators at the midpoint extrapolated from the last two steps
            for (int node = 0; node < NODES; node++) v_mid[node] = 1.5 * v[node] - 0.5 * v_last[node];
            gyrators(v_mid, s_mid);
            s_mid[RF] = (source_volts(t_now) + source_volts(t_now + dt)) / 2.0 / r_source;

            for (int row = 0; row < NODES; row++) begin
                rhs[row] = s_mid[row];
                for (int col = 0; col < NODES; col++) begin
                    lhs[row][col] = cap[row][col] / dt + g_next[row][col] / 2.0;
                    rhs[row] += (cap[row][col] / dt - g_now[row][col] / 2.0) * v[col];
                end
            end
            v_last = v;
            eliminate(lhs, rhs, v);
            v_rf = v[RF];
            step = step + 1;
            if (t_now + dt >= record_start - dt / 2.0)
                $fwrite(record, "%.15e %.15e\n", t_now + dt, v[RF]);
            if (step == steps) begin
                $fclose(record);
                done = 1'b1;
            end
        end
    end

endmodule
