startup: self-biased inverters after a supply ramp
* Both supplies ramp from 0 over 1 us with the LO at rest and the band set from the
* table. 20 ns after the ramp, every self-biased gate and output and every bias line is
* compared with its settled value 200 ns later, when every bias loop (time constants
* of 4 ns at most) has long settled; the largest distance is settle_err_mv.
.param freq_ghz=5.4
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_top.spice
.csparam freq_ghz={freq_ghz}

* supplies ramp over 1 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdd_buf vdd_buf 0 pwl(0 0 1u {vdd})
vvss vss 0 0

* LO at rest, through 50 ohm per side
rlop vss lo_p 50
rlon vss lo_n 50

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
* steps of at most 0.5 ns, a tenth of the shortest bias time constant
tran 50p 1.221u 0 0.5n uic

* every self-biased node, bias lines included
let worst = 0
let drift = 0
foreach node xdut.xbias.d1 xdut.xbias.pgp xdut.xbias.e2 xdut.xbias.e3 xdut.xbias.su xdut.xbias.fg xdut.xbias.vgs xdut.xbias.pg xdut.xbias.rp xdut.xbias.vcp xdut.xbias.n1 xdut.xbias.vcn xdut.xbias.pgb xdut.xbias.d3 xdut.xbias.sk xdut.xbias.kd xdut.xbias.kg xdut.ib_buf xdut.bin xdut.bna xdut.fba xdut.pba xdut.bnb xdut.fbb xdut.pbb xdut.xin.gnp xdut.xin.gpp xdut.xin.gnn xdut.xin.gpn xdut.p xdut.n xdut.a0 xdut.a1 xdut.a2 xdut.a3 xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.xcore.xa.xi0.gn xdut.xcore.xa.xi0.gp xdut.xcore.xa.xi1.gn xdut.xcore.xa.xi1.gp xdut.xcore.xa.xi2.gn xdut.xcore.xa.xi2.gp xdut.xcore.xa.xi3.gn xdut.xcore.xa.xi3.gp xdut.xcore.xb.xi0.gn xdut.xcore.xb.xi0.gp xdut.xcore.xb.xi1.gn xdut.xcore.xb.xi1.gp xdut.xcore.xb.xi2.gn xdut.xcore.xb.xi2.gp xdut.xcore.xb.xi3.gn xdut.xcore.xb.xi3.gp xdut.xbi_p.gn1 xdut.xbi_p.gp1 xdut.xbi_p.s1 xdut.xbi_p.gn2 xdut.xbi_p.gp2 xdut.xbq_p.gn1 xdut.xbq_p.gp1 xdut.xbq_p.s1 xdut.xbq_p.gn2 xdut.xbq_p.gp2 xdut.xbi_n.gn1 xdut.xbi_n.gp1 xdut.xbi_n.s1 xdut.xbi_n.gn2 xdut.xbi_n.gp2 xdut.xbq_n.gn1 xdut.xbq_n.gp1 xdut.xbq_n.s1 xdut.xbq_n.gn2 xdut.xbq_n.gp2 out_i_p out_q_p out_i_n out_q_n
  meas tran v_check find v($node) at=1.02u
  meas tran v_near find v($node) at=1.21u
  meas tran v_settled find v($node) at=1.22u
  let distance = abs(v_check - v_settled)*1000
  let step = abs(v_near - v_settled)*1000
  if distance > worst
    let worst = distance
    set worst_node = $node
  end
  if step > drift
    let drift = step
  end
end
echo "worst node: $worst_node"
echo "settle_drift_mv = $&drift"
echo "settle_err_mv = $&worst"
.endc
.end
