// kudu-quad band table

package kq_band_table_pkg;

    localparam int Codes = 8;

    int lowest [Codes];
    int top;
    bit loaded = 0;

    // Strip line ends and trailing blanks
    function automatic string trimmed(input string line);
        int last;
        last = line.len() - 1;
        while (last >= 0 && (line[last] == "\n" || line[last] == "\r" || line[last] == " " || line[last] == "\t")) begin
            last--;
        end
        if (last < 0) return "";
        return line.substr(0, last);
    endfunction

    // Read and check one table
    // Every fault in the file is fatal, because no bench can pick a code without the table.
    function automatic void load_table(input string path);
        int channel;
        int number;
        int code;
        int value;
        int matched;
        string line;
        string rest;
        bit seen [Codes];
        bit seen_top;

        channel = $fopen(path, "r");
        if (channel == 0) begin
            $fatal(1, "kq_band_table: cannot open band table %s", path);
        end
        foreach (seen[index]) seen[index] = 0;
        seen_top = 0;
        number = 0;

        // Parse parameter lines
        while ($fgets(line, channel) > 0) begin
            number++;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "*") continue;
            rest = "";
            if (line.len() > 22 && line.substr(0, 21) == ".param kq_band_lowest_"
                    && line[22] >= "0" && line[22] <= "9") begin
                matched = $sscanf(line, ".param kq_band_lowest_%d = %d%s", code, value, rest);
                if (matched != 2 || value < 1) begin
                    $fatal(1, "kq_band_table: %s line %0d is garbled: '%s'", path, number, line);
                end
                if (code < 0 || code >= Codes) begin
                    $fatal(1, "kq_band_table: %s line %0d names code %0d, beyond the last code %0d",
                           path, number, code, Codes - 1);
                end
                if (seen[code]) begin
                    $fatal(1, "kq_band_table: %s line %0d repeats kq_band_lowest_%0d", path, number, code);
                end
                seen[code] = 1;
                lowest[code] = value;
            end else if (line.len() > 18 && line.substr(0, 17) == ".param kq_band_top") begin
                matched = $sscanf(line, ".param kq_band_top = %d%s", value, rest);
                if (matched != 1 || value < 1) begin
                    $fatal(1, "kq_band_table: %s line %0d is garbled: '%s'", path, number, line);
                end
                if (seen_top) begin
                    $fatal(1, "kq_band_table: %s line %0d repeats kq_band_top", path, number);
                end
                seen_top = 1;
                top = value;
            end else begin
                $fatal(1, "kq_band_table: %s line %0d is garbled: '%s'", path, number, line);
            end
        end
        $fclose(channel);

        // Check completeness and order
        foreach (seen[index]) begin
            if (!seen[index]) begin
                $fatal(1, "kq_band_table: %s has no kq_band_lowest_%0d", path, index);
            end
        end
        if (!seen_top) begin
            $fatal(1, "kq_band_table: %s has no kq_band_top", path);
        end
        for (int index = 1; index < Codes; index++) begin
            if (lowest[index] <= lowest[index - 1]) begin
                $fatal(1, "kq_band_table: %s is not increasing: kq_band_lowest_%0d = %0d follows kq_band_lowest_%0d = %0d",
                       path, index, lowest[index], index - 1, lowest[index - 1]);
            end
        end
        if (top <= lowest[Codes - 1]) begin
            $fatal(1, "kq_band_table: %s is not increasing: kq_band_top = %0d follows kq_band_lowest_%0d = %0d",
                   path, top, Codes - 1, lowest[Codes - 1]);
        end
        loaded = 1;
    endfunction

    // Round a frequency to whole MHz
    function automatic int mhz_of_ghz(input real frequency);
        return $rtoi($floor(1000.0 * frequency + 0.5));
    endfunction

    // Pick the code for a frequency
    // A frequency outside the table is reported and gives -1, so that the caller stops.
    function automatic int code_of_mhz(input int mhz);
        int code;
        if (!loaded) begin
            $fatal(1, "kq_band_table: no band table loaded, call load_table first");
        end
        if (mhz < lowest[0] || mhz > top) begin
            $error("kq_band_table: %0d MHz is outside the band table, %0d to %0d MHz", mhz, lowest[0], top);
            return -1;
        end
        code = 0;
        for (int index = 1; index < Codes; index++) begin
            if (lowest[index] <= mhz) code = index;
        end
        return code;
    endfunction

    function automatic int code_of_ghz(input real frequency);
        return code_of_mhz(mhz_of_ghz(frequency));
    endfunction

endpackage
