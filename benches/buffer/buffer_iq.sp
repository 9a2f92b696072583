Four output buffers on kq_bias, I/Q error from mismatch
* Four link nodes in quadrature, each a 1.5 kOhm source with 40 fF, drive the four buffers,
* biased as in kq_top, each from its own kq_bias output unless shared=1. amp_vpp is the
* aimed node amplitude; the source of buffer_delay.sp gives about 0.30 Vpp on the node for
* 0.35 (link B carries about 0.37 Vpp at typ and 5.4 GHz). buffer_iq_deg is the I/Q error
* that the buffers add: the signed error of (I+ - I-) against (Q+ - Q-) at the outputs, less
* the same at the nodes.
.param amp_vpp=0.35
.param shared=0
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam vsupply = {vdd}
.csparam bias_shared = {shared}
.csparam tstart = {100*period}
.csparam tstop = {108*period}

* drive the four link nodes, each lagging the one before by 90 degrees
.param rnode=1.5k cnode=40f cin_est=20f
.param wrc={6.2832*freq_ghz*1e9*rnode*(cnode+cin_est)}
.param vpk={sqrt(1+wrc*wrc)*amp_vpp/2}
vs0 src0 0 dc {vdd/2} sin({vdd/2} {vpk} {freq_ghz*1e9} 0 0 0)
vs1 src1 0 dc {vdd/2} sin({vdd/2} {vpk} {freq_ghz*1e9} 0 0 -90)
vs2 src2 0 dc {vdd/2} sin({vdd/2} {vpk} {freq_ghz*1e9} 0 0 -180)
vs3 src3 0 dc {vdd/2} sin({vdd/2} {vpk} {freq_ghz*1e9} 0 0 -270)
rs0 src0 b0 {rnode}
rs1 src1 b1 {rnode}
rs2 src2 b2 {rnode}
rs3 src3 b3 {rnode}
cb0 b0 0 {cnode}
cb1 b1 0 {cnode}
cb2 b2 0 {cnode}
cb3 b3 0 {cnode}

* bias and buffers, wired as in kq_top
* The other lines of kq_bias reach only gates in kq_top, so they are left open here.
vvdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
xbias bin bna fba pba bnb fbb pbb bnd bpd ib_buf0 ib_buf1 ib_buf2 ib_buf3 vdd 0 kq_bias
xbi_p b2 out_i_p ib_buf0 vdd_buf 0 kq_buffer
xbq_p b3 out_q_p ib_buf1 vdd_buf 0 kq_buffer
xbi_n b0 out_i_n ib_buf2 vdd_buf 0 kq_buffer
xbq_n b1 out_q_n ib_buf3 vdd_buf 0 kq_buffer

* join the four bias lines with short straps (shared=1), the shared-bias variant of kq_top
.if (shared == 1)
xsb0 ib_buf0 ib_buf 0 rsil w=1u l=1u
xsb1 ib_buf1 ib_buf 0 rsil w=1u l=1u
xsb2 ib_buf2 ib_buf 0 rsil w=1u l=1u
xsb3 ib_buf3 ib_buf 0 rsil w=1u l=1u
.endif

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
save v(b0) v(b1) v(b2) v(b3) v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n) i(vbuf)
tran 0.25p $&tstop $&tstart 0.5p
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop
let power_buf_mw = -ibuf*vsupply*1e3
echo "power_buf_mw = $&power_buf_mw"

* take fundamentals over whole cycles
linearize v(b0) v(b1) v(b2) v(b3) v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n)
let w = 2*pi*freq
let cosine = cos(w*time)
let sine = sin(w*time)
let fi = mean((v(out_i_p) - v(out_i_n))*cosine) - j(mean((v(out_i_p) - v(out_i_n))*sine))
let fq = mean((v(out_q_p) - v(out_q_n))*cosine) - j(mean((v(out_q_p) - v(out_q_n))*sine))
let ni = mean((v(b0) - v(b2))*cosine) - j(mean((v(b0) - v(b2))*sine))
let nq = mean((v(b1) - v(b3))*cosine) - j(mean((v(b1) - v(b3))*sine))

* signed I/Q errors, wrapped to +-180 degrees
let out_iq = ph(fi) - ph(fq) - pi/2
let out_iq = (out_iq - 2*pi*floor((out_iq + pi)/(2*pi)))*180/pi
let node_iq = ph(ni) - ph(nq) - pi/2
let node_iq = (node_iq - 2*pi*floor((node_iq + pi)/(2*pi)))*180/pi
let buffer_iq_deg = out_iq - node_iq
let swing_vpp = vecmax(v(out_i_p)) - vecmin(v(out_i_p))
echo "bias_shared = $&bias_shared"
echo "node_iq_deg = $&node_iq"
echo "out_iq_deg = $&out_iq"
echo "buffer_iq_deg = $&buffer_iq_deg"
echo "swing_vpp = $&swing_vpp"
.endc
.end
