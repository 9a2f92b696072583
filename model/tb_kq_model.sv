// Model run in the form of the quad deck: the LO as a sine, the band pins from the table,
// the supplies as real values; writes the outputs and the model's link B nodes as a table that
// the quad measurement script reads (time first, one named column each).
//
// Plusargs: +freq_mhz=N (LO frequency, whole MHz), +lo_amp=V (amplitude of (lo_p - lo_n)/2 at
// the pins, default the first parameter set's lo_amp), +vdd=V,
// +periods=N (run length, default 40), +write=N (last N periods written, default 25),
// +out=FILE, +kq_params=FILE, +band=N (force the band pins, default the table's code for the
// frequency).

`timescale 1fs / 1fs

module tb_kq_model;

    import kq_band_table_pkg::*;

    localparam real Pi = 3.14159265358979323846;

    real  lo_p = 0.0;
    real  lo_n = 0.0;
    real  vdd = 1.2;
    real  vdd_buf = 1.2;
    real  vss = 0.0;
    logic [2:0] band = 3'd0;
    real  out_i_p, out_q_p, out_i_n, out_q_n;

    kq_top dut (
        .lo_p(lo_p), .lo_n(lo_n), .band0(band[0]), .band1(band[1]), .band2(band[2]),
        .out_i_p(out_i_p), .out_q_p(out_q_p), .out_i_n(out_i_n), .out_q_n(out_q_n),
        .vdd(vdd), .vdd_buf(vdd_buf), .vss(vss)
    );

    int   freq_mhz = 5400;
    real  lo_amp = 0.2;
    int   periods = 40;
    int   write_periods = 25;
    int   forced_band = -1;
    string out_path = "model.dat";
    real  f;
    real  step_s;
    int   channel;
    int   code;

    initial begin
        void'($value$plusargs("freq_mhz=%d", freq_mhz));
        void'($value$plusargs("vdd=%g", vdd));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("write=%d", write_periods));
        void'($value$plusargs("band=%d", forced_band));
        void'($value$plusargs("out=%s", out_path));
        vdd_buf = vdd;
        f = freq_mhz * 1e6;
        step_s = 1e-15 * dut.STEP_FS;

        // Band pins from the one table, unless forced; the LO amplitude once the parameters are read
        #1;
        if (!$value$plusargs("lo_amp=%g", lo_amp)) lo_amp = dut.lo_amp_cal;
        code = (forced_band >= 0) ? forced_band : code_of_mhz(freq_mhz);
        if (code < 0) $fatal(1, "tb_kq_model: %0d MHz is outside the band table", freq_mhz);
        band = 3'(code);
        $display("band_code = %0d", code);

        channel = $fopen(out_path, "w");
        if (channel == 0) $fatal(1, "tb_kq_model: cannot write %s", out_path);
        $fdisplay(channel, "time out_i_p out_q_p out_i_n out_q_n b0 b1 b2 b3");
    end

    // LO source: lo_p - lo_n = 2 lo_amp sin(2 pi f t)
    always begin
        #(dut.STEP_FS);
        lo_p = lo_amp * $sin(2.0 * Pi * f * $realtime * 1e-15);
        lo_n = -lo_p;
    end

    // Record the last periods; the link B nodes as sines of the solved phasors
    always @(out_i_p or out_q_p or out_i_n or out_q_n) begin
        real t;
        real phase;
        real b [4];
        t = $realtime * 1e-15;
        if (t >= (periods - write_periods) / f && channel != 0) begin
            for (int k = 0; k < 4; k++) begin
                phase = dut.w * (t - dut.t_cross);
                b[k] = dut.v_re[4 + k] * $cos(phase) - dut.v_im[4 + k] * $sin(phase);
            end
            $fdisplay(channel, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", t, out_i_p, out_q_p,
                      out_i_n, out_q_n, b[0], b[1], b[2], b[3]);
        end
    end

    initial begin
        #1;
        #(periods * 1e15 / (freq_mhz * 1e6) + 2 * dut.STEP_FS);
        $display("model_lo_mhz = %0d", dut.lo_mhz);
        $display("model_pin_code = %0d", dut.pin_code);
        $display("model_table_code = %0d", dut.table_code);
        $display("model_band_ok = %0d", dut.band_ok);
        $display("model_params_ok = %0d", dut.params_ok);
        $display("model_lo_in_range = %0d", dut.lo_in_range);
        $display("model_iterations = %0d", dut.iterations);
        $display("model_lo_amp = %.9e", dut.lo_amp);
        for (int k = 0; k < 2; k++) begin
            $display("model_input_amp_%0d = %.9e", k, $sqrt(dut.x_re[2 * k] ** 2 + dut.x_im[2 * k] ** 2));
        end
        for (int k = 0; k < 8; k++) begin
            $display("model_node_amp_%0d = %.9e", k, dut.now_node_amp[k]);
        end
        $fclose(channel);
        channel = 0;
        $finish;
    end

endmodule
