Output buffer driven from a model of link B's node
* The node is driven from a sine through 48 fF, with 14 fF to ground and 2 kOhm to half supply:
* a node that loses amplitude to the buffer's input capacitance as link B's node does in the
* whole circuit, and whose DC level settles within a nanosecond, as the link inverter's
* self-biased pmos holds link B's node (about 0.5 kOhm at DC). For each node amplitude the
* control block finds the source amplitude that gives it with the buffer attached, then runs
* 150 LO periods. ibias stands in for the buffers' kq_bias line at its typical value, from a
* supply of its own, so power is that of vdd_buf alone.
.param vsrc_vpp=0.85
.param ib=50u
.param rnode=2k
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam vsup = {vdd}
.csparam tcal = {24*period}
.csparam tcal0 = {16*period}
.csparam tearly = {46*period}
.csparam tmid0 = {96*period}
.csparam tlate0 = {146*period}
.csparam tlast = {142*period}
.csparam tstop = {150*period}
.csparam tstep = {period/400}
.csparam per = {period}

* drive the link node
vsource source 0 dc 0 sin(0 {vsrc_vpp/2} {freq_ghz*1e9} 0 0 0)
vmid mid 0 {vdd/2}
clink source node 48f
cnode node 0 14f
rnode node mid {rnode}
vsense node in 0

* bias and supply
vbias vdd_bias 0 {vdd}
ibias vdd_bias ibias {ib}
vbuf vdd_buf 0 {vdd}
xbuf in out ibias vdd_buf 0 kq_buffer

* load with switch gate and wire
xswitch 0 out 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
cwire out 0 20f

.options method=gear reltol=1e-4
.control
let failures = 0
let goal = 0.85
let amplitudes = vector(7)
let amplitudes[0] = 0.4
let amplitudes[1] = 0.45
let amplitudes[2] = 0.5
let amplitudes[3] = 0.6
let amplitudes[4] = 0.7
let amplitudes[5] = 0.8
let amplitudes[6] = 1.0
let count = length(amplitudes)
let first = 1
let in_vpp = vector(count)
let swing = vector(count)
let delay = vector(count)
let power = vector(count)
let edge = vector(count)
let duty = vector(count)
let cin = vector(count)
let settle = vector(count)
let ratio = vector(count)
let w = 2*pi*freq
let source_vpp = 0.85
let aim = 0
let high = 0
let low = 0
let rise_ps = 0
let fall_ps = 0
let index = 0
while index < count
  let aim = amplitudes[index]

  * find the source amplitude that gives the aimed node amplitude
  alterparam vsrc_vpp = $&source_vpp
  reset
  save v(in)
  tran $&tstep $&tcal 0 $&tstep
  linearize v(in)
  let win = time ge (tcal0 - tstep/2)
  let share = mean(win)
  let node_cal = 4*mag(mean(v(in)*cos(w*time)*win) - j(mean(v(in)*sin(w*time)*win)))/share
  let source_vpp = source_vpp*aim/node_cal
  alterparam vsrc_vpp = $&source_vpp
  reset

  save v(in) v(out) i(vbuf) i(vsense) v(xbuf.s1) v(xbuf.gn1) v(xbuf.gp1) v(xbuf.gn2) v(xbuf.gp2)
  tran $&tstep $&tstop 0 $&tstep

  * measure swing, duty, power and edges over the last 8 periods
  let win = time ge (tlast - tstep/2)
  let high = vecmax(v(out)*win + vecmin(v(out))*(1 - win))
  let low = vecmin(v(out)*win + vecmax(v(out))*(1 - win))
  let swing[index] = high - low
  let level10 = low + 0.1*(high - low)
  let level90 = low + 0.9*(high - low)
  let start10 = -1
  let end90 = -1
  let start90 = -1
  let end10 = -1
  meas tran start10 when v(out)=$&level10 rise=1 from=$&tlast
  meas tran end90 when v(out)=$&level90 rise=1 td=$&start10
  meas tran start90 when v(out)=$&level90 fall=1 from=$&tlast
  meas tran end10 when v(out)=$&level10 fall=1 td=$&start90
  let rise_ps = -1
  let fall_ps = -1
  if start10 > 0
    if end90 > start10
      let rise_ps = (end90 - start10)*1e12
    end
  end
  if start90 > 0
    if end10 > start90
      let fall_ps = (end10 - start90)*1e12
    end
  end
  let edge[index] = rise_ps
  if fall_ps > rise_ps
    let edge[index] = fall_ps
  end
  if rise_ps < 0
    let edge[index] = -1
  end
  if fall_ps < 0
    let edge[index] = -1
  end

  * take fundamentals over whole cycles in three windows
  linearize v(in) v(out) i(vbuf) i(vsense) v(xbuf.s1) v(xbuf.gn1) v(xbuf.gp1) v(xbuf.gn2) v(xbuf.gp2)
  let cosine = cos(w*time)
  let sine = sin(w*time)
  let win1 = (time ge (tearly - tstep/2))*(time lt (tearly + 4*per - tstep/2))
  let win2 = (time ge (tmid0 - tstep/2))*(time lt (tmid0 + 4*per - tstep/2))
  let win3 = (time ge (tlate0 - tstep/2))*(time lt (tstop - tstep/2))
  let win4 = time ge (tlast - tstep/2)
  let share = mean(win4)
  let in1 = mean(v(in)*cosine*win1) - j(mean(v(in)*sine*win1))
  let out1 = mean(v(out)*cosine*win1) - j(mean(v(out)*sine*win1))
  let in2 = mean(v(in)*cosine*win2) - j(mean(v(in)*sine*win2))
  let out2 = mean(v(out)*cosine*win2) - j(mean(v(out)*sine*win2))
  let in3 = mean(v(in)*cosine*win3) - j(mean(v(in)*sine*win3))
  let out3 = mean(v(out)*cosine*win3) - j(mean(v(out)*sine*win3))
  let in4 = mean(v(in)*cosine*win4) - j(mean(v(in)*sine*win4))
  let cur4 = mean(i(vsense)*cosine*win4) - j(mean(i(vsense)*sine*win4))
  let duty[index] = mean((v(out) gt (high + low)/2)*win4)/share*100
  let power[index] = -mean(i(vbuf)*win4)/share*vsup*1e3
  let in_vpp[index] = 4*mag(in4)/share
  let cin[index] = im(cur4/in4)/w*1e15

  * compare each coupling capacitor's drop with its gate
  let fs1 = mean(v(xbuf.s1)*cosine*win4) - j(mean(v(xbuf.s1)*sine*win4))
  let fgn1 = mean(v(xbuf.gn1)*cosine*win4) - j(mean(v(xbuf.gn1)*sine*win4))
  let fgp1 = mean(v(xbuf.gp1)*cosine*win4) - j(mean(v(xbuf.gp1)*sine*win4))
  let fgn2 = mean(v(xbuf.gn2)*cosine*win4) - j(mean(v(xbuf.gn2)*sine*win4))
  let fgp2 = mean(v(xbuf.gp2)*cosine*win4) - j(mean(v(xbuf.gp2)*sine*win4))
  let ratio_n1 = mag(fgn1)/mag(in4 - fgn1)
  let ratio_p1 = mag(fgp1)/mag(in4 - fgp1)
  let ratio_n2 = mag(fgn2)/mag(fs1 - fgn2)
  let ratio_p2 = mag(fgp2)/mag(fs1 - fgp2)
  let ratio[index] = min(min(ratio_n1, ratio_p1), min(ratio_n2, ratio_p2))
  let s1_vpp = 4*mag(fs1)/share
  let gn2_vpp = 4*mag(fgn2)/share
  let gp2_vpp = 4*mag(fgp2)/share
  echo "stages aim $&aim s1_vpp $&s1_vpp gn2_vpp $&gn2_vpp gp2_vpp $&gp2_vpp coupling $&ratio_n1 $&ratio_p1 $&ratio_n2 $&ratio_p2"

  * time the delay modulo one period
  let lag1 = ph(in1) - ph(out1)
  let lag2 = ph(in2) - ph(out2)
  let lag3 = ph(in3) - ph(out3)
  let lag3 = lag3 - 2*pi*floor(lag3/(2*pi))
  let lag2 = lag3 + ((lag2 - lag3) - 2*pi*floor((lag2 - lag3)/(2*pi) + 0.5))
  let lag1 = lag3 + ((lag1 - lag3) - 2*pi*floor((lag1 - lag3)/(2*pi) + 0.5))
  let delay[index] = lag3/w*1e12

  * compare the phase at 50 periods with the final one
  let settle[index] = abs(lag1 - lag3)*180/pi
  let drift = abs(lag2 - lag3)*180/pi
  if drift > 0.003
    echo "error: phase still moves by $&drift deg from 100 to 150 periods at $&aim Vpp"
    let failures = failures + 1
  end

  let node_vpp = in_vpp[index]
  let out_vpp = swing[index]
  let delay_ps = delay[index]
  let duty_pct = duty[index]
  let power_mw = power[index]
  let cin_ff = cin[index]
  let settle_deg = settle[index]
  echo "point aim $&aim node_vpp $&node_vpp source_vpp $&source_vpp swing_vpp $&out_vpp delay_ps $&delay_ps rise_ps $&rise_ps fall_ps $&fall_ps duty_pct $&duty_pct power_mw $&power_mw cin_ff $&cin_ff settle_deg $&settle_deg drift_deg $&drift"
  let index = index + 1
end

* keep the worst over 0.45 to 1.0 Vpp
let swing_min = 1e3
let edge_max = 0
let edges_ok = 1
let duty_low = 100
let duty_high = 0
let settle_max = 0
let index = first
while index < count
  if swing[index] < swing_min
    let swing_min = swing[index]
  end
  if swing[index] < 0.5
    echo "error: swing below 0.5 V, edges not measured"
    let edges_ok = 0
  end
  if edge[index] < 0
    echo "error: edge not measured"
    let edges_ok = 0
  end
  if edge[index] > edge_max
    let edge_max = edge[index]
  end
  if duty[index] < duty_low
    let duty_low = duty[index]
  end
  if duty[index] > duty_high
    let duty_high = duty[index]
  end
  if settle[index] > settle_max
    let settle_max = settle[index]
  end
  let index = index + 1
end
if edges_ok = 0
  let failures = failures + 1
end

* find AM-to-PM from the node amplitudes
let slope_max = 0
let index = first + 1
while index < count
  let step_deg = (delay[index-1] - delay[index])*1e-12*freq*360
  let step_deg = step_deg - 360*floor(step_deg/360 + 0.5)
  let step_db = 20*log10(in_vpp[index]/in_vpp[index-1])
  let slope = abs(step_deg)/step_db
  if slope > slope_max
    let slope_max = slope
  end
  let index = index + 1
end
let ampm = (delay[first] - delay[count-1])*1e-12*freq*360
let ampm = ampm - 360*floor(ampm/360 + 0.5)
let ampm_mean = ampm/(20*log10(in_vpp[count-1]/in_vpp[first]))

* print the figures
let node_design = in_vpp[first]
let swing_design = swing[first]
let node_low = in_vpp[0]
let swing_low = swing[0]
let power_design = power[first]
let cin_design = cin[first]
let cin_max = vecmax(cin)
let ratio_min = vecmin(ratio)
echo "node_design_vpp = $&node_design"
echo "swing_design_vpp = $&swing_design"
echo "node_low_vpp = $&node_low"
echo "swing_low_vpp = $&swing_low"
echo "swing_min_vpp = $&swing_min"
if edges_ok = 1
  echo "edge_max_ps = $&edge_max"
end
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "power_design_mw = $&power_design"
echo "cin_design_ff = $&cin_design"
echo "cin_max_ff = $&cin_max"
echo "coupling_min = $&ratio_min"
echo "ampm_deg = $&ampm"
echo "ampm_mean_deg_per_db = $&ampm_mean"
echo "ampm_slope_deg_per_db = $&slope_max"
echo "settle_deg = $&settle_max"
echo "failures = $&failures"
.endc
.end
