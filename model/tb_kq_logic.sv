// Self-checking logic bench around the kq_top model (Icarus)
//
// Checks, each one counted as passed or failed and printed as one line:
//   (a) every band code 0..7 on the pins: en and en_b are the thermometer code and its
//       complement, as written out below, and the model's pin_code is the code;
//   (b) every frequency edge of the band table (4899, 4900, 5399, 5400, 5401, 5900, 5901 MHz),
//       the LO a sine of 0.2 V on each pin (lo_n = -lo_p): lo_mhz is the frequency, table_code
//       is the code written out below, the pins driven with that code give band_ok 1 and its
//       thermometer code on en; outside the table every code on the pins gives band_ok 0;
//   (c) a wrong code on the pins at 5400 MHz (3 and 5) gives band_ok 0;
// and, all through (a) to (c), no output or status of the model is unknown: en, en_b, band_ok,
// params_ok, powered and locked not X or Z, the four real outputs not NaN or infinite.
//
// The expected values are written out here and not computed with the decoder's own expression,
// so that a slip in the decoder cannot hide in the bench.
// Prints one line per check, "# passed N" and "failures = N". Run from the project's root (the
// model reads data/kq_band_table.spice and the test parameter set below by relative path).
// Plusargs: those of the model (+kq_params=FILE, +kq_band_table=FILE).

`timescale 1fs / 1fs

module tb_kq_logic;

    localparam real Pi = 3.14159265358979323846;
    localparam real LoAmp = 0.2;          // V on each pin
    localparam int  StepFs = 1000;        // the model's time step, and the LO source's
    localparam int  SettlePeriods = 8;    // LO periods after a change of frequency: two to measure, the rest margin
    localparam int  PinSettleFs = 2000;   // after a change of the band pins

    real  lo_p = 0.0;
    real  lo_n = 0.0;
    real  vdd = 1.2;
    real  vdd_buf = 1.2;
    real  vss = 0.0;
    logic [2:0] band = 3'd0;
    real  out_i_p, out_q_p, out_i_n, out_q_n;

    // The test parameter set (band code 4 at 5.4 GHz), so that the outputs run at 5400 MHz
    kq_top #(.PARAMS("tests/cases/model/ideal_5g4_code4.params"), .STEP_FS(StepFs)) dut (
        .lo_p(lo_p), .lo_n(lo_n), .band0(band[0]), .band1(band[1]), .band2(band[2]),
        .out_i_p(out_i_p), .out_q_p(out_q_p), .out_i_n(out_i_n), .out_q_n(out_q_n),
        .vdd(vdd), .vdd_buf(vdd_buf), .vss(vss)
    );

    // Thermometer codes, written out: en and en_b for band codes 0..7
    logic [6:0] thermometer [8] = '{7'b0000000, 7'b0000001, 7'b0000011, 7'b0000111,
                                   7'b0001111, 7'b0011111, 7'b0111111, 7'b1111111};
    logic [6:0] complement [8]  = '{7'b1111111, 7'b1111110, 7'b1111100, 7'b1111000,
                                   7'b1110000, 7'b1100000, 7'b1000000, 7'b0000000};

    // Table edges and their codes, written out from data/kq_band_table.spice (-1: outside)
    int edge_mhz [7]  = '{4899, 4900, 5399, 5400, 5401, 5900, 5901};
    int edge_code [7] = '{  -1,    0,    3,    4,    4,    7,   -1};

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("ok   %s", what);
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // LO source: a phase accumulator, so that a change of frequency leaves the sine continuous
    real freq_mhz = 5400.0;
    real phase = 0.0;
    always begin
        #(StepFs);
        phase = phase + 2.0 * Pi * freq_mhz * 1e6 * StepFs * 1e-15;
        if (phase >= 2.0 * Pi) phase = phase - 2.0 * Pi;
        lo_p = LoAmp * $sin(phase);
        lo_n = -lo_p;
    end

    task automatic run_periods(input int periods);
        #(periods * 1e9 / freq_mhz);
    endtask

    // Unknown watch: every model step while the checks run
    function automatic bit real_unknown(input real value);
        return (value != value) || value > 1e30 || value < -1e30;
    endfunction

    bit checking = 0;
    int unknown_samples = 0;
    always begin
        #(StepFs);
        if (checking) begin
            // X or Z in any bit makes the reduction XOR X. $isunknown is not used: Icarus 13.0
            // returned 1 from it for concatenations whose bits were all 0 or 1, here at times and
            // always for {a, b} of two known logic variables in a four-line module.
            if ((^{dut.en, dut.en_b, dut.band_ok, dut.params_ok, dut.powered, dut.locked}) === 1'bx
                    || real_unknown(out_i_p) || real_unknown(out_q_p)
                    || real_unknown(out_i_n) || real_unknown(out_q_n)) begin
                if (unknown_samples < 5) begin
                    $display("unknown at %0t fs: en = %b, en_b = %b, band_ok = %b, params_ok = %b, powered = %b, locked = %b, out = %g %g %g %g",
                             $time, dut.en, dut.en_b, dut.band_ok, dut.params_ok, dut.powered, dut.locked,
                             out_i_p, out_q_p, out_i_n, out_q_n);
                end
                unknown_samples++;
            end
        end
    end

    initial begin
        string what;
        int code;

        // The LO runs at 5400 MHz from the start; lock first
        run_periods(SettlePeriods);
        checking = 1;

        // (a) every code on the pins
        for (code = 0; code < 8; code++) begin
            band = 3'(code);
            #(PinSettleFs);
            $sformat(what, "(a) pins %0d: en = %b (want %b), en_b = %b (want %b), pin_code = %0d",
                     code, dut.en, thermometer[code], dut.en_b, complement[code], dut.pin_code);
            check(dut.en === thermometer[code] && dut.en_b === complement[code]
                  && dut.pin_code == code, what);
        end

        // (b) every edge of the table
        for (int e = 0; e < 7; e++) begin
            freq_mhz = edge_mhz[e];
            run_periods(SettlePeriods);
            $sformat(what, "(b) %0d MHz: lo_mhz = %0d", edge_mhz[e], dut.lo_mhz);
            check(dut.lo_mhz == edge_mhz[e], what);
            $sformat(what, "(b) %0d MHz: table_code = %0d (want %0d)", edge_mhz[e], dut.table_code, edge_code[e]);
            check(dut.table_code == edge_code[e], what);
            if (edge_code[e] >= 0) begin
                band = 3'(edge_code[e]);
                #(PinSettleFs);
                $sformat(what, "(b) %0d MHz, pins %0d: band_ok = %b, en = %b (want %b)", edge_mhz[e],
                         edge_code[e], dut.band_ok, dut.en, thermometer[edge_code[e]]);
                check(dut.band_ok === 1'b1 && dut.en === thermometer[edge_code[e]], what);
            end else begin
                for (code = 0; code < 8; code++) begin
                    band = 3'(code);
                    #(PinSettleFs);
                    $sformat(what, "(b) %0d MHz, outside the table, pins %0d: band_ok = %b (want 0), en = %b (want %b)",
                             edge_mhz[e], code, dut.band_ok, dut.en, thermometer[code]);
                    check(dut.band_ok === 1'b0 && dut.en === thermometer[code], what);
                end
            end
        end

        // (c) a wrong code at 5400 MHz
        freq_mhz = 5400.0;
        run_periods(SettlePeriods);
        for (int k = 0; k < 2; k++) begin
            code = (k == 0) ? 3 : 5;
            band = 3'(code);
            #(PinSettleFs);
            $sformat(what, "(c) 5400 MHz, wrong pins %0d: lo_mhz = %0d, table_code = %0d, pin_code = %0d, band_ok = %b (want 0)",
                     code, dut.lo_mhz, dut.table_code, dut.pin_code, dut.band_ok);
            check(dut.lo_mhz == 5400 && dut.table_code == 4 && dut.pin_code == code
                  && dut.band_ok === 1'b0, what);
        end

        // The unknown watch over all of the above
        checking = 0;
        $sformat(what, "no output or status unknown during the checks: %0d unknown samples", unknown_samples);
        check(unknown_samples == 0, what);

        $display("# passed %0d", passed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
