Output buffer delay at one amplitude
.param freq_ghz=5.4
.param amp_vpp=0.55
* Wait 100 cycles, because the five bias loops settle together after the start.
.param cycles_settle=100
.param cycles_measure=10
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam tstart = {cycles_settle*period}
.csparam tstop = {(cycles_settle+cycles_measure)*period}

* drive the link node
vsource source 0 dc {vdd/2} sin({vdd/2} {amp_vpp/2} {freq_ghz*1e9} 0 0 0)
rsource source in 1.5k
cwire_in in 0 1f

* supply the buffer alone
vbuf vdd_buf 0 {vdd}
xbuf in out vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
save v(source) v(in) v(out) v(xbuf.g1) v(xbuf.s1) v(xbuf.g2) v(xbuf.s2) v(xbuf.g3) v(xbuf.s3) v(xbuf.g4) v(xbuf.s4) v(xbuf.g5)
tran 0.25p $&tstop $&tstart 0.5p

* take fundamentals over whole cycles
linearize v(source) v(in) v(out) v(xbuf.g1) v(xbuf.s1) v(xbuf.g2) v(xbuf.s2) v(xbuf.g3) v(xbuf.s3) v(xbuf.g4) v(xbuf.s4) v(xbuf.g5)
let w = 2*pi*freq
let cosine = cos(w*time)
let sine = sin(w*time)
let out_ph = mean(v(out)*cosine) - j(mean(v(out)*sine))
let in_ph = mean(v(in)*cosine) - j(mean(v(in)*sine))
let source_ph = mean(v(source)*cosine) - j(mean(v(source)*sine))

* time the delay modulo one period
let lag = ph(in_ph) - ph(out_ph)
let lag = lag - 2*pi*floor(lag/(2*pi))
let delay_ps = lag/w*1e12
let lag_source = ph(source_ph) - ph(out_ph)
let lag_source = lag_source - 2*pi*floor(lag_source/(2*pi))
let delay_source_ps = lag_source/w*1e12
let swing_vpp = vecmax(v(out)) - vecmin(v(out))
let duty_pct = mean(v(out) gt (vecmax(v(out)) + vecmin(v(out)))/2)*100

* compare each coupling with its gate
let drives = vector(5)
let gates = vector(5)
let drives[0] = 2*mag(in_ph)
let drives[1] = 2*mag(mean(v(xbuf.s1)*cosine) - j(mean(v(xbuf.s1)*sine)))
let drives[2] = 2*mag(mean(v(xbuf.s2)*cosine) - j(mean(v(xbuf.s2)*sine)))
let drives[3] = 2*mag(mean(v(xbuf.s3)*cosine) - j(mean(v(xbuf.s3)*sine)))
let drives[4] = 2*mag(mean(v(xbuf.s4)*cosine) - j(mean(v(xbuf.s4)*sine)))
let gates[0] = 2*mag(mean(v(xbuf.g1)*cosine) - j(mean(v(xbuf.g1)*sine)))
let gates[1] = 2*mag(mean(v(xbuf.g2)*cosine) - j(mean(v(xbuf.g2)*sine)))
let gates[2] = 2*mag(mean(v(xbuf.g3)*cosine) - j(mean(v(xbuf.g3)*sine)))
let gates[3] = 2*mag(mean(v(xbuf.g4)*cosine) - j(mean(v(xbuf.g4)*sine)))
let gates[4] = 2*mag(mean(v(xbuf.g5)*cosine) - j(mean(v(xbuf.g5)*sine)))
let ratios = gates/(drives - gates)
let k = 0
while k < 5
  let stage = k + 1
  let ratio = ratios[k]
  echo "stage $&stage coupling: Cc/Cgate $&ratio"
  let k = k + 1
end
let ratio_min = vecmin(ratios)
echo "coupling_ratio_min = $&ratio_min"
echo "delay_ps = $&delay_ps"
echo "delay_source_ps = $&delay_source_ps"
echo "swing_vpp = $&swing_vpp"
echo "duty_pct = $&duty_pct"
.endc
.end
