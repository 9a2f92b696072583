Output buffer input needed for full swing
.param freq_ghz=5.4
.param amp_vpp=0.3
.param swing_goal=0.85
* Wait 100 cycles, because the five bias loops settle together after the start.
.param cycles_settle=100
.param cycles_measure=10
.param period={1e-9/freq_ghz}
.csparam goal = {swing_goal}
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
* step the input up to 1.2 Vpp
let found = 0
let step = 0
while step < 10
  let amp = 0.3 + 0.1*step
  alterparam amp_vpp = $&amp
  reset
  save v(out)
  tran 0.25p $&tstop $&tstart 0.5p
  let swing = vecmax(v(out)) - vecmin(v(out))
  echo "amp_vpp $&amp swing $&swing"
  if swing ge goal
    let found = 1
    break
  end
  let step = step + 1
end
if found = 1
  echo "amp_min_vpp = $&amp"
else
  echo "error: no input up to 1.2 Vpp reaches the swing goal"
end
.endc
.end
