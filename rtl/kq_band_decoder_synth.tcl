# kudu-quad band decoder synthesis

yosys -import

# Locate kit library and outputs
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "error: PDK_ROOT is not set"
    exit 1
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file readable $liberty]} {
    puts stderr "error: liberty file not found: $liberty"
    exit 1
}
set source_dir [file dirname [file normalize [info script]]]
set output_dir build/logic
if {[info exists ::env(KQ_LOGIC_DIR)]} {
    set output_dir $::env(KQ_LOGIC_DIR)
}
file mkdir $output_dir

# Read and elaborate
read_slang [file join $source_dir kq_band_decoder.sv] --top kq_band_decoder
hierarchy -check -top kq_band_decoder
synth -flatten -top kq_band_decoder

# Map onto static combinational cells
# Tie, delay, tristate, hold and filler cells have no place in a static decoder, nor the two largest drives.
set excluded {
    sg13g2_tiehi sg13g2_tielo sg13g2_dlygate* sg13g2_ebufn_* sg13g2_einvn_*
    sg13g2_sighold sg13g2_antennanp sg13g2_decap_* sg13g2_fill_*
    sg13g2_*_16 sg13g2_*_8
}
set dont_use {}
foreach pattern $excluded {
    lappend dont_use -dont_use $pattern
}
read_liberty -lib $liberty
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Buffer ports wired straight to ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Check and report
check -assert -noinit
select -assert-none t:$*
foreach pattern $excluded {
    select -assert-none t:$pattern
}
select -assert-min 1 t:sg13g2_*
yosys rename -enumerate -pattern cell_%
tee -q -o [file join $output_dir cells.txt] stat -liberty $liberty

# Write netlists
write_verilog -noattr -noexpr [file join $output_dir kq_band_decoder.v]
write_json [file join $output_dir kq_band_decoder.json]
