gm_eff: effective transconductance of each link inverter pair in the whole circuit
* The whole generator runs as in quad: the LO as a sine through 50 ohm per side, the band
* from the table, the mixer loads on the outputs. Each link inverter's output current is
* the sum of the channel currents of its base and its seven segments, pmos sourcing minus
* nmos sinking, so the capacitive currents of its junctions and overlaps stay with the
* nodes. Opposite inverters of a link form a pair, taken differentially: link A's pair a0
* (inverters 0 and 2) has its gate in phase with its link capacitor's input, pair a1
* (inverters 1 and 3) in opposition; link B's pairs b0 and b1 likewise. Two cap_cmim of
* the links' sizes on a separate source give w*C at this corner for gamma. The run lasts
* 108 LO periods, as quad, and the last 16 are written; the scripts take the last 8.
.param freq_ghz=5.4
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_top.spice
.param f={freq_ghz*1e9}
.csparam freq_ghz={freq_ghz}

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

* link capacitor references, apart from the circuit
vref cref 0 dc 0 sin(0 0.1 {f})
xcra cref cra cap_cmim w={kq_cw_a} l={kq_cw_a}
vcra cra 0 0
xcrb cref crb cap_cmim w={kq_cw_b} l={kq_cw_b}
vcrb crb 0 0

.control
if band_valid = 0
  echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
  quit 1
end
echo "band_code = $&band_code"
option method=gear
save xdut.p xdut.n xdut.a0 xdut.a1 xdut.a2 xdut.a3 xdut.b0 xdut.b1 xdut.b2 xdut.b3 cref i(vcra) i(vcrb)
save @n.xdut.xcore.xa.xi0.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi0.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi0.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi0.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi0.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi0.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi0.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi0.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi0.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi0.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi0.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi0.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xa.xi0.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi0.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi0.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi0.xs7.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xa.xi1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi1.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi1.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi1.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi1.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi1.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi1.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi1.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi1.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi1.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi1.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xa.xi1.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi1.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi1.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi1.xs7.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xa.xi2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi2.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi2.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi2.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi2.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi2.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi2.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi2.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi2.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi2.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi2.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xa.xi2.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi2.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi2.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi2.xs7.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xa.xi3.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi3.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi3.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi3.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi3.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi3.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi3.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xa.xi3.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xa.xi3.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi3.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi3.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi3.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xa.xi3.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi3.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi3.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xa.xi3.xs7.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi0.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi0.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi0.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi0.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi0.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi0.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi0.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi0.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi0.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi0.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi0.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi0.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi0.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi0.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi0.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi0.xs7.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi1.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi1.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi1.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi1.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi1.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi1.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi1.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi1.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi1.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi1.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi1.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi1.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi1.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi1.xs7.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi2.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi2.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi2.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi2.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi2.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi2.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi2.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi2.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi2.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi2.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi2.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi2.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi2.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi2.xs7.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi3.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi3.xs1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi3.xs2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi3.xs3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi3.xs4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi3.xs5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi3.xs6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xb.xi3.xs7.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xb.xi3.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi3.xs1.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi3.xs2.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi3.xs3.xp.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xb.xi3.xs4.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi3.xs5.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi3.xs6.xp.nsg13_lv_pmos[ids] @n.xdut.xcore.xb.xi3.xs7.xp.nsg13_lv_pmos[ids]
let period = 1/(freq_ghz*1e9)
let tsave = 92*period
let tstop = 108*period
let tstep = period/104
tran $&tstep $&tstop $&tsave $&tstep

* output current of each inverter
let ia0 = (@n.xdut.xcore.xa.xi0.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi0.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi0.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi0.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi0.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi0.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi0.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi0.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xa.xi0.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi0.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi0.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi0.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi0.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi0.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi0.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi0.xs7.xn.nsg13_lv_nmos[ids])
let ia1 = (@n.xdut.xcore.xa.xi1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi1.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi1.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi1.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi1.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi1.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi1.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi1.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xa.xi1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi1.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi1.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi1.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi1.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi1.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi1.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi1.xs7.xn.nsg13_lv_nmos[ids])
let ia2 = (@n.xdut.xcore.xa.xi2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi2.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi2.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi2.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi2.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi2.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi2.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi2.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xa.xi2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi2.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi2.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi2.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi2.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi2.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi2.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi2.xs7.xn.nsg13_lv_nmos[ids])
let ia3 = (@n.xdut.xcore.xa.xi3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi3.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi3.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi3.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi3.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi3.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi3.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xa.xi3.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xa.xi3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi3.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi3.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi3.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi3.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi3.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi3.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xa.xi3.xs7.xn.nsg13_lv_nmos[ids])
let ib0 = (@n.xdut.xcore.xb.xi0.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi0.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi0.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi0.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi0.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi0.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi0.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi0.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xb.xi0.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi0.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi0.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi0.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi0.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi0.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi0.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi0.xs7.xn.nsg13_lv_nmos[ids])
let ib1 = (@n.xdut.xcore.xb.xi1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi1.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi1.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi1.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi1.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi1.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi1.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi1.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xb.xi1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi1.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi1.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi1.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi1.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi1.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi1.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi1.xs7.xn.nsg13_lv_nmos[ids])
let ib2 = (@n.xdut.xcore.xb.xi2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi2.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi2.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi2.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi2.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi2.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi2.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi2.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xb.xi2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi2.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi2.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi2.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi2.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi2.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi2.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi2.xs7.xn.nsg13_lv_nmos[ids])
let ib3 = (@n.xdut.xcore.xb.xi3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi3.xs1.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi3.xs2.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi3.xs3.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi3.xs4.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi3.xs5.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi3.xs6.xp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xb.xi3.xs7.xp.nsg13_lv_pmos[ids]) - (@n.xdut.xcore.xb.xi3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi3.xs1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi3.xs2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi3.xs3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi3.xs4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi3.xs5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi3.xs6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xb.xi3.xs7.xn.nsg13_lv_nmos[ids])
* pairs, differential
let g_a0 = (v(xdut.p) - v(xdut.n))/2
let i_a0 = (ia0 - ia2)/2
let d_a0 = (v(xdut.a0) - v(xdut.a2))/2
let g_a1 = (v(xdut.n) - v(xdut.p))/2
let i_a1 = (ia1 - ia3)/2
let d_a1 = (v(xdut.a1) - v(xdut.a3))/2
let g_b0 = (v(xdut.a1) - v(xdut.a3))/2
let i_b0 = (ib0 - ib2)/2
let d_b0 = (v(xdut.b0) - v(xdut.b2))/2
let g_b1 = (v(xdut.a2) - v(xdut.a0))/2
let i_b1 = (ib1 - ib3)/2
let d_b1 = (v(xdut.b1) - v(xdut.b3))/2
let vref = v(cref)
let cref_a = i(vcra)
let cref_b = i(vcrb)
set wr_singlescale
set wr_vecnames
wrdata gm_eff.dat g_a0 i_a0 d_a0 g_a1 i_a1 d_a1 g_b0 i_b0 d_b0 g_b1 i_b1 d_b1 vref cref_a cref_b
.endc
.end
