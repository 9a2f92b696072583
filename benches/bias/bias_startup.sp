kq_bias start-up after a supply ramp
* The supply ramps from 0 over 1 us with every line loaded by the present stages' gates and
* the four buffers. 20 ns after the ramp each line and each self-biased node of kq_bias is
* compared with its value 200 ns later; the largest distance is settle_err_mv.
.include $ROOT/benches/bias/kq_bias_loads.spice

* supply ramp
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0

xdut bin bna fba pba bnb fbb pbb ib_buf ib_buf ib_buf ib_buf vdd vss kq_bias
xloads bin bna fba pba bnb fbb pbb vdd vss kq_bias_loads

* four buffers at rest, inputs at half the supply through the link node's impedance
vrest rest 0 pwl(0 0 1u {vdd/2})
rs0 rest in0 1.5k
rs1 rest in1 1.5k
rs2 rest in2 1.5k
rs3 rest in3 1.5k
cin0 in0 0 40f
cin1 in1 0 40f
cin2 in2 0 40f
cin3 in3 0 40f
xbuf0 in0 out0 ib_buf vdd vss kq_buffer
xbuf1 in1 out1 ib_buf vdd vss kq_buffer
xbuf2 in2 out2 ib_buf vdd vss kq_buffer
xbuf3 in3 out3 ib_buf vdd vss kq_buffer
cout0 out0 0 20f
cout1 out1 0 20f
cout2 out2 0 20f
cout3 out3 0 20f

.options method=gear reltol=1e-4
.control
save v(bin) v(bna) v(bnb) v(fba) v(fbb) v(pba) v(pbb) v(ib_buf) v(xdut.d1) v(xdut.d3) v(xdut.pgp) v(xdut.e2) v(xdut.e3) v(xdut.su) v(xdut.sk) v(xdut.kd) v(xdut.kg) v(xdut.fg) v(xdut.vgs) v(xdut.pg) v(xdut.rp) v(xdut.vcp) v(xdut.n1) v(xdut.vcn) v(xdut.pgb)
* steps of at most 0.5 ns, a quarter of the shortest line time constant
tran 50p 1.221u 0 0.5n uic
let failures = 0
let worst = 0
let drift = 0

* every line and every self-biased node of kq_bias
foreach node bin bna bnb fba fbb pba pbb ib_buf xdut.d1 xdut.d3 xdut.pgp xdut.e2 xdut.e3 xdut.su xdut.sk xdut.kd xdut.kg xdut.fg xdut.vgs xdut.pg xdut.rp xdut.vcp xdut.n1 xdut.vcn xdut.pgb
  let check = -10
  let near = -10
  let settled = -10
  meas tran check find v($node) at=1.02u
  meas tran near find v($node) at=1.21u
  meas tran settled find v($node) at=1.22u
  if settled < -5
    echo "error: $node not measured"
    let failures = failures + 1
  end
  let distance = abs(check - settled)*1000
  let step = abs(near - settled)*1000
  echo "node $node settled $&settled V, off by $&distance mV 20 ns after the ramp"
  if distance > worst
    let worst = distance
    set worst_node = $node
  end
  if step > drift
    let drift = step
  end
end

* the reference must have started, not rest at zero current
meas tran core find v(xdut.d1) at=1.22u
if core < 0.4
  echo "error: the core did not start, d1 at $&core V"
  let failures = failures + 1
end
meas tran kill find v(xdut.su) at=1.22u
echo "startup_gate_v = $&kill"
echo "worst node: $worst_node"
echo "settle_drift_mv = $&drift"
echo "settle_err_mv = $&worst"
echo "failures = $&failures"
.endc
.end
