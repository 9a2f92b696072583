isolation: reverse isolation from an output to the LO input
* The LO runs as in quad, for 40 periods. A tone at 9/8 of the LO frequency is driven into out_i_p through
* 50 ohm, and the measurement script compares the tone on out_i_p with the tone across the
* LO input pins over the last 9 tone periods (8 LO periods), as reverse_db.
.param freq_ghz=5.4
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_top.spice
.param f={freq_ghz*1e9}
.csparam freq_ghz={freq_ghz}
.param tone={f*9/8}
.csparam tone_ghz={tone/1e9}

vvdd vdd 0 {vdd}
vvdd_buf vdd_buf 0 {vdd}
vvss vss 0 0

* LO through 50 ohm per side
vlop lo_src_p 0 dc 0 sin(0 0.2 {f})
vlon lo_src_n 0 dc 0 sin(0 -0.2 {f})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

* tone of 0.2 V through 50 ohm into one output
vtone tone_src 0 dc 0 sin(0 0.2 {tone})
rtone tone_src out_i_p 50

xdut lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd vdd_buf vss kq_top

* mixer switch gates and wire
.include $ROOT/benches/kq_mixer_load.spice

.control
if band_valid = 0
  echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
  quit 1
end
echo "band_code = $&band_code"
echo "tone_ghz = $&tone_ghz"
option method=gear
let period = 1/(freq_ghz*1e9)
let tsave = 30*period
let tstop = 40*period
let tstep = period/64
tran $&tstep $&tstop $&tsave $&tstep
set wr_singlescale
set wr_vecnames
wrdata isolation.dat v(out_i_p) v(lo_p) v(lo_n)
.endc
.end
