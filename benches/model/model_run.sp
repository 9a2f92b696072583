model: one whole-circuit run of the model bench
* The whole generator as in quad: the LO as a sine through 50 ohm per side, lo_vpp per side open-circuit
* (the specification's 0.4 Vpp unless the bench is given another), the band from the table, the mixer loads on the outputs, 108 LO periods from the operating
* point with the last 25 written. With load_step = 1 the same run carries one more kit
* capacitor, 20 fF, from each of the core's eight phase nets to vss: the known step that
* moves every inverter's drain against its gate and link B's amplitude, from which the model
* bench takes each inverter's output admittance and each buffer path's phase against
* amplitude. The bench script adds the lines that include the corner's models and cells,
* and the saves and sums of every link inverter's channel currents and every link
* capacitor's current, at the marked lines.
.param freq_ghz=5.4
.param load_step=0
.param lo_vpp=0.4
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_top.spice
.param f={freq_ghz*1e9}
.csparam freq_ghz={freq_ghz}

vvdd vdd 0 {vdd}
vvdd_buf vdd_buf 0 {vdd}
vvss vss 0 0

* LO through 50 ohm per side
vlop lo_src_p 0 dc 0 sin(0 {lo_vpp/2} {f})
vlon lo_src_n 0 dc 0 sin(0 {-lo_vpp/2} {f})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd vdd_buf vss kq_top

* mixer switch gates and wire
.include $ROOT/benches/kq_mixer_load.spice

* the known load step, 20 fF (3.65 um square cap_cmim) on each phase net, current read through 0 V
.if (load_step == 1)
xxa0 xdut.a0 xa0 cap_cmim w=3.65u l=3.65u
xxa1 xdut.a1 xa1 cap_cmim w=3.65u l=3.65u
xxa2 xdut.a2 xa2 cap_cmim w=3.65u l=3.65u
xxa3 xdut.a3 xa3 cap_cmim w=3.65u l=3.65u
xxb0 xdut.b0 xb0 cap_cmim w=3.65u l=3.65u
xxb1 xdut.b1 xb1 cap_cmim w=3.65u l=3.65u
xxb2 xdut.b2 xb2 cap_cmim w=3.65u l=3.65u
xxb3 xdut.b3 xb3 cap_cmim w=3.65u l=3.65u
vxa0 xa0 0 0
vxa1 xa1 0 0
vxa2 xa2 0 0
vxa3 xa3 0 0
vxb0 xb0 0 0
vxb1 xb1 0 0
vxb2 xb2 0 0
vxb3 xb3 0 0
.endif

.control
if band_valid = 0
  echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
  quit 1
end
echo "band_code = $&band_code"
option method=gear
* @saves
let period = 1/(freq_ghz*1e9)
let tsave = 83*period
let tstop = 108*period
let tstep = period/104
tran $&tstep $&tstop $&tsave $&tstep
* @sums
set wr_singlescale
set wr_vecnames
* @write
rusage trantime tranpoints rejected
.endc
.end
