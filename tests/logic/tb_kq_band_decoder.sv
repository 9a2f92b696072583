// Band decoder testbench

`timescale 1ns / 1ps

module tb_kq_band_decoder;

    logic [2:0] band;
    logic [6:0] en;
    logic [6:0] en_b;
    int passed = 0;
    int failed = 0;

    kq_band_decoder decoder (.band(band), .en(en), .en_b(en_b));

    initial begin
        logic [6:0] expected;

        // Step every code
        for (int code = 0; code < 8; code++) begin
            band = 3'(code);
            #1;
            for (int segment = 0; segment < 7; segment++) expected[segment] = (code > segment);
            if ((^{en, en_b}) === 1'bx) begin
                failed++;
                $display("FAIL code %0d: unknown output en = %b, en_b = %b", code, en, en_b);
            end else if (en !== expected || en_b !== ~expected) begin
                failed++;
                $display("FAIL code %0d: en = %b, en_b = %b, expected en = %b", code, en, en_b, expected);
            end else begin
                passed++;
                $display("ok   code %0d: en = %b, en_b = %b", code, en, en_b);
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
