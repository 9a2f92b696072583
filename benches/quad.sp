quad: four-phase output of the whole generator
* The LO comes as a sine through 50 ohm per side, 0.4 Vpp per side open-circuit. Each output drives a
* real sg13_lv nmos gate (W 40 um, L 0.13 um) and 20 fF of wire. The run starts from the
* operating point and lasts 108 LO periods. The last 25 are written, outputs and the
* core's phase nets b0 to b3 with p, n and a0, and the measurement script takes them as three windows
* of 8 periods: the figures come from the last window, and the change from window to
* window shows what is still left to settle.
.param freq_ghz=5.4
.param periods=108
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_top.spice
.param f={freq_ghz*1e9}
.csparam freq_ghz={freq_ghz}
.csparam vsupply={vdd}
.csparam periods={periods}

vvdd vdd 0 {vdd}
vvdd_buf vdd_buf 0 {vdd}
vvss vss 0 0

* LO through 50 ohm per side
vlop lo_src_p 0 dc 0 sin(0 0.2 {f})
vlon lo_src_n 0 dc 0 sin(0 -0.2 {f})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd vdd_buf vss kq_top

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
let tsave = (periods - 25)*period
let tstart = (periods - 8)*period
let tstop = periods*period
let tstep = period/104
tran $&tstep $&tstop $&tsave $&tstep
meas tran ivdd avg i(vvdd) from=$&tstart to=$&tstop
meas tran ivdd_buf avg i(vvdd_buf) from=$&tstart to=$&tstop
let power_vdd_mw = -ivdd*vsupply*1e3
let power_buf_mw = -ivdd_buf*vsupply*1e3
let power_mw = power_vdd_mw + power_buf_mw
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_buf_mw = $&power_buf_mw"
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata quad.dat v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.p) v(xdut.n) v(xdut.a0)

* record the run's own cost
rusage trantime tranpoints rejected
.endc
.end
