Gain of one self-biased inverter stage at fanout 1
.param freq_ghz=5.4
.param amp_vpp=0.8
.param period={1e-9/freq_ghz}
.csparam freq = {freq_ghz*1e9}
.csparam tstart = {40*period}
.csparam tstop = {50*period}

* chain three stage-1 inverters
* Ideal bias parts keep the measured gain that of the inverter alone.
vsupply vdd 0 {vdd}
vdrive drive 0 dc 0 ac 1 sin(0 {amp_vpp/2} {freq_ghz*1e9} 0 0 0)
ccouple1 drive g1 1n
rbias1 n1 g1 1meg
xn1 n1 g1 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xp1 n1 g1 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
ccouple2 n1 g2 1n
rbias2 n2 g2 1meg
xn2 n2 g2 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xp2 n2 g2 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
ccouple3 n2 g3 1n
rbias3 n3 g3 1meg
xn3 n3 g3 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xp3 n3 g3 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u

.options method=gear reltol=1e-4
.control
* find small-signal gain
op
let bias_v = v(g1)
let bias_ua = -i(vsupply)/3*1e6
echo "trip point $&bias_v V, bias $&bias_ua uA per stage"
ac lin 1 $&freq $&freq
let gain_small = mag(v(n1)/v(g1))
echo "gain_small = $&gain_small"

* find gain at amp_vpp
tran 0.25p $&tstop $&tstart 0.5p
let swing_in = vecmax(v(g1)) - vecmin(v(g1))
let swing_out = vecmax(v(n1)) - vecmin(v(n1))
let gain_large = swing_out/swing_in
echo "stage-1 gate swing $&swing_in V"
echo "gain_large = $&gain_large"
.endc
.end
