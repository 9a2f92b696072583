Output buffer screen at one node amplitude
* The source of the link node model is set so that a linear 25 fF load (the three-stage buffer's
* input) would see amp_vpp, and is not corrected for the buffer under test: a buffer with a larger
* input capacitance gets less node amplitude, as on link B's node in the whole circuit. Use
* amp_vpp = 0.694 at typ 5.4 GHz and 0.477 at slow_hot 5.9 GHz, link B's amplitudes with that
* buffer (quad). 48 fF and 14 fF were fitted to two whole-circuit runs; 20 kOhm keeps the node's
* DC path out of the way at the LO. 64 LO periods, figures over the last 8.
.param amp_vpp=0.694
.param cs=48f
.param cpar=14f
.param vsrc_vpp={amp_vpp*(cs + cpar + 25f)/cs}
.param ib=50u
.param nper=64
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam vsup = {vdd}
.csparam tstart = {(nper - 8)*period}
.csparam tmid = {(nper - 16)*period}
.csparam tstop = {nper*period}
.csparam tstep = {period/400}

* drive the link node
vsource source 0 dc 0 sin(0 {vsrc_vpp/2} {freq_ghz*1e9} 0 0 0)
vmid mid 0 {vdd/2}
clink source node {cs}
cnode node 0 {cpar}
rnode node mid 20k
vsense node in 0

* bias from its own supply, so power is that of vdd_buf alone
vbias vdd_bias 0 {vdd}
ibias vdd_bias ibias {ib}
vbuf vdd_buf 0 {vdd}
xbuf in out ibias vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
let w = 2*pi*freq
save v(in) v(out) i(vbuf) i(vsense) v(xbuf.s1) v(xbuf.gn2) v(xbuf.gp2)
tran $&tstep $&tstop 0 $&tstep
linearize v(in) v(out) i(vbuf) i(vsense) v(xbuf.s1) v(xbuf.gn2) v(xbuf.gp2)

* take swing, power and fundamentals over the last 8 periods
let win = time ge (tstart - tstep/2)
let early = (time ge (tmid - tstep/2))*(time lt (tstart - tstep/2))
let share = mean(win)
let high = vecmax(v(out)*win + vecmin(v(out))*(1 - win))
let low = vecmin(v(out)*win + vecmax(v(out))*(1 - win))
let swing_vpp = high - low
let cosine = cos(w*time)
let sine = sin(w*time)
let fin = mean(v(in)*cosine*win) - j(mean(v(in)*sine*win))
let fout = mean(v(out)*cosine*win) - j(mean(v(out)*sine*win))
let fin0 = mean(v(in)*cosine*early) - j(mean(v(in)*sine*early))
let fout0 = mean(v(out)*cosine*early) - j(mean(v(out)*sine*early))
let fcur = mean(i(vsense)*cosine*win) - j(mean(i(vsense)*sine*win))
let fs1 = mean(v(xbuf.s1)*cosine*win) - j(mean(v(xbuf.s1)*sine*win))
let fgn2 = mean(v(xbuf.gn2)*cosine*win) - j(mean(v(xbuf.gn2)*sine*win))
let node_vpp = 4*mag(fin)/share
let s1_vpp = 4*mag(fs1)/share
let gn2_vpp = 4*mag(fgn2)/share
let cin_ff = im(fcur/fin)/w*1e15
let power_mw = -mean(i(vbuf)*win)/share*vsup*1e3
let out_mean_v = mean(v(out)*win)/share
let duty_pct = mean((v(out) gt (high + low)/2)*win)/share*100

* time the delay, and its change over the 8 periods before
let lag = ph(fin) - ph(fout)
let lag = lag - 2*pi*floor(lag/(2*pi) + 0.5)
let delay_ps = lag/w*1e12
let drift = (ph(fin0) - ph(fout0)) - (ph(fin) - ph(fout))
let drift_deg = (drift - 2*pi*floor(drift/(2*pi) + 0.5))*180/pi

echo "node_vpp = $&node_vpp"
echo "swing_vpp = $&swing_vpp"
echo "out_high_v = $&high"
echo "out_low_v = $&low"
echo "out_mean_v = $&out_mean_v"
echo "s1_vpp = $&s1_vpp"
echo "gn2_vpp = $&gn2_vpp"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "delay_ps = $&delay_ps"
echo "drift_deg = $&drift_deg"
echo "duty_pct = $&duty_pct"
.endc
.end
