Four output buffers on one bias line, I/Q error
* Each link B node is driven from a sine through 48 fF, with 14 fF to ground and 2 kOhm to half
* supply (the node model of buffer_sine.sp). The four sines lag by 90 degrees. The buffers do not
* invert, so they are wired as kq_top must wire them, I+ from b0. amp_vpp is the aimed node
* amplitude; the control block finds the source amplitude that gives it with the buffers attached.
* bias=1 feeds the line from kq_bias's four buffer mirrors (4 x 50 uA at typical), joined as in
* kq_top. bias=0 is a design experiment: an ideal 4 x ib into the line at every corner.
.param amp_vpp=0.45
.param bias=1
.param ib=50u
.param vsrc_vpp=0.85
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam vsupply = {vdd}
.csparam aim = {amp_vpp}
.csparam bias_from_kq = {bias}
.csparam tcal = {24*period}
.csparam tcal0 = {16*period}
.csparam tstart = {56*period}
.csparam tstop = {64*period}
.csparam tstep = {period/400}

* drive the four link nodes, each lagging the one before by 90 degrees
vs0 src0 0 dc 0 sin(0 {vsrc_vpp/2} {freq_ghz*1e9} 0 0 0)
vs1 src1 0 dc 0 sin(0 {vsrc_vpp/2} {freq_ghz*1e9} 0 0 -90)
vs2 src2 0 dc 0 sin(0 {vsrc_vpp/2} {freq_ghz*1e9} 0 0 -180)
vs3 src3 0 dc 0 sin(0 {vsrc_vpp/2} {freq_ghz*1e9} 0 0 -270)
vmid mid 0 {vdd/2}
cl0 src0 b0 48f
cl1 src1 b1 48f
cl2 src2 b2 48f
cl3 src3 b3 48f
cn0 b0 0 14f
cn1 b1 0 14f
cn2 b2 0 14f
cn3 b3 0 14f
rn0 b0 mid 2k
rn1 b1 mid 2k
rn2 b2 mid 2k
rn3 b3 mid 2k

* bias line, shared as in kq_top
vvdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
.if (bias == 1)
xbias bin bna fba pba bnb fbb pbb ib_buf ib_buf ib_buf ib_buf vdd 0 kq_bias
.else
ibias vdd ib_buf {4*ib}
.endif

* four buffers, non-inverting: I+ from b0
xbi_p b0 out_i_p ib_buf vdd_buf 0 kq_buffer
xbq_p b1 out_q_p ib_buf vdd_buf 0 kq_buffer
xbi_n b2 out_i_n ib_buf vdd_buf 0 kq_buffer
xbq_n b3 out_q_n ib_buf vdd_buf 0 kq_buffer

* switch gates and wire
xli_p 0 out_i_p 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
xlq_p 0 out_q_p 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
xli_n 0 out_i_n 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
xlq_n 0 out_q_n 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
cwi_p out_i_p 0 20f
cwq_p out_q_p 0 20f
cwi_n out_i_n 0 20f
cwq_n out_q_n 0 20f

.options method=gear reltol=1e-4
.control
let failures = 0
let w = 2*pi*freq

* find the source amplitude that gives the aimed node amplitude
save v(src0) v(b0) v(b1) v(b2) v(b3)
tran $&tstep $&tcal 0 $&tstep
linearize v(src0) v(b0) v(b1) v(b2) v(b3)
let win = time ge (tcal0 - tstep/2)
let share = mean(win)
let cosine = cos(w*time)*win
let sine = sin(w*time)*win
let node_sum = 0
foreach node b0 b1 b2 b3
  let node_sum = node_sum + 2*mag(mean(v($node)*cosine) - j(mean(v($node)*sine)))/share
end
let node_cal = node_sum/4
let src_cal = 2*mag(mean(v(src0)*cosine) - j(mean(v(src0)*sine)))/share
let vsrc_new = src_cal*aim/node_cal
echo "source amplitude $&vsrc_new V for $&aim Vpp on the nodes"
alterparam vsrc_vpp = $&vsrc_new
reset

* run with the corrected source
save v(b0) v(b1) v(b2) v(b3) v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n) i(vbuf) v(ib_buf)
tran $&tstep $&tstop 0 $&tstep
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop
meas tran line_v avg v(ib_buf) from=$&tstart to=$&tstop
let power_buf_mw = -ibuf*vsupply*1e3
echo "bias line at $&line_v V"
echo "power_buf_mw = $&power_buf_mw"

* take fundamentals over whole cycles
linearize v(b0) v(b1) v(b2) v(b3) v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n)
let win = time ge (tstart - tstep/2)
let share = mean(win)
let cosine = cos(w*time)*win
let sine = sin(w*time)*win
let fb0 = mean(v(b0)*cosine) - j(mean(v(b0)*sine))
let fb1 = mean(v(b1)*cosine) - j(mean(v(b1)*sine))
let fb2 = mean(v(b2)*cosine) - j(mean(v(b2)*sine))
let fb3 = mean(v(b3)*cosine) - j(mean(v(b3)*sine))
let fip = mean(v(out_i_p)*cosine) - j(mean(v(out_i_p)*sine))
let fqp = mean(v(out_q_p)*cosine) - j(mean(v(out_q_p)*sine))
let fin = mean(v(out_i_n)*cosine) - j(mean(v(out_i_n)*sine))
let fqn = mean(v(out_q_n)*cosine) - j(mean(v(out_q_n)*sine))
let node_vpp = 4*(mag(fb0) + mag(fb1) + mag(fb2) + mag(fb3))/4/share

* time each path's delay modulo one period, within half a period of zero
let lag_ip = ph(fb0) - ph(fip)
let lag_qp = ph(fb1) - ph(fqp)
let lag_in = ph(fb2) - ph(fin)
let lag_qn = ph(fb3) - ph(fqn)
let lag_ip = lag_ip - 2*pi*floor(lag_ip/(2*pi) + 0.5)
let lag_qp = lag_ip + ((lag_qp - lag_ip) - 2*pi*floor((lag_qp - lag_ip)/(2*pi) + 0.5))
let lag_in = lag_ip + ((lag_in - lag_ip) - 2*pi*floor((lag_in - lag_ip)/(2*pi) + 0.5))
let lag_qn = lag_ip + ((lag_qn - lag_ip) - 2*pi*floor((lag_qn - lag_ip)/(2*pi) + 0.5))
let delay_ps = lag_ip/w*1e12
let lag_mean = (lag_ip + lag_qp + lag_in + lag_qn)/4
let path_rel_ps = (lag_ip - lag_mean)/w*1e12

* signed I/Q errors, wrapped to +-180 degrees
let fi = fip - fin
let fq = fqp - fqn
let ni = fb0 - fb2
let nq = fb1 - fb3
let out_iq = ph(fi) - ph(fq) - pi/2
let out_iq = (out_iq - 2*pi*floor((out_iq + pi)/(2*pi)))*180/pi
let node_iq = ph(ni) - ph(nq) - pi/2
let node_iq = (node_iq - 2*pi*floor((node_iq + pi)/(2*pi)))*180/pi
let buffer_iq_deg = out_iq - node_iq

* find the smallest output swing
let swing_vpp = 10
foreach node out_i_p out_q_p out_i_n out_q_n
  let high = vecmax(v($node)*win + vecmin(v($node))*(1 - win))
  let low = vecmin(v($node)*win + vecmax(v($node))*(1 - win))
  if high - low < swing_vpp
    let swing_vpp = high - low
  end
end

echo "bias_from_kq_bias = $&bias_from_kq"
echo "node_vpp = $&node_vpp"
echo "node_iq_deg = $&node_iq"
echo "out_iq_deg = $&out_iq"
echo "buffer_iq_deg = $&buffer_iq_deg"
echo "delay_ps = $&delay_ps"
echo "path_rel_ps = $&path_rel_ps"
echo "swing_vpp = $&swing_vpp"
.endc
.end
