Output buffer start-up after a supply ramp
.param ramp=1u
.param settle=20n
.csparam tmeasure = {ramp+settle}

* ramp the supply, link node at rest
vbuf vdd_buf 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsource source 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
rsource source in 1.5k
cwire_in in 0 1f
xbuf in out vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
let failures = 0
let count = 10
let nominal = vector(count)
let settled = vector(count)

* take the DC point at full supply
op
let k = 0
foreach node xbuf.g1 xbuf.s1 xbuf.g2 xbuf.s2 xbuf.g3 xbuf.s3 xbuf.g4 xbuf.s4 xbuf.g5 out
  let nominal[k] = v($node)
  let k = k + 1
end
set dcplot = $curplot

* ramp and wait
save v(xbuf.g1) v(xbuf.s1) v(xbuf.g2) v(xbuf.s2) v(xbuf.g3) v(xbuf.s3) v(xbuf.g4) v(xbuf.s4) v(xbuf.g5) v(out)
tran 0.5n $&tmeasure 0 0.5n
let k = 0
foreach node xbuf.g1 xbuf.s1 xbuf.g2 xbuf.s2 xbuf.g3 xbuf.s3 xbuf.g4 xbuf.s4 xbuf.g5 out
  let level = -10
  meas tran level find v($node) at=$&tmeasure
  if level < -5
    echo "error: $node not measured"
    let failures = failures + 1
  end
  let settled[k] = level
  let k = k + 1
end

* compare with the DC point
let error_mv = abs(settled - {$dcplot}.nominal)*1e3
let k = 0
foreach node xbuf.g1 xbuf.s1 xbuf.g2 xbuf.s2 xbuf.g3 xbuf.s3 xbuf.g4 xbuf.s4 xbuf.g5 out
  let dc_v = {$dcplot}.nominal[k]
  let now_v = settled[k]
  let node_error = error_mv[k]
  echo "node $node dc $&dc_v V, at ramp end + 20 ns $&now_v V, off by $&node_error mV"
  let k = k + 1
end
let settle_err_mv = vecmax(error_mv)
echo "settle_err_mv = $&settle_err_mv"
echo "failures = $&failures"
.endc
.end
