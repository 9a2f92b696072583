// kq_top: timed real-number model of the kudu-quad quadrature LO generator
//
// Pins as the transistor kq_top: the LO pins, the band pins and the four outputs, with the
// supplies as real voltages. The band decoder inside is the product's own RTL.
//
// What it computes, once per LO period:
//   1. The LO: the period from two rising zero crossings of lod = (lo_p - lo_n)/2, the
//      amplitude from its extremes over that period, so LOd = A e^(j(w(t - t_c) - 90 deg)).
//   2. The input stage: p = H_p LOd and n = H_n LOd.
//   3. Both InC links together, eight nodes a0..a3 and b0..b3. Link A's inputs are
//      x = (p, p, n, n), link B's are a0..a3; node k of a link is fed by its capacitor from
//      input k and by inverter k, whose gate is input k+1:
//        Yc_k (x_k - v_k) - G_k x_(k+1) - Yo_k v_k - Yl_k v_k - [link A only] YcB_k (a_k - b_k) = 0
//      with G_k = gm_k e^(-j w tau_k) the inverter's effective transconductance (xi = w tau),
//      Yo_k = go_k + j w co_k its output admittance, Yc_k = gc_k + j w cc_k the link capacitor
//      and Yl_k = gl_k + j w cl_k everything else on the node (gates, damping, junctions, wire).
//   4. Each buffer path from its link B node: out = A(|b|) e^(j(arg b + phi(|b|))), with the
//      phase and amplitude against the node amplitude in dB taken as straight lines.
//   5. The outputs: out(t) = dc + |out| cos(w t + arg out), a sine at the fundamental.
//
// Every parameter comes from the model bench's two whole-circuit runs at one corner,
// frequency and band code (a parameter file, +kq_params=FILE or PARAMS). Admittances are kept
// as a conductance and a capacitance, and xi as a delay, so the model also runs at other
// frequencies of the same band code; the band table says which code a frequency needs.
//
// Status for benches: lo_mhz (whole MHz, 0 until measured), table_code (the table's code for
// lo_mhz, -1 outside it), pin_code (the decoder's thermometer count, -1 when not a thermometer
// code), band_ok (pin_code is the table's code), params_ok (parameters read, for pin_code).
// The outputs stay at vss until the LO is locked (two rising crossings), the supplies are up
// and the parameters are those of the code on the pins; an LO that stops for two periods
// unlocks the model.

`timescale 1fs / 1fs

module kq_top #(
    parameter PARAMS = "",
    parameter BAND_TABLE = "data/kq_band_table.spice",
    parameter integer STEP_FS = 1000
) (
    input  real  lo_p,
    input  real  lo_n,
    input  logic band0,
    input  logic band1,
    input  logic band2,
    output real  out_i_p,
    output real  out_q_p,
    output real  out_i_n,
    output real  out_q_n,
    input  real  vdd,
    input  real  vdd_buf,
    input  real  vss
);

    import kq_band_table_pkg::*;

    localparam real Pi = 3.14159265358979323846;
    localparam int Nodes = 8;

    // Band decoder, the product's RTL
    logic [6:0] en;
    logic [6:0] en_b;
    kq_band_decoder decoder (.band({band2, band1, band0}), .en(en), .en_b(en_b));

    // Status
    int   lo_mhz = 0;
    int   table_code = -1;
    int   pin_code = -1;
    logic band_ok = 1'b0;
    logic params_ok = 1'b0;
    logic powered = 1'b0;
    logic params_loaded = 1'b0;

    // Parameters of one corner, frequency and code
    string params_path;
    string params_corner = "";
    int    params_code = -1;
    real   params_freq_ghz = 0.0;
    real   h_re [2];              // input stage, p and n against LOd
    real   h_im [2];
    real   gm [Nodes];            // inverter k of link A (0..3) and link B (4..7)
    real   tau [Nodes];
    real   go [Nodes];
    real   co [Nodes];
    real   gc [Nodes];            // capacitor into node k
    real   cc [Nodes];
    real   gl [Nodes];            // the rest of node k
    real   cl [Nodes];
    real   vdd_cal = 0.0;
    real   lo_amp_cal = 0.0;          // amplitude of (lo_p - lo_n)/2 in the calibration run, V
    int    buf_node [4];          // link B node of each output, I+ Q+ I- Q-
    real   buf_phase [4];         // output against its node, deg, at the calibration amplitude
    real   buf_phase_slope [4];   // deg per dB of the node amplitude
    real   buf_amp [4];           // output fundamental, V
    real   buf_amp_slope [4];     // V per dB of the node amplitude
    real   buf_node_amp [4];      // node amplitude at calibration, V
    real   buf_dc [4];            // output mean, V, at vdd_cal

    // Solution of one period, read by benches
    real   v_re [Nodes];
    real   v_im [Nodes];
    real   out_amp [4];
    real   out_phase [4];         // rad, against LOd

    // Complex helpers on module arrays
    real   m_re [Nodes][Nodes+1];
    real   m_im [Nodes][Nodes+1];

    function automatic real cmul_re(real a_re, real a_im, real b_re, real b_im);
        return a_re * b_re - a_im * b_im;
    endfunction

    function automatic real cmul_im(real a_re, real a_im, real b_re, real b_im);
        return a_re * b_im + a_im * b_re;
    endfunction

    // Read the parameter file: one "name value" per line, '#' starts a comment
    task automatic read_params(input string path);
        int channel;
        int number;
        string line;
        string name;
        string text;
        real value;
        int index;
        int seen;
        channel = $fopen(path, "r");
        if (channel == 0) begin
            $fatal(1, "kq_top model: cannot open parameter file %s", path);
        end
        number = 0;
        seen = 0;
        while ($fgets(line, channel) > 0) begin
            number++;
            if (line.len() < 2 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %s", name, text) != 2) begin
                $fatal(1, "kq_top model: %s line %0d is garbled: %s", path, number, line);
            end
            if (name == "corner") begin
                params_corner = text;
                seen++;
                continue;
            end
            if ($sscanf(text, "%g", value) != 1) begin
                $fatal(1, "kq_top model: %s line %0d has no number: %s", path, number, line);
            end
            seen++;
            if (name == "band_code") params_code = $rtoi(value);
            else if (name == "freq_ghz") params_freq_ghz = value;
            else if (name == "vdd") vdd_cal = value;
            else if (name == "lo_amp") lo_amp_cal = value;
            else if ($sscanf(name, "h_re_%d", index) == 1) h_re[index] = value;
            else if ($sscanf(name, "h_im_%d", index) == 1) h_im[index] = value;
            else if ($sscanf(name, "gm_%d", index) == 1) gm[index] = value;
            else if ($sscanf(name, "tau_%d", index) == 1) tau[index] = value;
            else if ($sscanf(name, "go_%d", index) == 1) go[index] = value;
            else if ($sscanf(name, "co_%d", index) == 1) co[index] = value;
            else if ($sscanf(name, "gc_%d", index) == 1) gc[index] = value;
            else if ($sscanf(name, "cc_%d", index) == 1) cc[index] = value;
            else if ($sscanf(name, "gl_%d", index) == 1) gl[index] = value;
            else if ($sscanf(name, "cl_%d", index) == 1) cl[index] = value;
            else if ($sscanf(name, "buf_node_%d", index) == 1) buf_node[index] = $rtoi(value);
            else if ($sscanf(name, "buf_phase_slope_%d", index) == 1) buf_phase_slope[index] = value;
            else if ($sscanf(name, "buf_phase_%d", index) == 1) buf_phase[index] = value;
            else if ($sscanf(name, "buf_amp_slope_%d", index) == 1) buf_amp_slope[index] = value;
            else if ($sscanf(name, "buf_node_amp_%d", index) == 1) buf_node_amp[index] = value;
            else if ($sscanf(name, "buf_amp_%d", index) == 1) buf_amp[index] = value;
            else if ($sscanf(name, "buf_dc_%d", index) == 1) buf_dc[index] = value;
            else begin
                $fatal(1, "kq_top model: %s line %0d names an unknown parameter %s", path, number, name);
            end
        end
        $fclose(channel);
        // 4 scalars, the corner, 4 input-stage terms, 8 x 8 node terms, 4 x 7 buffer terms
        if (seen != 5 + 4 + 64 + 28) begin
            $fatal(1, "kq_top model: %s holds %0d parameters, not %0d", path, seen, 5 + 4 + 64 + 28);
        end
        $display("kq_top model: %s: corner %s, %.4f GHz, band code %0d", path, params_corner,
                 params_freq_ghz, params_code);
    endtask

    // Solve the eight node equations at omega for the input LOd = lod_re + j lod_im
    task automatic solve_links(input real omega, input real lod_re, input real lod_im);
        real x_re [4];
        real x_im [4];
        real p_re, p_im, n_re, n_im;
        real g_re, g_im;
        real y_re, y_im;
        real f_re, f_im, d_re, d_im, mag;
        int gate;
        int pivot;
        real best;
        real t;

        // Input stage
        p_re = cmul_re(h_re[0], h_im[0], lod_re, lod_im);
        p_im = cmul_im(h_re[0], h_im[0], lod_re, lod_im);
        n_re = cmul_re(h_re[1], h_im[1], lod_re, lod_im);
        n_im = cmul_im(h_re[1], h_im[1], lod_re, lod_im);
        x_re[0] = p_re; x_re[1] = p_re; x_re[2] = n_re; x_re[3] = n_re;
        x_im[0] = p_im; x_im[1] = p_im; x_im[2] = n_im; x_im[3] = n_im;

        for (int row = 0; row < Nodes; row++) begin
            for (int col = 0; col <= Nodes; col++) begin
                m_re[row][col] = 0.0;
                m_im[row][col] = 0.0;
            end
        end

        for (int k = 0; k < Nodes; k++) begin
            // Admittances on node k
            // diagonal: capacitor in, output admittance, the rest; link A also its link B capacitor
            m_re[k][k] = -(gc[k] + go[k] + gl[k]);
            m_im[k][k] = -omega * (cc[k] + co[k] + cl[k]);
            g_re = gm[k] * $cos(omega * tau[k]);
            g_im = -gm[k] * $sin(omega * tau[k]);
            gate = (k + 1) % 4;
            if (k < 4) begin
                // link A: capacitor from x_k, gate on x_(k+1), capacitor to b_k
                m_re[k][k] -= gc[k + 4];
                m_im[k][k] -= omega * cc[k + 4];
                m_re[k][k + 4] += gc[k + 4];
                m_im[k][k + 4] += omega * cc[k + 4];
                // known terms to the right: -(Yc x_k - G x_(k+1))
                y_re = gc[k];
                y_im = omega * cc[k];
                m_re[k][Nodes] = -(cmul_re(y_re, y_im, x_re[k], x_im[k])
                                   - cmul_re(g_re, g_im, x_re[gate], x_im[gate]));
                m_im[k][Nodes] = -(cmul_im(y_re, y_im, x_re[k], x_im[k])
                                   - cmul_im(g_re, g_im, x_re[gate], x_im[gate]));
            end else begin
                // link B: capacitor from a_(k-4), gate on a_(k-3 mod 4)
                m_re[k][k - 4] += gc[k];
                m_im[k][k - 4] += omega * cc[k];
                m_re[k][gate] -= g_re;
                m_im[k][gate] -= g_im;
            end
        end

        // Gaussian elimination with partial pivoting
        for (int col = 0; col < Nodes; col++) begin
            pivot = col;
            best = 0.0;
            for (int row = col; row < Nodes; row++) begin
                t = m_re[row][col] * m_re[row][col] + m_im[row][col] * m_im[row][col];
                if (t > best) begin
                    best = t;
                    pivot = row;
                end
            end
            if (!(best > 0.0)) $fatal(1, "kq_top model: the node equations are singular");
            for (int c = 0; c <= Nodes; c++) begin
                t = m_re[col][c]; m_re[col][c] = m_re[pivot][c]; m_re[pivot][c] = t;
                t = m_im[col][c]; m_im[col][c] = m_im[pivot][c]; m_im[pivot][c] = t;
            end
            for (int row = 0; row < Nodes; row++) begin
                if (row == col) continue;
                // f = m[row][col] / m[col][col]
                mag = m_re[col][col] * m_re[col][col] + m_im[col][col] * m_im[col][col];
                f_re = (m_re[row][col] * m_re[col][col] + m_im[row][col] * m_im[col][col]) / mag;
                f_im = (m_im[row][col] * m_re[col][col] - m_re[row][col] * m_im[col][col]) / mag;
                for (int c = col; c <= Nodes; c++) begin
                    d_re = cmul_re(f_re, f_im, m_re[col][c], m_im[col][c]);
                    d_im = cmul_im(f_re, f_im, m_re[col][c], m_im[col][c]);
                    m_re[row][c] -= d_re;
                    m_im[row][c] -= d_im;
                end
            end
        end
        for (int k = 0; k < Nodes; k++) begin
            mag = m_re[k][k] * m_re[k][k] + m_im[k][k] * m_im[k][k];
            v_re[k] = (m_re[k][Nodes] * m_re[k][k] + m_im[k][Nodes] * m_im[k][k]) / mag;
            v_im[k] = (m_im[k][Nodes] * m_re[k][k] - m_re[k][Nodes] * m_im[k][k]) / mag;
        end

        // Buffer paths
        for (int o = 0; o < 4; o++) begin
            real node_amp;
            real db;
            node_amp = $sqrt(v_re[buf_node[o]] ** 2 + v_im[buf_node[o]] ** 2);
            db = 20.0 * $log10(node_amp / buf_node_amp[o]);
            out_amp[o] = buf_amp[o] + buf_amp_slope[o] * db;
            out_phase[o] = $atan2(v_im[buf_node[o]], v_re[buf_node[o]])
                           + (buf_phase[o] + buf_phase_slope[o] * db) * Pi / 180.0;
        end
    endtask

    // LO detector and output generator
    real  lod;
    real  lod_last = 0.0;
    real  t_now;
    real  t_cross = -1.0;         // last rising zero crossing, s
    real  t_cross_before = -1.0;
    real  lo_high = 0.0;
    real  lo_low = 0.0;
    real  run_high = 0.0;
    real  run_low = 0.0;
    real  w = 0.0;
    real  lo_amp = 0.0;
    logic locked = 1'b0;
    real  scale;

    initial begin
        if (!$value$plusargs("kq_params=%s", params_path)) params_path = PARAMS;
        begin : table_path
            string path;
            if (!$value$plusargs("kq_band_table=%s", path)) path = BAND_TABLE;
            load_table(path);
        end
        if (params_path != "") begin
            read_params(params_path);
            params_loaded = 1'b1;
        end else begin
            $display("kq_top model: no parameter file, the outputs stay at vss");
        end
        out_i_p = 0.0;
        out_q_p = 0.0;
        out_i_n = 0.0;
        out_q_n = 0.0;
    end

    // Band status, from the decoder's outputs and the measured LO
    always_comb begin
        int count;
        logic thermometer;
        count = 0;
        thermometer = 1'b1;
        for (int s = 0; s < 7; s++) begin
            if (en[s] === 1'b1) count++;
            else if (en[s] !== 1'b0) thermometer = 1'b0;
            if (s > 0 && en[s] === 1'b1 && en[s - 1] !== 1'b1) thermometer = 1'b0;
            if (en_b[s] !== ~en[s]) thermometer = 1'b0;
        end
        pin_code = thermometer ? count : -1;
    end

    always @(pin_code or lo_mhz or locked or params_loaded) begin
        if (locked && lo_mhz >= lowest[0] && lo_mhz <= top) table_code = code_of_mhz(lo_mhz);
        else table_code = -1;
        band_ok = (table_code >= 0 && pin_code == table_code);
        params_ok = (params_loaded && pin_code == params_code);
    end

    always begin
        #(STEP_FS);
        t_now = $realtime * 1e-15;
        powered = (vdd - vss > 0.5 * vdd_cal) && (vdd_buf - vss > 0.5 * vdd_cal) && vdd_cal > 0.0;
        lod = 0.5 * (lo_p - lo_n);
        run_high = (lod > run_high) ? lod : run_high;
        run_low = (lod < run_low) ? lod : run_low;

        // A rising zero crossing closes one LO period
        if (lod_last < 0.0 && lod >= 0.0) begin
            t_cross_before = t_cross;
            t_cross = t_now - (STEP_FS * 1e-15) * lod / (lod - lod_last);
            if (t_cross_before > 0.0) begin
                lo_high = run_high;
                lo_low = run_low;
                lo_amp = 0.5 * (lo_high - lo_low);
                w = 2.0 * Pi / (t_cross - t_cross_before);
                lo_mhz = $rtoi($floor(1e-6 / (t_cross - t_cross_before) + 0.5));
                locked = (lo_amp > 0.0);
                // LOd = A e^(j(w (t - t_c) - pi/2)); solve with its phasor at t = t_c
                if (locked && params_path != "") solve_links(w, 0.0, -lo_amp);
            end
            run_high = lod;
            run_low = lod;
        end
        lod_last = lod;

        // An LO that stops for two of its periods unlocks the model
        if (locked && t_now - t_cross > 4.0 * Pi / w) begin
            locked = 1'b0;
            lo_mhz = 0;
        end

        // Outputs: a sine at the fundamental around the calibrated mean, on a live supply,
        // only with the parameters of the band code on the pins
        if (locked && powered && params_ok) begin
            scale = (vdd_buf - vss) / vdd_cal;
            out_i_p = vss + scale * buf_dc[0] + out_amp[0] * $cos(w * (t_now - t_cross) + out_phase[0]);
            out_q_p = vss + scale * buf_dc[1] + out_amp[1] * $cos(w * (t_now - t_cross) + out_phase[1]);
            out_i_n = vss + scale * buf_dc[2] + out_amp[2] * $cos(w * (t_now - t_cross) + out_phase[2]);
            out_q_n = vss + scale * buf_dc[3] + out_amp[3] * $cos(w * (t_now - t_cross) + out_phase[3]);
        end else begin
            out_i_p = vss;
            out_q_p = vss;
            out_i_n = vss;
            out_q_n = vss;
        end
    end

endmodule
