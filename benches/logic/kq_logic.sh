#!/usr/bin/env bash
# kq_logic: the logic bench and the reset test of the kq_top model in Icarus
# Usage: benches/logic/kq_logic.sh   (from the project's root)
# Runs model/tb_kq_logic.sv and model/tb_kq_reset.sv twice each, with the model's band decoder
# taken from two sources:
#   rtl      the decoder's RTL, rtl/kq_band_decoder.sv;
#   netlist  the decoder's gate netlist that the circuit benches simulate ($SIGNOFF_NETLIST under
#            signoff, else build/logic/kq_band_decoder.spice, from make decoder), written out as
#            Verilog over the kit's standard-cell models; every cell's VDD and VSS must be on the
#            decoder's vdd and vss.
# Compiles with iverilog -g2012 and runs with vvp in $SIGNOFF_DIR under signoff, else
# build/logic_bench, and echoes each run's output with its figure lines quoted. Prints
# "failures = N" (the logic bench's failures, both runs together) and "unknown_outputs = N" (the
# reset test's, both runs together), once each. Exits non-zero when the netlist can't be read or
# written out, when a compile or a run fails, or when a run prints its figure line not exactly
# once or not as a whole number, so that a check that could not run never reads as zero.
set -euo pipefail
work=${SIGNOFF_DIR:-build/logic_bench}
netlist=${SIGNOFF_NETLIST:-build/logic/kq_band_decoder.spice}
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
mkdir -p "$work"
common="rtl/kq_band_table.sv model/kq_top.sv"

# the netlist and the files it includes, two levels deep (the sign-off's netlist includes the
# decoder's file); continuation lines joined
expand() {
    local file=$1 depth=$2
    [ -r "$file" ] || { echo "error: cannot read $file" >&2; return 1; }
    cat "$file"
    [ "$depth" -ge 2 ] && return 0
    { grep -i '^\.include' "$file" || true; } | sed 's/^\.[iI][nN][cC][lL][uU][dD][eE] *//; s/^"//; s/"$//' | while read -r inc; do
        case "$inc" in /*) ;; *) inc=$(dirname "$file")/$inc ;; esac
        expand "$inc" $((depth + 1)) || exit 1
    done
}
expand "$netlist" 0 | awk '/^\+/ { line = line " " substr($0, 2); next } { if (NR > 1) print line; line = $0 } END { print line }' \
    >"$work/decoder_netlist.spice"

# the decoder's subcircuit as a Verilog module of kit cells; the kit's SPICE gives each cell's pin order
awk -v source="$netlist" '
    FNR == NR {
        if (tolower($1) == ".subckt") { n = NF - 2; pins[$2] = n; for (i = 1; i <= n; i++) pin[$2, i] = $(i + 2) }
        next
    }
    tolower($1) == ".subckt" && $2 == "kq_band_decoder" {
        inside = 1; found = 1
        for (i = 3; i <= NF; i++) header = header " " $i
        if (header != " band0 band1 band2 en0 en1 en2 en3 en4 en5 en6 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 vdd vss") {
            print "error: kq_band_decoder in " source " has the ports" header > "/dev/stderr"; bad = 1
        }
        next
    }
    inside && tolower($1) ~ /^\.ends/ { inside = 0; next }
    inside && tolower(substr($1, 1, 1)) == "x" {
        last = NF
        while (last > 2 && index($last, "=") > 0) last--
        cell = $last
        if (!(cell in pins)) { print "error: " $1 " is " cell ", not a cell of the kit" > "/dev/stderr"; bad = 1; next }
        if (last - 2 != pins[cell]) { print "error: " $1 " has " (last - 2) " nets, " cell " has " pins[cell] " pins" > "/dev/stderr"; bad = 1; next }
        text = "    " cell " " substr($1, 2) " ("
        sep = ""
        for (i = 1; i <= pins[cell]; i++) {
            p = pin[cell, i]; net = $(i + 1)
            if (p == "VDD" || p == "VSS") {
                if (net != tolower(p)) { print "error: " $1 " has its " p " on " net > "/dev/stderr"; bad = 1 }
                continue
            }
            text = text sep "." p "(\\" net " )"; sep = ", "
            if (!(net in declared)) { declared[net] = 1; nets[++count] = net }
        }
        body = body text ");\n"; cells++
        next
    }
    inside && NF > 0 && substr($1, 1, 1) != "*" { print "error: kq_band_decoder in " source " holds " $0 ", not a cell" > "/dev/stderr"; bad = 1 }
    END {
        if (!found) { print "error: " source " holds no subcircuit kq_band_decoder" > "/dev/stderr"; exit 1 }
        if (bad || cells == 0) { if (!bad) print "error: kq_band_decoder in " source " holds no cell" > "/dev/stderr"; exit 1 }
        print "`timescale 1fs / 1fs"
        print "// kq_band_decoder from the gate netlist " source ", " cells " cells; written by benches/logic/kq_logic.sh"
        print "module kq_band_decoder (input logic [2:0] band, output logic [6:0] en, output logic [6:0] en_b);"
        for (i = 1; i <= count; i++) print "    wire \\" nets[i] " ;"
        for (i = 0; i < 3; i++) print "    assign \\band" i " = band[" i "];"
        for (i = 0; i < 7; i++) print "    assign en[" i "] = \\en" i " ;\n    assign en_b[" i "] = \\en_b" i " ;"
        printf "%s", body
        print "endmodule"
    }' "$kit/spice/sg13g2_stdcell.spice" "$work/decoder_netlist.spice" >"$work/decoder_netlist.sv"
echo "# decoder netlist: $netlist, $(grep -c '^    sg13g2_' "$work/decoder_netlist.sv") cells"

# one run: compile and run a bench with one decoder; its logs stay in the work folder
run_bench() {
    bench=$1
    source=$2
    shift 2
    run=${bench}_$source
    rm -f "$work/$run.vvp" "$work/$run.log"
    if ! iverilog -g2012 -o "$work/$run.vvp" "$@" $common "model/$bench.sv" >"$work/$run.compile.log" 2>&1; then
        cat "$work/$run.compile.log"
        echo "error: iverilog failed on model/$bench.sv with the $source decoder"
        exit 1
    fi
    if ! vvp -n "$work/$run.vvp" >"$work/$run.log" 2>&1; then
        sed -E 's/^(failures|unknown_outputs) = /# (run failed) &/' "$work/$run.log"
        echo "error: vvp failed on model/$bench.sv with the $source decoder"
        exit 1
    fi
    echo "# ---- model/$bench.sv, $source decoder"
    # iverilog's notes on the kit cells' specify blocks (path delays, which this zero-delay run
    # does not use) are counted, not echoed
    notes=$(grep -c 'sorry: ifnone with an edge-sensitive path is not supported' "$work/$run.compile.log" || true)
    [ "$notes" -eq 0 ] || echo "# iverilog: $notes notes 'ifnone with an edge-sensitive path is not supported' on the kit's cell models"
    grep -hv 'sorry: ifnone with an edge-sensitive path is not supported' "$work/$run.compile.log" "$work/$run.log" \
        | sed -E 's/^(failures|unknown_outputs) = /# &/' || true
}

# a run's figure: its line exactly once, a whole number
figure_of() {
    run=$1
    figure=$2
    lines=$(grep -E "^$figure = " "$work/$run.log" || true)
    count=$(printf '%s' "$lines" | grep -c . || true)
    value=${lines#"$figure = "}
    if [ "$count" -ne 1 ] || ! printf '%s' "$value" | grep -Eq '^[0-9]+$'; then
        echo "error: $run printed ${count} '$figure = ' lines, last '${lines##*$'\n'}'" >&2
        return 1
    fi
    printf '%s\n' "$value"
}

rtl=rtl/kq_band_decoder.sv
gates="$kit/verilog/sg13g2_udp.v $kit/verilog/sg13g2_stdcell.v $work/decoder_netlist.sv"
run_bench tb_kq_logic rtl $rtl
run_bench tb_kq_reset rtl $rtl
# shellcheck disable=SC2086
run_bench tb_kq_logic netlist $gates
# shellcheck disable=SC2086
run_bench tb_kq_reset netlist $gates

failures_rtl=$(figure_of tb_kq_logic_rtl failures)
failures_netlist=$(figure_of tb_kq_logic_netlist failures)
unknown_rtl=$(figure_of tb_kq_reset_rtl unknown_outputs)
unknown_netlist=$(figure_of tb_kq_reset_netlist unknown_outputs)
echo "# failures: rtl $failures_rtl, netlist $failures_netlist; unknown outputs: rtl $unknown_rtl, netlist $unknown_netlist"
echo "failures = $((failures_rtl + failures_netlist))"
echo "unknown_outputs = $((unknown_rtl + unknown_netlist))"
