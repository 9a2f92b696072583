kq_bias line currents, voltages, time constants and power
* The supply ramps from 0 over 1 us. At 1.29 us each line's current is read in a replica of
* its diode whose drain an ideal follower holds at the line's voltage, and the buffer line in
* the four buffers that kq_top puts on it. At 1.30 us a step of 2% of its current at typical
* goes into every line; the time to 63% of the step is the line's time constant. With
* loads=1 each line also carries the gates of the present stages, with loads=0 only its diode
* and decoupling capacitor, which is how the time constant is defined.
.param loads=1
.include $ROOT/benches/bias/kq_bias_loads.spice
.csparam vdd_value={vdd}
.csparam with_loads={loads}

* replica sizes, the same as the line diodes in kq_bias
.param w_bin=1.47u w_bna=0.48u w_bnb=0.44u w_fba=0.19u w_pba=0.5u
.param t_ramp=1u t_step=1.3u

* supply ramp, the block's own supply through an ammeter
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvss vss 0 0
vbias vdd vdd_bias 0

xdut bin bna fba pba bnb fbb pbb ib0 ib1 ib2 ib3 vdd_bias vss kq_bias

* stage gates on the lines
.if (loads == 1)
xloads bin bna fba pba bnb fbb pbb vdd vss kq_bias_loads
.endif

* buffer line, four ports joined and four buffers at rest as in kq_top
vib0 ib0 ib_buf 0
vib1 ib1 ib_buf 0
vib2 ib2 ib_buf 0
vib3 ib3 ib_buf 0
vrest rest 0 pwl(0 0 {t_ramp} {vdd/2})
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

* replicas of the nmos line diodes, drains held at the line
ebin rbin 0 bin 0 1
vrbin rbin dbin 0
xrbin dbin bin vss vss sg13_lv_nmos w={w_bin} l=0.13u as=0.5p ad=0.5p ps=3.62u pd=3.62u
ebna rbna 0 bna 0 1
vrbna rbna dbna 0
xrbna dbna bna vss vss sg13_lv_nmos w={w_bna} l=0.13u as=0.163p ad=0.163p ps=1.64u pd=1.64u
ebnb rbnb 0 bnb 0 1
vrbnb rbnb dbnb 0
xrbnb dbnb bnb vss vss sg13_lv_nmos w={w_bnb} l=0.13u as=0.150p ad=0.150p ps=1.56u pd=1.56u
efba rfba 0 fba 0 1
vrfba rfba dfba 0
xrfba dfba fba vss vss sg13_lv_nmos w={w_fba} l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
efbb rfbb 0 fbb 0 1
vrfbb rfbb dfbb 0
xrfbb dfbb fbb vss vss sg13_lv_nmos w={w_fba} l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u

* replicas of the pmos line diodes
epba rpba 0 pba 0 1
vrpba vdd spba 0
vdpba rpba dpba 0
xrpba dpba pba spba vdd sg13_lv_pmos w={w_pba} l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
epbb rpbb 0 pbb 0 1
vrpbb vdd spbb 0
vdpbb rpbb dpbb 0
xrpbb dpbb pbb spbb vdd sg13_lv_pmos w={w_pba} l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steps of 2% of each line's current at typical
istin 0 bin pwl(0 0 {t_step} 0 {t_step+10p} 0.88u)
istna 0 bna pwl(0 0 {t_step} 0 {t_step+10p} 0.4u)
istnb 0 bnb pwl(0 0 {t_step} 0 {t_step+10p} 0.4u)
istfa 0 fba pwl(0 0 {t_step} 0 {t_step+10p} 0.48u)
istfb 0 fbb pwl(0 0 {t_step} 0 {t_step+10p} 0.48u)
istpa pba 0 pwl(0 0 {t_step} 0 {t_step+10p} 0.48u)
istpb pbb 0 pwl(0 0 {t_step} 0 {t_step+10p} 0.48u)
istbuf 0 ib_buf pwl(0 0 {t_step} 0 {t_step+10p} 4u)

.options method=gear reltol=1e-4
.control
save v(bin) v(bna) v(bnb) v(fba) v(fbb) v(pba) v(pbb) v(ib_buf) i(vrbin) i(vrbna) i(vrbnb) i(vrfba) i(vrfbb) i(vrpba) i(vrpbb) i(vib0) i(vib1) i(vib2) i(vib3) i(vbias)
tran 50p 1.33u 0 0.2n
let failures = 0
echo "loads = $&with_loads"

* line currents and voltages before the steps
let probe = -1
meas tran probe find i(vrbin) at=1.29u
if probe < 0
  echo "error: no current in bin"
  let failures = failures + 1
end
let i_bin_ua = probe*1e6
echo "i_bin_ua = $&i_bin_ua"
let probe = -1
meas tran probe find i(vrbna) at=1.29u
if probe < 0
  echo "error: no current in bna"
  let failures = failures + 1
end
let i_bna_ua = probe*1e6
echo "i_bna_ua = $&i_bna_ua"
let probe = -1
meas tran probe find i(vrbnb) at=1.29u
if probe < 0
  echo "error: no current in bnb"
  let failures = failures + 1
end
let i_bnb_ua = probe*1e6
echo "i_bnb_ua = $&i_bnb_ua"
let probe = -1
meas tran probe find i(vrfba) at=1.29u
if probe < 0
  echo "error: no current in fba"
  let failures = failures + 1
end
let i_fba_ua = probe*1e6
echo "i_fba_ua = $&i_fba_ua"
let probe = -1
meas tran probe find i(vrfbb) at=1.29u
if probe < 0
  echo "error: no current in fbb"
  let failures = failures + 1
end
let i_fbb_ua = probe*1e6
echo "i_fbb_ua = $&i_fbb_ua"
let probe = -1
meas tran probe find i(vrpba) at=1.29u
if probe < 0
  echo "error: no current in pba"
  let failures = failures + 1
end
let i_pba_ua = probe*1e6
echo "i_pba_ua = $&i_pba_ua"
let probe = -1
meas tran probe find i(vrpbb) at=1.29u
if probe < 0
  echo "error: no current in pbb"
  let failures = failures + 1
end
let i_pbb_ua = probe*1e6
echo "i_pbb_ua = $&i_pbb_ua"
let probe = -1
meas tran probe find i(vib0) at=1.29u
if probe < 0
  echo "error: no current in ib_buf0"
  let failures = failures + 1
end
let i_ib_buf0_ua = probe*1e6
echo "i_ib_buf0_ua = $&i_ib_buf0_ua"
let probe = -1
meas tran probe find i(vib1) at=1.29u
if probe < 0
  echo "error: no current in ib_buf1"
  let failures = failures + 1
end
let i_ib_buf1_ua = probe*1e6
echo "i_ib_buf1_ua = $&i_ib_buf1_ua"
let probe = -1
meas tran probe find i(vib2) at=1.29u
if probe < 0
  echo "error: no current in ib_buf2"
  let failures = failures + 1
end
let i_ib_buf2_ua = probe*1e6
echo "i_ib_buf2_ua = $&i_ib_buf2_ua"
let probe = -1
meas tran probe find i(vib3) at=1.29u
if probe < 0
  echo "error: no current in ib_buf3"
  let failures = failures + 1
end
let i_ib_buf3_ua = probe*1e6
echo "i_ib_buf3_ua = $&i_ib_buf3_ua"
meas tran probe find v(bin) at=1.29u
let v_bin = probe
echo "v_bin = $&v_bin"
meas tran probe find v(bna) at=1.29u
let v_bna = probe
echo "v_bna = $&v_bna"
meas tran probe find v(bnb) at=1.29u
let v_bnb = probe
echo "v_bnb = $&v_bnb"
meas tran probe find v(fba) at=1.29u
let v_fba = probe
echo "v_fba = $&v_fba"
meas tran probe find v(fbb) at=1.29u
let v_fbb = probe
echo "v_fbb = $&v_fbb"
meas tran probe find v(pba) at=1.29u
let v_pba = probe
echo "v_pba = $&v_pba"
meas tran probe find v(pbb) at=1.29u
let v_pbb = probe
echo "v_pbb = $&v_pbb"
meas tran probe find v(ib_buf) at=1.29u
let v_ib_buf = probe
echo "v_ib_buf = $&v_ib_buf"

* power of the block's own branches, the four buffer currents left out
meas tran probe find i(vbias) at=1.29u
let own_mw = (probe - (i_ib_buf0_ua + i_ib_buf1_ua + i_ib_buf2_ua + i_ib_buf3_ua)*1e-6)*$&vdd_value*1e3
echo "own_power_mw = $&own_mw"

* time constant of each line, time to 63% of its step
let tau_worst = 0
meas tran before find v(bin) at=1.2999u
meas tran after find v(bin) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(bin)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on bin"
  let failures = failures + 1
end
let tau_bin_ns = (t63 - 1.3u)*1e9
echo "tau_bin_ns = $&tau_bin_ns"
if tau_bin_ns > tau_worst
  let tau_worst = tau_bin_ns
end
meas tran before find v(bna) at=1.2999u
meas tran after find v(bna) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(bna)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on bna"
  let failures = failures + 1
end
let tau_bna_ns = (t63 - 1.3u)*1e9
echo "tau_bna_ns = $&tau_bna_ns"
if tau_bna_ns > tau_worst
  let tau_worst = tau_bna_ns
end
meas tran before find v(bnb) at=1.2999u
meas tran after find v(bnb) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(bnb)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on bnb"
  let failures = failures + 1
end
let tau_bnb_ns = (t63 - 1.3u)*1e9
echo "tau_bnb_ns = $&tau_bnb_ns"
if tau_bnb_ns > tau_worst
  let tau_worst = tau_bnb_ns
end
meas tran before find v(fba) at=1.2999u
meas tran after find v(fba) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(fba)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on fba"
  let failures = failures + 1
end
let tau_fba_ns = (t63 - 1.3u)*1e9
echo "tau_fba_ns = $&tau_fba_ns"
if tau_fba_ns > tau_worst
  let tau_worst = tau_fba_ns
end
meas tran before find v(fbb) at=1.2999u
meas tran after find v(fbb) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(fbb)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on fbb"
  let failures = failures + 1
end
let tau_fbb_ns = (t63 - 1.3u)*1e9
echo "tau_fbb_ns = $&tau_fbb_ns"
if tau_fbb_ns > tau_worst
  let tau_worst = tau_fbb_ns
end
meas tran before find v(pba) at=1.2999u
meas tran after find v(pba) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(pba)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on pba"
  let failures = failures + 1
end
let tau_pba_ns = (t63 - 1.3u)*1e9
echo "tau_pba_ns = $&tau_pba_ns"
if tau_pba_ns > tau_worst
  let tau_worst = tau_pba_ns
end
meas tran before find v(pbb) at=1.2999u
meas tran after find v(pbb) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(pbb)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on pbb"
  let failures = failures + 1
end
let tau_pbb_ns = (t63 - 1.3u)*1e9
echo "tau_pbb_ns = $&tau_pbb_ns"
if tau_pbb_ns > tau_worst
  let tau_worst = tau_pbb_ns
end
meas tran before find v(ib_buf) at=1.2999u
meas tran after find v(ib_buf) at=1.33u
let target = before + 0.632*(after - before)
let t63 = -1
meas tran t63 when v(ib_buf)=$&target cross=1 from=1.3u
if t63 < 0
  echo "error: no time constant on ib_buf"
  let failures = failures + 1
end
let tau_ib_buf_ns = (t63 - 1.3u)*1e9
echo "tau_ib_buf_ns = $&tau_ib_buf_ns"
echo "tau_worst_ns = $&tau_worst"
echo "failures = $&failures"
.endc
.end
