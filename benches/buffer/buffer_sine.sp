Output buffer driven by a sine at the link node
.param amp_vpp=0.5
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam vsup = {vdd}
.csparam t1 = {80*period}
.csparam t2 = {90*period}
.csparam t3 = {100*period}
.csparam tstop = {110*period}
.csparam tstep = {period/400}

* drive the link node
* The node is a 1.5 kOhm source with 40 fF of link capacitor and drains. The source is raised by
* that divider, so that the node itself carries about amp_vpp with the buffer on it.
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
let failures = 0
let goal = 0.85
let amplitudes = vector(7)
let amplitudes[0] = 0.3
let amplitudes[1] = 0.4
let amplitudes[2] = 0.5
let amplitudes[3] = 0.65
let amplitudes[4] = 0.8
let amplitudes[5] = 0.95
let amplitudes[6] = 1.1
let count = length(amplitudes)
let first = 2
let in_vpp = vector(count)
let swing = vector(count)
let delay = vector(count)
let power = vector(count)
let edge = vector(count)
let duty = vector(count)
let cin = vector(count)
let settle = vector(count)
let index = 0
while index < count
  let amp = amplitudes[index]
  alterparam amp_vpp = $&amp
  reset
  save v(in) v(out) i(vbuf) i(vsense)
  tran $&tstep $&tstop $&t1 $&tstep

  * take fundamentals over whole cycles in three windows
  linearize v(in) v(out) i(vbuf) i(vsense)
  let w = 2*pi*freq
  let cosine = cos(w*time)
  let sine = sin(w*time)
  let edge1 = t2 - tstep/2
  let edge2 = t3 - tstep/2
  let win1 = time lt edge1
  let win2 = (time ge edge1)*(time lt edge2)
  let edge3 = tstop - tstep/2
  let win3 = (time ge edge2)*(time lt edge3)
  let in1 = mean(v(in)*cosine*win1) - j(mean(v(in)*sine*win1))
  let out1 = mean(v(out)*cosine*win1) - j(mean(v(out)*sine*win1))
  let in2 = mean(v(in)*cosine*win2) - j(mean(v(in)*sine*win2))
  let out2 = mean(v(out)*cosine*win2) - j(mean(v(out)*sine*win2))
  let in3 = mean(v(in)*cosine*win3) - j(mean(v(in)*sine*win3))
  let out3 = mean(v(out)*cosine*win3) - j(mean(v(out)*sine*win3))
  let cur3 = mean(i(vsense)*cosine*win3) - j(mean(i(vsense)*sine*win3))
  let share = mean(win3)

  * time the delay modulo one period
  let lag1 = ph(in1) - ph(out1)
  let lag2 = ph(in2) - ph(out2)
  let lag3 = ph(in3) - ph(out3)
  let lag3 = lag3 - 2*pi*floor(lag3/(2*pi))
  let lag2 = lag3 + ((lag2 - lag3) - 2*pi*floor((lag2 - lag3)/(2*pi) + 0.5))
  let lag1 = lag3 + ((lag1 - lag3) - 2*pi*floor((lag1 - lag3)/(2*pi) + 0.5))
  let delay[index] = lag3/w*1e12

  * estimate what the bias loops still have to move
  let step_late = (lag3 - lag2)*180/pi
  let step_early = (lag2 - lag1)*180/pi
  * Steps below the resolution of the windows count as settled.
  let resolution = 0.005
  let remaining = abs(step_late)
  if abs(step_late) > resolution
    if abs(step_early) > abs(step_late)
      let ratio = step_late/step_early
      let remaining = abs(step_late*ratio/(1 - ratio))
    else
      echo "delay does not settle at amp $&amp (steps $&step_early, $&step_late deg)"
      let failures = failures + 1
    end
  end
  let settle[index] = remaining

  * find node amplitude and input capacitance
  let in_vpp[index] = 4*mag(in3)/share
  let cin[index] = im(cur3/in3)/w*1e15

  * measure swing, duty and power in the last window
  let high = vecmax(v(out)*win3 + vecmin(v(out))*(1 - win3))
  let low = vecmin(v(out)*win3 + vecmax(v(out))*(1 - win3))
  let swing[index] = high - low
  let middle = (high + low)/2
  let duty[index] = mean((v(out) gt middle)*win3)/share*100
  let power[index] = -mean(i(vbuf)*win3)/share*vsup*1e3

  * time the edges from 10 to 90 percent
  let level10 = low + 0.1*(high - low)
  let level90 = low + 0.9*(high - low)
  let start10 = -1
  let end90 = -1
  let start90 = -1
  let end10 = -1
  meas tran start10 when v(out)=$&level10 rise=1 from=$&t3
  meas tran end90 when v(out)=$&level90 rise=1 td=$&start10
  meas tran start90 when v(out)=$&level90 fall=1 from=$&t3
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

  let node_vpp = in_vpp[index]
  let out_vpp = swing[index]
  let delay_ps = delay[index]
  let edge_ps = edge[index]
  let duty_pct = duty[index]
  let power_mw = power[index]
  let cin_ff = cin[index]
  echo "point amp_vpp $&amp node_vpp $&node_vpp swing_vpp $&out_vpp delay_ps $&delay_ps rise_ps $&rise_ps fall_ps $&fall_ps duty_pct $&duty_pct power_mw $&power_mw cin_ff $&cin_ff settle_deg $&remaining"
  let index = index + 1
end

* keep the worst over the link node's range
let swing_min = 1e3
let edge_max = 0
let edges_ok = 1
let duty_low = 100
let duty_high = 0
let power_max = 0
let cin_max = 0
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
  if power[index] > power_max
    let power_max = power[index]
  end
  if settle[index] > settle_max
    let settle_max = settle[index]
  end
  let index = index + 1
end
let cin_max = vecmax(cin)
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

* find the node amplitude that gives the swing goal
let index = 1
let found = 0
if swing[0] ge goal
  let found = 1
  let in_goal = in_vpp[0]
end
while index < count
  if found = 0
    if swing[index] ge goal
      let fraction = (goal - swing[index-1])/(swing[index] - swing[index-1])
      let in_goal = in_vpp[index-1] + fraction*(in_vpp[index] - in_vpp[index-1])
      let found = 1
    end
  end
  let index = index + 1
end

* print the figures
let node_design = in_vpp[first]
let swing_design = swing[first]
let power_design = power[first]
echo "node_design_vpp = $&node_design"
echo "swing_design_vpp = $&swing_design"
echo "swing_min_vpp = $&swing_min"
if found = 1
  echo "node_for_goal_vpp = $&in_goal"
else
  echo "no node amplitude up to 1.1 Vpp gives the swing goal"
end
if edges_ok = 1
  echo "edge_max_ps = $&edge_max"
end
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "power_design_mw = $&power_design"
echo "power_max_mw = $&power_max"
echo "cin_max_ff = $&cin_max"
echo "ampm_deg = $&ampm"
echo "ampm_slope_deg_per_db = $&slope_max"
echo "settle_deg = $&settle_max"
echo "failures = $&failures"
.endc
.end
