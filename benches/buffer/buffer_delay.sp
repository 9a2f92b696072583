Output buffer delay at one amplitude
* amp_vpp is the amplitude at the link node, in front of the buffer
.param amp_vpp=0.5
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam tstart = {100*period}
.csparam tstop = {110*period}

* drive the link node
* The node is a 1.5 kOhm source with 40 fF of link capacitor and drains, and the source is
* raised by that divider, so that the node carries about amp_vpp with the buffer on it.
.param rnode=1.5k cnode=40f cin_est=20f
.param wrc={6.2832*freq_ghz*1e9*rnode*(cnode+cin_est)}
vsource source 0 dc {vdd/2} sin({vdd/2} {sqrt(1+wrc*wrc)*amp_vpp/2} {freq_ghz*1e9} 0 0 0)
rsource source node {rnode}
cnode node 0 {cnode}
vsense node in 0

* bias and supply
* ibias stands in for the kq_bias mirror output, which gives 51.5, 29.7, 37.8 and 67 uA
* at typ, slow_cold, slow_hot and fast_cold; pass the corner's value with --at ib=...
.param ib=51.5u
ibias vdd_buf ibias {ib}
vbuf vdd_buf 0 {vdd}
xbuf in out ibias vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
save v(in) v(out)
tran 0.25p $&tstop $&tstart 0.5p

* take fundamentals over whole cycles
linearize v(in) v(out)
let w = 2*pi*freq
let cosine = cos(w*time)
let sine = sin(w*time)
let out_ph = mean(v(out)*cosine) - j(mean(v(out)*sine))
let in_ph = mean(v(in)*cosine) - j(mean(v(in)*sine))

* time the delay modulo one period
let lag = ph(in_ph) - ph(out_ph)
let lag = lag - 2*pi*floor(lag/(2*pi))
let delay_ps = lag/w*1e12
let in_vpp = 4*mag(in_ph)
let swing_vpp = vecmax(v(out)) - vecmin(v(out))
let duty_pct = mean(v(out) gt (vecmax(v(out)) + vecmin(v(out)))/2)*100
echo "in_vpp = $&in_vpp"
echo "delay_ps = $&delay_ps"
echo "swing_vpp = $&swing_vpp"
echo "duty_pct = $&duty_pct"
.endc
.end
