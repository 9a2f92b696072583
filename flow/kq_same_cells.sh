#!/usr/bin/env bash
# kq_same_cells: do a SPICE netlist and a Verilog netlist hold the same decoder?
# Usage: flow/kq_same_cells.sh NETLIST.spice NETLIST.v
# Compares the instances (name and kit cell) of subcircuit kq_band_decoder in the SPICE netlist,
# whose instance names carry a leading x, with the kit cells instantiated in the Verilog. The
# netlist's .include lines are followed, two levels deep, as the sign-off's netlist includes the
# decoder's file.
# Exits 0 and prints the count when they agree, 1 with the difference otherwise.
set -euo pipefail
spice=$1
verilog=$2
for file in "$spice" "$verilog"; do
    [ -r "$file" ] || { echo "error: cannot read $file"; exit 1; }
done
# the netlist and the files it includes
expand() {
    local file=$1 depth=$2
    cat "$file"
    [ "$depth" -ge 2 ] && return 0
    { grep -i '^\.include' "$file" || true; } | sed 's/^\.[iI][nN][cC][lL][uU][dD][eE] *//; s/^"//; s/"$//' | while read -r inc; do
        case "$inc" in /*) ;; *) inc=$(dirname "$file")/$inc ;; esac
        [ -r "$inc" ] || { echo "error: cannot read $inc, included by $file" >&2; exit 1; }
        expand "$inc" $((depth + 1))
    done
}
text=$(expand "$spice" 0)
simulated=$(echo "$text" | awk '/^\.subckt kq_band_decoder /{on=1; next} /^\.ends/{on=0} on && /^x/{print substr($1, 2), $NF}' | sort)
placed=$(awk '/^ *sg13g2_[a-z0-9_]+ +[^ (]+ *\(/{print $2, $1}' "$verilog" | sort)
if [ -z "$simulated" ]; then
    echo "error: $spice holds no cell of kq_band_decoder"
    exit 1
fi
if [ "$simulated" != "$placed" ]; then
    diff <(echo "$simulated") <(echo "$placed") | head -n 20
    echo "error: $verilog is not the decoder that $spice holds"
    exit 1
fi
echo "same cells: $(echo "$simulated" | wc -l) cells of kq_band_decoder"
