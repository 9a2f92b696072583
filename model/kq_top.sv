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
//      phase and amplitude against the node amplitude in dB taken as straight lines through
//      the values measured in the run, placed at the node amplitude of the model's own solution
//      of that run (not the transistors' node amplitude, which the model misses by its load
//      fit's residual: read there, the path's AM-to-PM would turn that miss into phase).
//   5. The outputs: out(t) = dc + |out| cos(w t + arg out), a sine at the fundamental.
//
// Every parameter comes from the model bench's two whole-circuit runs at one corner,
// frequency and band code (a parameter file, +kq_params=FILE or PARAMS). Admittances are kept
// as a conductance and a capacitance, and xi as a delay, so the model also runs at other
// frequencies of the same band code; the band table says which code a frequency needs.
//
// LO amplitude. A file may hold several sets, each from the model bench at one LO amplitude
// (lines "set 0", "set 1", ... in rising LO amplitude; a file without them is one set). Each
// set, solved alone at its own LO amplitude, gives the amplitude at which each of its
// parameters was taken: the LO for the input stage, the gate for an inverter's gm, xi and
// output admittance, the node itself for its capacitor and load. At another LO amplitude each
// parameter is read from the sets at its own amplitude, as a straight line in ln(amplitude)
// between the two sets around it and held at the end sets outside them (a describing function
// of each element), and the node equations are solved again until the amplitudes stop moving.
// Each buffer path takes the straight lines in dB between its sets' points, and its end sets'
// own lines outside them. With one set every parameter stays at its value, as in one run; at a
// set's own LO amplitude the model is that set's alone.
//
// Status for benches: lo_mhz (whole MHz, 0 until measured), table_code (the table's code for
// lo_mhz, -1 outside it), pin_code (the decoder's thermometer count, -1 when not a thermometer
// code), band_ok (pin_code is the table's code), params_ok (parameters read, for pin_code),
// lo_in_range (the LO amplitude lies between the lowest and highest set's, within 1% of the
// set's own with one set), iterations (solves of the last period).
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
    localparam int MaxSets = 8;
    localparam int MaxIterations = 200;
    localparam real Relax = 0.7;        // share of each new amplitude taken per iteration
    localparam real Tolerance = 1e-10;  // largest relative move of an amplitude when solved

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
    logic lo_in_range = 1'b0;
    int   iterations = 0;

    // Parameters of one corner, frequency and code, per set (one LO amplitude each)
    string params_path;
    string params_corner = "";
    int    params_code = -1;
    real   params_freq_ghz = 0.0;
    int    sets = 0;
    real   set_lo_amp [MaxSets];
    real   set_h_re [MaxSets][2];
    real   set_h_im [MaxSets][2];
    real   set_gm [MaxSets][Nodes];
    real   set_tau [MaxSets][Nodes];
    real   set_go [MaxSets][Nodes];
    real   set_co [MaxSets][Nodes];
    real   set_gc [MaxSets][Nodes];
    real   set_cc [MaxSets][Nodes];
    real   set_gl [MaxSets][Nodes];
    real   set_cl [MaxSets][Nodes];
    int    set_buf_node [MaxSets][4];
    real   set_buf_phase [MaxSets][4];
    real   set_buf_phase_slope [MaxSets][4];
    real   set_buf_amp [MaxSets][4];
    real   set_buf_amp_slope [MaxSets][4];
    real   set_buf_node_amp [MaxSets][4];    // the transistors' node amplitude, V
    real   set_buf_dc [MaxSets][4];
    // The amplitude at which each parameter of a set was taken, from the set's own solution
    real   set_gate_amp [MaxSets][Nodes];  // inverter k's gate
    real   set_node_amp [MaxSets][Nodes];  // node k
    // Each buffer path's phase and amplitude were measured at its node's amplitude in the run;
    // the model's own solution of that set puts the node at set_node_amp, a little off (the load
    // fit's residual), and the path takes its measured values there, so that the model's node
    // error does not turn into phase through the path's AM-to-PM

    // Parameters at the present amplitudes, the ones the node equations use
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
    real   lo_amp_cal = 0.0;          // amplitude of (lo_p - lo_n)/2 in the first set's run, V
    int    buf_node [4];          // link B node of each output, I+ Q+ I- Q-
    real   buf_dc [4];            // output mean, V, at vdd_cal

    // Solution of one period, read by benches
    real   x_re [4];              // link A's inputs p, p, n, n
    real   x_im [4];
    real   v_re [Nodes];
    real   v_im [Nodes];
    real   now_gate_amp [Nodes];  // amplitudes of that solution at each inverter's gate
    real   now_node_amp [Nodes];  // and at each node
    real   ctl_gate_amp [Nodes];  // the amplitudes at which the working parameters are taken
    real   ctl_node_amp [Nodes];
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

    // Read the parameter file: one "name value" per line, '#' starts a comment; "set N" opens
    // set N (0, 1, ... in order), and a file without such lines is set 0 alone
    task automatic read_params(input string path);
        int channel;
        int number;
        string line;
        string name;
        string text;
        real value;
        int index;
        int seen [MaxSets];
        int s;
        string corner_seen;
        int code_seen;
        real freq_seen;
        real vdd_seen;
        channel = $fopen(path, "r");
        if (channel == 0) begin
            $fatal(1, "kq_top model: cannot open parameter file %s", path);
        end
        number = 0;
        s = 0;
        sets = 1;
        for (int k = 0; k < MaxSets; k++) seen[k] = 0;
        while ($fgets(line, channel) > 0) begin
            number++;
            if (line.len() < 2 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %s", name, text) != 2) begin
                $fatal(1, "kq_top model: %s line %0d is garbled: %s", path, number, line);
            end
            if (name == "set") begin
                if ($sscanf(text, "%d", index) != 1 || index != (seen[0] == 0 ? 0 : sets)
                    || index >= MaxSets) begin
                    $fatal(1, "kq_top model: %s line %0d opens set %s, not the next of at most %0d",
                           path, number, text, MaxSets);
                end
                s = index;
                sets = index + 1;
                continue;
            end
            seen[s]++;
            if (name == "corner") begin
                if (s == 0) params_corner = text;
                else if (text != params_corner) begin
                    $fatal(1, "kq_top model: %s set %0d is of corner %s, set 0 of %s", path, s, text,
                           params_corner);
                end
                continue;
            end
            if ($sscanf(text, "%g", value) != 1) begin
                $fatal(1, "kq_top model: %s line %0d has no number: %s", path, number, line);
            end
            if (name == "band_code") begin
                if (s == 0) params_code = $rtoi(value);
                else if ($rtoi(value) != params_code) begin
                    $fatal(1, "kq_top model: %s set %0d is of band code %0d, set 0 of %0d", path, s,
                           $rtoi(value), params_code);
                end
            end
            else if (name == "freq_ghz") begin
                if (s == 0) params_freq_ghz = value;
                else if (value != params_freq_ghz) begin
                    $fatal(1, "kq_top model: %s set %0d is at %g GHz, set 0 at %g GHz", path, s,
                           value, params_freq_ghz);
                end
            end
            else if (name == "vdd") begin
                if (s == 0) vdd_cal = value;
                else if (value != vdd_cal) begin
                    $fatal(1, "kq_top model: %s set %0d is at vdd %g V, set 0 at %g V", path, s,
                           value, vdd_cal);
                end
            end
            else if (name == "lo_amp") set_lo_amp[s] = value;
            else if ($sscanf(name, "h_re_%d", index) == 1) set_h_re[s][index] = value;
            else if ($sscanf(name, "h_im_%d", index) == 1) set_h_im[s][index] = value;
            else if ($sscanf(name, "gm_%d", index) == 1) set_gm[s][index] = value;
            else if ($sscanf(name, "tau_%d", index) == 1) set_tau[s][index] = value;
            else if ($sscanf(name, "go_%d", index) == 1) set_go[s][index] = value;
            else if ($sscanf(name, "co_%d", index) == 1) set_co[s][index] = value;
            else if ($sscanf(name, "gc_%d", index) == 1) set_gc[s][index] = value;
            else if ($sscanf(name, "cc_%d", index) == 1) set_cc[s][index] = value;
            else if ($sscanf(name, "gl_%d", index) == 1) set_gl[s][index] = value;
            else if ($sscanf(name, "cl_%d", index) == 1) set_cl[s][index] = value;
            else if ($sscanf(name, "buf_node_%d", index) == 1) set_buf_node[s][index] = $rtoi(value);
            else if ($sscanf(name, "buf_phase_slope_%d", index) == 1) set_buf_phase_slope[s][index] = value;
            else if ($sscanf(name, "buf_phase_%d", index) == 1) set_buf_phase[s][index] = value;
            else if ($sscanf(name, "buf_amp_slope_%d", index) == 1) set_buf_amp_slope[s][index] = value;
            else if ($sscanf(name, "buf_node_amp_%d", index) == 1) set_buf_node_amp[s][index] = value;
            else if ($sscanf(name, "buf_amp_%d", index) == 1) set_buf_amp[s][index] = value;
            else if ($sscanf(name, "buf_dc_%d", index) == 1) set_buf_dc[s][index] = value;
            else begin
                $fatal(1, "kq_top model: %s line %0d names an unknown parameter %s", path, number, name);
            end
        end
        $fclose(channel);
        // Each set: 4 scalars, the corner, the LO amplitude, 4 input-stage terms, 8 x 8 node
        // terms, 4 x 7 buffer terms
        for (int k = 0; k < sets; k++) begin
            if (seen[k] != 5 + 4 + 64 + 28) begin
                $fatal(1, "kq_top model: %s set %0d holds %0d parameters, not %0d", path, k, seen[k],
                       5 + 4 + 64 + 28);
            end
            for (int o = 0; o < 4; o++) begin
                if (set_buf_node[k][o] != set_buf_node[0][o]) begin
                    $fatal(1, "kq_top model: %s set %0d takes output %0d from node %0d, set 0 from %0d",
                           path, k, o, set_buf_node[k][o], set_buf_node[0][o]);
                end
            end
            if (!(set_lo_amp[k] > 0.0) || (k > 0 && !(set_lo_amp[k] > set_lo_amp[k - 1]))) begin
                $fatal(1, "kq_top model: %s set %0d has LO amplitude %g V, not above 0 and the set before",
                       path, k, set_lo_amp[k]);
            end
        end
        lo_amp_cal = set_lo_amp[0];
        for (int o = 0; o < 4; o++) buf_node[o] = set_buf_node[0][o];
        $display("kq_top model: %s: corner %s, %.4f GHz, band code %0d, %0d set(s)", path,
                 params_corner, params_freq_ghz, params_code, sets);
        calibrate_sets();
    endtask

    // Working parameters from set s alone
    task automatic take_set(input int s);
        for (int i = 0; i < 2; i++) begin
            h_re[i] = set_h_re[s][i];
            h_im[i] = set_h_im[s][i];
        end
        for (int k = 0; k < Nodes; k++) begin
            gm[k] = set_gm[s][k];
            tau[k] = set_tau[s][k];
            go[k] = set_go[s][k];
            co[k] = set_co[s][k];
            gc[k] = set_gc[s][k];
            cc[k] = set_cc[s][k];
            gl[k] = set_gl[s][k];
            cl[k] = set_cl[s][k];
        end
    endtask

    // The amplitudes of the present solution at each inverter's gate and each node
    task automatic read_amplitudes();
        for (int k = 0; k < Nodes; k++) begin
            now_node_amp[k] = $sqrt(v_re[k] ** 2 + v_im[k] ** 2);
            if (k < 4) now_gate_amp[k] = $sqrt(x_re[(k + 1) % 4] ** 2 + x_im[(k + 1) % 4] ** 2);
            else now_gate_amp[k] = now_node_amp[(k + 1) % 4];
        end
    endtask

    // Each set solved alone at its own LO amplitude gives its parameters' amplitudes; they must
    // rise from set to set, so that each parameter is one line between two neighbouring sets
    task automatic calibrate_sets();
        real omega;
        omega = 2.0 * Pi * params_freq_ghz * 1e9;
        for (int s = 0; s < sets; s++) begin
            take_set(s);
            solve_linear(omega, 0.0, -set_lo_amp[s]);
            read_amplitudes();
            for (int o = 0; o < 4; o++) begin
                $display("kq_top model: set %0d, output %0d: the model puts its node %.3f dB from the transistors'",
                         s, o, 20.0 * $log10(now_node_amp[buf_node[o]] / set_buf_node_amp[s][o]));
            end
            for (int k = 0; k < Nodes; k++) begin
                set_gate_amp[s][k] = now_gate_amp[k];
                set_node_amp[s][k] = now_node_amp[k];
                if (s > 0 && !(set_gate_amp[s][k] > set_gate_amp[s - 1][k]
                               && set_node_amp[s][k] > set_node_amp[s - 1][k])) begin
                    $fatal(1, "kq_top model: set %0d does not raise the amplitudes of inverter and node %0d",
                           s, k);
                end
            end
        end
    endtask

    // Where amplitude a lies among the sets' amplitudes (kind 0: the LO, 1: inverter k's gate,
    // 2: node k): the set below and the share of the set above, on a line in ln(amplitude),
    // held at the end sets outside them
    task automatic weights_of(input int kind, input int k, input real a, output int below,
                              output real share);
        real x [MaxSets];
        below = 0;
        share = 0.0;
        if (sets == 1) return;
        for (int s = 0; s < sets; s++) begin
            case (kind)
                0: x[s] = set_lo_amp[s];
                1: x[s] = set_gate_amp[s][k];
                default: x[s] = set_node_amp[s][k];
            endcase
        end
        if (a <= x[0]) return;
        if (a >= x[sets - 1]) begin
            below = sets - 2;
            share = 1.0;
            return;
        end
        for (int s = 0; s + 1 < sets; s++) begin
            if (a <= x[s + 1]) begin
                below = s;
                share = $ln(a / x[s]) / $ln(x[s + 1] / x[s]);
                return;
            end
        end
    endtask

    function automatic real blend(input real y0, input real y1, input real share);
        return y0 + share * (y1 - y0);
    endfunction

    // Working parameters at the LO amplitude and at amplitudes of the gates and nodes
    task automatic take_amplitudes(input real lo);
        int i;
        real f;
        int j;
        weights_of(0, 0, lo, i, f);
        j = (sets == 1) ? i : i + 1;
        for (int m = 0; m < 2; m++) begin
            h_re[m] = blend(set_h_re[i][m], set_h_re[j][m], f);
            h_im[m] = blend(set_h_im[i][m], set_h_im[j][m], f);
        end
        for (int k = 0; k < Nodes; k++) begin
            weights_of(1, k, ctl_gate_amp[k], i, f);
            j = (sets == 1) ? i : i + 1;
            gm[k] = blend(set_gm[i][k], set_gm[j][k], f);
            tau[k] = blend(set_tau[i][k], set_tau[j][k], f);
            go[k] = blend(set_go[i][k], set_go[j][k], f);
            co[k] = blend(set_co[i][k], set_co[j][k], f);
            weights_of(2, k, ctl_node_amp[k], i, f);
            j = (sets == 1) ? i : i + 1;
            gc[k] = blend(set_gc[i][k], set_gc[j][k], f);
            cc[k] = blend(set_cc[i][k], set_cc[j][k], f);
            gl[k] = blend(set_gl[i][k], set_gl[j][k], f);
            cl[k] = blend(set_cl[i][k], set_cl[j][k], f);
        end
    endtask

    // Solve the eight node equations at omega for the input LOd = lod_re + j lod_im, with the
    // working parameters as they stand
    task automatic solve_linear(input real omega, input real lod_re, input real lod_im);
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

    endtask

    // Solve at the LO phasor LOd: the parameters at the amplitudes of the last solution, taken
    // a share Relax of the way each time, until no amplitude moves by more than Tolerance of
    // itself; then the buffer paths
    task automatic solve_links(input real omega, input real lod_re, input real lod_im);
        real lo;
        real move;
        int nearest;
        lo = $sqrt(lod_re ** 2 + lod_im ** 2);
        nearest = 0;
        for (int s = 1; s < sets; s++) begin
            if ($abs($ln(set_lo_amp[s] / lo)) < $abs($ln(set_lo_amp[nearest] / lo))) nearest = s;
        end
        // within the sets' range, allowing 0.1% for the model's own LO measurement
        lo_in_range = (sets == 1) ? ($abs(lo / set_lo_amp[0] - 1.0) <= 0.01)
                                  : (lo >= 0.999 * set_lo_amp[0] && lo <= 1.001 * set_lo_amp[sets - 1]);
        take_set(nearest);
        iterations = 0;
        move = 1.0;
        while (move > Tolerance) begin
            if (iterations == MaxIterations) begin
                $fatal(1, "kq_top model: the node amplitudes still move by %g after %0d solves", move,
                       MaxIterations);
            end
            solve_linear(omega, lod_re, lod_im);
            iterations++;
            read_amplitudes();
            move = 0.0;
            for (int k = 0; k < Nodes; k++) begin
                if (iterations > 1) begin
                    move = ($abs(now_gate_amp[k] / ctl_gate_amp[k] - 1.0) > move)
                           ? $abs(now_gate_amp[k] / ctl_gate_amp[k] - 1.0) : move;
                    move = ($abs(now_node_amp[k] / ctl_node_amp[k] - 1.0) > move)
                           ? $abs(now_node_amp[k] / ctl_node_amp[k] - 1.0) : move;
                    ctl_gate_amp[k] += Relax * (now_gate_amp[k] - ctl_gate_amp[k]);
                    ctl_node_amp[k] += Relax * (now_node_amp[k] - ctl_node_amp[k]);
                end else begin
                    move = 1.0;
                    ctl_gate_amp[k] = now_gate_amp[k];
                    ctl_node_amp[k] = now_node_amp[k];
                end
            end
            if (move > Tolerance) take_amplitudes(lo);
        end

        // Buffer paths: the lines between the two sets around the node's amplitude, or the end
        // set's own line outside them
        for (int o = 0; o < 4; o++) begin
            real amp;
            real db;
            int s;
            real f;
            real phase_deg;
            amp = $sqrt(v_re[buf_node[o]] ** 2 + v_im[buf_node[o]] ** 2);
            s = -1;
            for (int m = 0; m + 1 < sets; m++) begin
                if (amp >= set_node_amp[m][buf_node[o]] && amp <= set_node_amp[m + 1][buf_node[o]]) s = m;
            end
            if (s >= 0) begin
                f = $ln(amp / set_node_amp[s][buf_node[o]])
                    / $ln(set_node_amp[s + 1][buf_node[o]] / set_node_amp[s][buf_node[o]]);
                phase_deg = blend(set_buf_phase[s][o], set_buf_phase[s + 1][o], f);
                out_amp[o] = blend(set_buf_amp[s][o], set_buf_amp[s + 1][o], f);
                buf_dc[o] = blend(set_buf_dc[s][o], set_buf_dc[s + 1][o], f);
            end else begin
                s = (amp < set_node_amp[0][buf_node[o]]) ? 0 : sets - 1;
                db = 20.0 * $log10(amp / set_node_amp[s][buf_node[o]]);
                phase_deg = set_buf_phase[s][o] + set_buf_phase_slope[s][o] * db;
                out_amp[o] = set_buf_amp[s][o] + set_buf_amp_slope[s][o] * db;
                buf_dc[o] = set_buf_dc[s][o];
            end
            out_phase[o] = $atan2(v_im[buf_node[o]], v_re[buf_node[o]]) + phase_deg * Pi / 180.0;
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
