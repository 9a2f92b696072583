Output buffer delay at one node amplitude
* The link node model of buffer_sine.sp at one node amplitude amp_vpp. The control block finds
* the source amplitude that gives it with the buffer attached. ibias stands in for the kq_bias
* line at its typical value; the buffer's own diode draws therefore move this path, which the
* shared line of kq_top moves on all four paths alike.
.param amp_vpp=0.45
.param vsrc_vpp=0.85
.param ib=50u
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam aim = {amp_vpp}
.csparam tcal = {24*period}
.csparam tcal0 = {16*period}
.csparam tstart = {56*period}
.csparam tstop = {64*period}
.csparam tstep = {period/400}

* drive the link node
vsource source 0 dc 0 sin(0 {vsrc_vpp/2} {freq_ghz*1e9} 0 0 0)
vmid mid 0 {vdd/2}
clink source node 48f
cnode node 0 14f
rnode node mid 2k

* bias and supply
ibias vdd_buf ibias {ib}
vbuf vdd_buf 0 {vdd}
xbuf node out ibias vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
let w = 2*pi*freq

* find the source amplitude that gives the aimed node amplitude
save v(source) v(node)
tran $&tstep $&tcal 0 $&tstep
linearize v(source) v(node)
let win = time ge (tcal0 - tstep/2)
let share = mean(win)
let node_cal = 2*mag(mean(v(node)*cos(w*time)*win) - j(mean(v(node)*sin(w*time)*win)))/share
let src_cal = 2*mag(mean(v(source)*cos(w*time)*win) - j(mean(v(source)*sin(w*time)*win)))/share
let vsrc_new = src_cal*aim/node_cal
echo "source amplitude $&vsrc_new V for $&aim Vpp on the node"
alterparam vsrc_vpp = $&vsrc_new
reset

* run with the corrected source
save v(node) v(out)
tran $&tstep $&tstop 0 $&tstep
linearize v(node) v(out)
let win = time ge (tstart - tstep/2)
let share = mean(win)
let cosine = cos(w*time)*win
let sine = sin(w*time)*win
let fnode = mean(v(node)*cosine) - j(mean(v(node)*sine))
let fout = mean(v(out)*cosine) - j(mean(v(out)*sine))

* time the delay modulo one period, within half a period of zero
let lag = ph(fnode) - ph(fout)
let lag = lag - 2*pi*floor(lag/(2*pi) + 0.5)
let delay_ps = lag/w*1e12
let in_vpp = 4*mag(fnode)/share
let high = vecmax(v(out)*win + vecmin(v(out))*(1 - win))
let low = vecmin(v(out)*win + vecmax(v(out))*(1 - win))
let swing_vpp = high - low
let duty_pct = mean((v(out) gt (high + low)/2)*win)/share*100
echo "in_vpp = $&in_vpp"
echo "delay_ps = $&delay_ps"
echo "swing_vpp = $&swing_vpp"
echo "duty_pct = $&duty_pct"
.endc
.end
