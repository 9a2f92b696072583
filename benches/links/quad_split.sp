quad_split: whole circuit with one supply per block
* The quad deck with the blocks of kq_top on their own supply sources, so that the power of
* the bias, the input stage, each link and the decoder is read apart. The wiring is that of
* kq_top; only the supply pins differ.
.param freq_ghz=5.4
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_core.spice
.param f={freq_ghz*1e9}
.csparam freq_ghz={freq_ghz}
.csparam vsupply={vdd}

* kq_top with split supplies
.subckt kq_top_split lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd_bias vdd_in vdd_la vdd_lb vdd_dec vdd_buf vss
xbias bin bna fba pba bnb fbb pbb ib_buf ib_buf ib_buf ib_buf vdd_bias vss kq_bias
xin lo_p lo_n p n bin vdd_in vss kq_input
xdec band0 band1 band2 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd_dec vss kq_band_decoder
xa p p n n a0 a1 a2 a3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bna fba pba vdd_la vss kq_link cw={kq_cw_a}
xb a0 a1 a2 a3 b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bnb fbb pbb vdd_lb vss kq_link cw={kq_cw_b}
xwires p n a0 a1 a2 a3 b0 b1 b2 b3 vss kq_wires
xbi_p b0 out_i_p ib_buf vdd_buf vss kq_buffer
xbq_p b1 out_q_p ib_buf vdd_buf vss kq_buffer
xbi_n b2 out_i_n ib_buf vdd_buf vss kq_buffer
xbq_n b3 out_q_n ib_buf vdd_buf vss kq_buffer
.ends kq_top_split

vvbias vdd_bias 0 {vdd}
vvin vdd_in 0 {vdd}
vvla vdd_la 0 {vdd}
vvlb vdd_lb 0 {vdd}
vvdec vdd_dec 0 {vdd}
vvdd_buf vdd_buf 0 {vdd}
vvss vss 0 0

* LO through 50 ohm per side
vlop lo_src_p 0 dc 0 sin(0 0.2 {f})
vlon lo_src_n 0 dc 0 sin(0 -0.2 {f})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd_bias vdd_in vdd_la vdd_lb vdd_dec vdd_buf vss kq_top_split

* mixer switch gates and wire
.include $ROOT/benches/kq_mixer_load.spice

.control
if band_valid = 0
  echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
  quit 1
end
echo "band_code = $&band_code"
option method=gear
let period = 1/(freq_ghz*1e9)
let tsave = 83*period
let tstart = 100*period
let tstop = 108*period
let tstep = period/104
tran $&tstep $&tstop $&tsave $&tstep

* power of each supply over the last 8 periods
foreach rail vvbias vvin vvla vvlb vvdec vvdd_buf
  meas tran irail avg i($rail) from=$&tstart to=$&tstop
  let prail = -irail*vsupply*1e3
  echo "$rail power_mw = $&prail"
end
set wr_singlescale
set wr_vecnames
wrdata quad.dat v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.p) v(xdut.n) v(xdut.a0) v(xdut.a1) v(lo_p) v(xdut.xin.gnp) v(xdut.xin.gpp) v(xdut.xa.xi0.gn) v(xdut.xb.xi0.gn) v(xdut.xa.xi0.gp) v(xdut.xb.xi0.gp)
rusage trantime
.endc
.end
