idle: stability with the LO at rest
* From the operating point, the LO input takes a differential step of 0.2 V per side at
* 5 ns, and at 10 ns a 100 uA, 100 ps current kick goes into one node of link A, which
* excites the pattern in which I+ and I- move together against Q+ and Q-. 50 ns after the
* kick, the largest peak-to-peak over 10 ns on any output and core phase net is
* ripple_mvpp.
.param freq_ghz=5.4
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_top.spice
.csparam freq_ghz={freq_ghz}

vvdd vdd 0 {vdd}
vvdd_buf vdd_buf 0 {vdd}
vvss vss 0 0

* differential step through 50 ohm per side, 20 ps edges
vlop lo_src_p 0 pwl(0 0 5n 0 5.02n 0.2)
vlon lo_src_n 0 pwl(0 0 5n 0 5.02n -0.2)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd vdd_buf vss kq_top

* current kick into link A node a0
ikick vss xdut.a0 pwl(0 0 10n 0 10.02n 100u 10.1n 100u 10.12n 0)

* mixer switch gates and wire
.include $ROOT/benches/kq_mixer_load.spice

.control
if band_valid = 0
  echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
  quit 1
end
echo "band_code = $&band_code"
option method=gear
save out_i_p out_q_p out_i_n out_q_n xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.a0 xdut.a1 xdut.a2 xdut.a3
* steps of at most 20 ps, a fifth of the kick; the PWL corners are breakpoints
tran 5p 70n 0 20p

* peak-to-peak on every output and core phase net
let worst = 0
foreach node out_i_p out_q_p out_i_n out_q_n xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.a0 xdut.a1 xdut.a2 xdut.a3
  meas tran ripple pp v($node) from=60n to=70n
  let swing = ripple*1000
  if swing > worst
    let worst = swing
  end
end
* the kick itself, as a check that it reached the link
meas tran kick_mv pp v(xdut.a0) from=9.9n to=12n
let kick_mv = kick_mv*1000
echo "kick_response_mv = $&kick_mv"
echo "ripple_mvpp = $&worst"

.endc
.end
