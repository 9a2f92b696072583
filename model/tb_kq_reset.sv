// Reset test of the kq_top model (Icarus): power-up from 0 V with the band pins and the LO live
//
// vdd and vdd_buf ramp linearly from 0 to 1.2 V (vss at 0 V); the band pins are driven with the
// test parameter set's code 4 from time 0, and the LO runs at 5400 MHz (table code 4), a sine of
// 0.2 V on each pin (lo_n = -lo_p), from time 0. After the ramp and a few LO periods, every output
// is watched over a window of LO periods and counted once if it is unknown in it:
//   - each of the decoder's 14 bits en[6:0] and en_b[6:0], X or Z at any step;
//   - the status bits band_ok and params_ok, X or Z at any step;
//   - each of the four real outputs, NaN or infinite at any step, or dead: never more than
//     1 mV away from vss over the window although the supplies are up, the parameters are
//     loaded and the LO is locked (said on its own line, with the model's status).
// Prints the state at the end of the ramp, one line per unknown output, and "unknown_outputs = N".
// Run from the project's root (the model reads data/kq_band_table.spice and the parameter set
// below by relative path). Plusargs: those of the model (+kq_params=FILE, +kq_band_table=FILE).

`timescale 1fs / 1fs

module tb_kq_reset;

    localparam real Pi = 3.14159265358979323846;
    localparam real LoAmp = 0.2;          // V on each pin
    localparam real FreqMhz = 5400.0;     // table code 4, the parameter set's code
    localparam int  Code = 4;
    localparam real VddOn = 1.2;          // V
    localparam int  RampFs = 2000000;     // 2 ns supply ramp, about 11 LO periods
    localparam int  StepFs = 1000;        // the model's time step, and the LO source's
    localparam int  SettlePeriods = 4;    // after the ramp, before the watch
    localparam int  WatchPeriods = 10;    // the watch window
    localparam real DeadV = 1e-3;         // an output within this of vss all through the window is dead

    real  lo_p = 0.0;
    real  lo_n = 0.0;
    real  vdd = 0.0;
    real  vdd_buf = 0.0;
    real  vss = 0.0;
    logic [2:0] band = 3'(Code);          // driven from time 0
    real  out_i_p, out_q_p, out_i_n, out_q_n;

    kq_top #(.PARAMS("tests/cases/model/ideal_5g4_code4.params"), .STEP_FS(StepFs)) dut (
        .lo_p(lo_p), .lo_n(lo_n), .band0(band[0]), .band1(band[1]), .band2(band[2]),
        .out_i_p(out_i_p), .out_q_p(out_q_p), .out_i_n(out_i_n), .out_q_n(out_q_n),
        .vdd(vdd), .vdd_buf(vdd_buf), .vss(vss)
    );

    // LO from time 0, and the supply ramp
    always begin
        #(StepFs);
        lo_p = LoAmp * $sin(2.0 * Pi * FreqMhz * 1e6 * $realtime * 1e-15);
        lo_n = -lo_p;
        vdd = ($realtime >= RampFs) ? VddOn : VddOn * $realtime / RampFs;
        vdd_buf = vdd;
    end

    function automatic bit real_unknown(input real value);
        return (value != value) || value > 1e30 || value < -1e30;
    endfunction

    // The watch: what went unknown, and how far each real output left vss
    bit   watching = 0;
    logic [13:0] bits_unknown = '0;       // {en, en_b}, one flag a bit
    bit   band_ok_unknown = 0;
    bit   params_ok_unknown = 0;
    bit   real_bad [4] = '{0, 0, 0, 0};
    real  swing [4] = '{0.0, 0.0, 0.0, 0.0};
    bit   ready_all = 1;                  // powered, params_ok and locked at every step of the window
    real  outs [4];

    always begin
        #(StepFs);
        if (watching) begin
            logic [13:0] word;
            word = {dut.en, dut.en_b};
            // bit by bit, X or Z (=== on each bit; $isunknown is not used, see tb_kq_logic.sv)
            for (int b = 0; b < 14; b++) begin
                if (word[b] !== 1'b0 && word[b] !== 1'b1) bits_unknown[b] = 1'b1;
            end
            if (dut.band_ok !== 1'b0 && dut.band_ok !== 1'b1) band_ok_unknown = 1;
            if (dut.params_ok !== 1'b0 && dut.params_ok !== 1'b1) params_ok_unknown = 1;
            if (!(dut.powered === 1'b1 && dut.params_ok === 1'b1 && dut.locked === 1'b1)) ready_all = 0;
            outs[0] = out_i_p; outs[1] = out_q_p; outs[2] = out_i_n; outs[3] = out_q_n;
            for (int o = 0; o < 4; o++) begin
                if (real_unknown(outs[o])) real_bad[o] = 1;
                else if (outs[o] - vss > swing[o]) swing[o] = outs[o] - vss;
                else if (vss - outs[o] > swing[o]) swing[o] = vss - outs[o];
            end
        end
    end

    string names [4] = '{"out_i_p", "out_q_p", "out_i_n", "out_q_n"};
    int unknown;

    initial begin
        #(RampFs + StepFs);
        $display("ramp done at %0t fs: vdd = %g V, vdd_buf = %g V, en = %b, en_b = %b, band_ok = %b, params_ok = %b, powered = %b, locked = %b, lo_mhz = %0d",
                 $time, vdd, vdd_buf, dut.en, dut.en_b, dut.band_ok, dut.params_ok, dut.powered,
                 dut.locked, dut.lo_mhz);
        #(SettlePeriods * 1e9 / FreqMhz);
        watching = 1;
        #(WatchPeriods * 1e9 / FreqMhz);
        watching = 0;
        $display("watched %0d LO periods to %0t fs: en = %b, en_b = %b, band_ok = %b, params_ok = %b, powered = %b, locked = %b, lo_mhz = %0d, pin_code = %0d, table_code = %0d",
                 WatchPeriods, $time, dut.en, dut.en_b, dut.band_ok, dut.params_ok, dut.powered,
                 dut.locked, dut.lo_mhz, dut.pin_code, dut.table_code);

        unknown = 0;
        for (int b = 13; b >= 0; b--) begin
            if (bits_unknown[b]) begin
                unknown++;
                if (b >= 7) $display("unknown: en[%0d]", b - 7);
                else $display("unknown: en_b[%0d]", b);
            end
        end
        if (band_ok_unknown) begin
            unknown++;
            $display("unknown: band_ok");
        end
        if (params_ok_unknown) begin
            unknown++;
            $display("unknown: params_ok");
        end
        for (int o = 0; o < 4; o++) begin
            if (real_bad[o]) begin
                unknown++;
                $display("unknown: %s is NaN or infinite", names[o]);
            end else if (swing[o] <= DeadV) begin
                unknown++;
                if (ready_all) begin
                    $display("unknown: %s is dead, never left vss (largest excursion %g V) although powered, params_ok and locked were 1 all through the window",
                             names[o], swing[o]);
                end else begin
                    $display("unknown: %s is dead, never left vss (largest excursion %g V); powered, params_ok and locked were not all 1 all through the window",
                             names[o], swing[o]);
                end
            end else begin
                $display("ok   %s: largest excursion from vss %g V", names[o], swing[o]);
            end
        end
        if (!ready_all) $display("note: powered, params_ok and locked were not all 1 all through the window");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
