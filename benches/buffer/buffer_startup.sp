Output buffer start-up after a supply ramp
* vdd_buf, the half-supply level of the link node and the bias current ramp together over
* rise_time, link node at rest. ibias stands in for the kq_bias line at its typical value.
.param ib=50u
.param rise_time=1u
.csparam tramp = {1u}
.csparam tmeasure = {1u + 20n}
.csparam tquiet = {200n}

* ramp the supply, the link node's level and the bias current
vbuf vdd_buf 0 dc {vdd} pwl(0 0 {rise_time} {vdd})
vmid mid 0 dc {vdd/2} pwl(0 0 {rise_time} {vdd/2})
ibias vdd_buf ibias dc {ib} pwl(0 0 {rise_time} {ib})
clink 0 node 48f
cnode node 0 14f
rnode node mid 2k
xbuf node out ibias vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
let failures = 0
let count = 7
let nominal = vector(count)
let settled = vector(count)
let level = 0
let rest_ma = 0

* take the DC point from a transient at full supply
alterparam rise_time = 1p
reset
save v(ibias) v(xbuf.gn1) v(xbuf.gp1) v(xbuf.s1) v(xbuf.gn2) v(xbuf.gp2) v(out) i(vbuf)
tran 0.1n $&tquiet 0 0.1n
let k = 0
foreach node ibias xbuf.gn1 xbuf.gp1 xbuf.s1 xbuf.gn2 xbuf.gp2 out
  let level = -10
  meas tran level find v($node) at=$&tquiet
  if level < -5
    echo "error: $node not measured at rest"
    let failures = failures + 1
  end
  let nominal[k] = level
  let k = k + 1
end
let rest_ma = -i(vbuf)[length(time)-1]*1e3
echo "rest current $&rest_ma mA from vdd_buf, bias current included"

* ramp and wait
alterparam rise_time = 1u
reset
save v(ibias) v(xbuf.gn1) v(xbuf.gp1) v(xbuf.s1) v(xbuf.gn2) v(xbuf.gp2) v(out)
tran 0.5n $&tmeasure 0 0.5n uic
let k = 0
foreach node ibias xbuf.gn1 xbuf.gp1 xbuf.s1 xbuf.gn2 xbuf.gp2 out
  let level = -10
  meas tran level find v($node) at=$&tmeasure
  if level < -5
    echo "error: $node not measured after the ramp"
    let failures = failures + 1
  end
  let settled[k] = level
  let k = k + 1
end

* compare with the DC point
let error_mv = abs(settled - nominal)*1e3
let k = 0
foreach node ibias xbuf.gn1 xbuf.gp1 xbuf.s1 xbuf.gn2 xbuf.gp2 out
  let dc_v = nominal[k]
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
