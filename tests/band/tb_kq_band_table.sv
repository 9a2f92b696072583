// Band table reader testbench

module tb_kq_band_table;

    import kq_band_table_pkg::*;

    int passed = 0;
    int failed = 0;

    // Compare one code
    task automatic check(input int mhz, input int expected);
        int code;
        code = code_of_mhz(mhz);
        if (code == expected) begin
            passed++;
            $display("ok   %0d MHz gives code %0d", mhz, code);
        end else begin
            failed++;
            $display("FAIL %0d MHz gives code %0d, expected %0d", mhz, code, expected);
        end
    endtask

    initial begin
        string path;

        // Load the table named on the command line
        if (!$value$plusargs("table=%s", path)) begin
            $fatal(1, "tb_kq_band_table: no +table=PATH given");
        end
        $display("loading %s", path);
        load_table(path);

        // Codes inside the table
        check(4900, 0);
        check(5399, 3);
        check(5400, 4);
        check(5401, 4);
        check(5900, 7);

        // Rounding from GHz
        if (mhz_of_ghz(5.4) == 5400 && mhz_of_ghz(5.3995) == 5400 && mhz_of_ghz(5.39949) == 5399) begin
            passed++;
            $display("ok   GHz rounds to whole MHz");
        end else begin
            failed++;
            $display("FAIL GHz rounding: 5.4 gives %0d, 5.3995 gives %0d, 5.39949 gives %0d",
                     mhz_of_ghz(5.4), mhz_of_ghz(5.3995), mhz_of_ghz(5.39949));
        end

        // Frequencies outside the table report an error
        $display("expecting two errors outside the table");
        check(4899, -1);
        check(5901, -1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
