Output buffer driven by a sine
.param freq_ghz=5.4
.param amp_vpp=0.3
* Wait 100 cycles, because the five bias loops settle together after the start.
.param cycles_settle=100
.param cycles_measure=10
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam vsup = {vdd}
.csparam switching = {0.5}
.csparam tstart = {cycles_settle*period}
.csparam tstop = {(cycles_settle+cycles_measure)*period}

* drive the link node
vsource source 0 dc {vdd/2} sin({vdd/2} {amp_vpp/2} {freq_ghz*1e9} 0 0 0)
rsource source sense 1.5k
vsense sense in 0
cwire_in in 0 1f

* supply the buffer alone
vbuf vdd_buf 0 {vdd}
xbuf in out vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
let failures = 0
let edges_ok = 1
let amplitudes = vector(3)
let amplitudes[0] = 0.3
let amplitudes[1] = 0.55
let amplitudes[2] = 0.8
let count = length(amplitudes)
let delay_by_amp = vector(count)
let swing_min = 1e3
let edge_max = 0
let duty_low = 100
let duty_high = 0
let power_max = 0
let cin_max = 0
let index = 0
while index < count
  let amp = amplitudes[index]
  alterparam amp_vpp = $&amp
  reset
  echo "running amp_vpp = $&amp at $&freq Hz"
  save v(source) v(in) v(out) i(vbuf) i(vsense)
  tran 0.25p $&tstop $&tstart 0.5p

  * take fundamentals over whole cycles
  linearize v(source) v(in) v(out) i(vbuf) i(vsense)
  let w = 2*pi*freq
  let cosine = cos(w*time)
  let sine = sin(w*time)
  let out_ph = mean(v(out)*cosine) - j(mean(v(out)*sine))
  let in_ph = mean(v(in)*cosine) - j(mean(v(in)*sine))
  let source_ph = mean(v(source)*cosine) - j(mean(v(source)*sine))
  let current_ph = mean(i(vsense)*cosine) - j(mean(i(vsense)*sine))

  * time the delay modulo one period
  let lag = ph(in_ph) - ph(out_ph)
  let lag = lag - 2*pi*floor(lag/(2*pi))
  let delay_ps = lag/w*1e12
  let lag_source = ph(source_ph) - ph(out_ph)
  let lag_source = lag_source - 2*pi*floor(lag_source/(2*pi))
  let delay_source_ps = lag_source/w*1e12
  let delay_by_amp[index] = delay_ps

  * find input capacitance from pin current
  let admittance = current_ph/in_ph
  let cin_ff = im(admittance)/w*1e15

  * measure swing, duty and power
  let high = vecmax(v(out))
  let low = vecmin(v(out))
  let swing = high - low
  let middle = (high + low)/2
  let duty = mean(v(out) gt middle)
  let power_mw = -mean(i(vbuf))*vsup*1e3

  * time the edges from 10 to 90 percent
  * A small sine has no edge to speak of, so edges below 0.5 V of swing count as not measured.
  let level10 = low + 0.1*swing
  let level90 = low + 0.9*swing
  let rise_time = -1
  let fall_time = -1
  let start10 = -1
  let start90 = -1
  let end10 = -1
  let end90 = -1
  meas tran start10 when v(out)=$&level10 rise=1
  meas tran end90 when v(out)=$&level90 rise=1 td=$&start10
  meas tran start90 when v(out)=$&level90 fall=1
  meas tran end10 when v(out)=$&level10 fall=1 td=$&start90
  if start10 > 0
    let rise_time = end90 - start10
  end
  if start90 > 0
    let fall_time = end10 - start90
  end
  if swing < switching
    echo "error: swing $&swing V is no switching waveform, edges not measured"
    let rise_time = -1
    let fall_time = -1
  end
  if rise_time le 0
    echo "error: rise time not measured"
    let failures = failures + 1
    let edges_ok = 0
  end
  if fall_time le 0
    echo "error: fall time not measured"
    let failures = failures + 1
    let edges_ok = 0
  end
  let rise_ps = rise_time*1e12
  let fall_ps = fall_time*1e12
  let duty_pct = duty*100
  let swing_vpp = swing
  echo "amp $&amp: delay_ps $&delay_ps from source $&delay_source_ps swing $&swing_vpp rise_ps $&rise_ps fall_ps $&fall_ps duty_pct $&duty_pct power_mw $&power_mw cin_ff $&cin_ff"

  * keep the worst
  if swing < swing_min
    let swing_min = swing
  end
  if rise_ps > edge_max
    let edge_max = rise_ps
  end
  if fall_ps > edge_max
    let edge_max = fall_ps
  end
  if duty_pct < duty_low
    let duty_low = duty_pct
  end
  if duty_pct > duty_high
    let duty_high = duty_pct
  end
  if power_mw > power_max
    let power_max = power_mw
  end
  if cin_ff > cin_max
    let cin_max = cin_ff
  end
  let index = index + 1
end

* find AM-to-PM
let ampm_deg = (delay_by_amp[0] - delay_by_amp[count-1])*1e-12*freq*360
let ampm_deg = ampm_deg - 360*floor(ampm_deg/360 + 0.5)

* find the steepest slope per dB
let slope_max = 0
let index = 1
while index < count
  let step_deg = (delay_by_amp[index-1] - delay_by_amp[index])*1e-12*freq*360
  let step_deg = step_deg - 360*floor(step_deg/360 + 0.5)
  let step_db = 20*log10(amplitudes[index]/amplitudes[index-1])
  let slope = abs(step_deg)/step_db
  if slope > slope_max
    let slope_max = slope
  end
  let index = index + 1
end

* print the figures
echo "swing_min_vpp = $&swing_min"
if edges_ok = 1
  echo "edge_max_ps = $&edge_max"
end
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "power_max_mw = $&power_max"
echo "cin_max_ff = $&cin_max"
echo "ampm_deg = $&ampm_deg"
echo "ampm_slope_deg_per_db = $&slope_max"
echo "failures = $&failures"
.endc
.end
