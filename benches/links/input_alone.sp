input_alone: input stage into a stand-in for link A
* The LO as in quad, through 50 ohm per side, drives kq_input; p and n each carry a
* capacitor and an AC-coupled conductance that stand for link A and the wiring, as read
* in the whole circuit (load_c, load_g). Prints the amplitude at p and n, their DC levels,
* the input stage's supply power and the fundamental of its output current.
.param freq_ghz=5.4
.param load_c=167f
.param load_g=1.55m
.include $ROOT/circuits/kq_input.spice
.param f={freq_ghz*1e9}
.csparam freq_ghz={freq_ghz}
.csparam vsupply={vdd}
.csparam load_cap={load_c}

vvdd vdd 0 {vdd}
vvin vdd_in 0 {vdd}
vvss vss 0 0

* bias line bin from kq_bias
xbias bin bna fba pba bnb fbb pbb ib0 ib1 ib2 ib3 vdd vss kq_bias
rib0 ib0 vss 1k
rib1 ib1 vss 1k
rib2 ib2 vss 1k
rib3 ib3 vss 1k

* LO through 50 ohm per side
vlop lo_src_p 0 dc 0 sin(0 0.2 {f})
vlon lo_src_n 0 dc 0 sin(0 -0.2 {f})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xin lo_p lo_n p n bin vdd_in vss kq_input

* stand-in for link A and the wiring
cwp p vss {load_c}
cwn n vss {load_c}
rgp p gp {1/load_g}
cgp gp vss 10p
rgn n gn {1/load_g}
cgn gn vss 10p

.control
option method=gear
let period = 1/(freq_ghz*1e9)
let tstart = 52*period
let tstop = 60*period
let tstep = period/104
tran $&tstep $&tstop 0 $&tstep
meas tran iin avg i(vvin) from=$&tstart to=$&tstop
let pin = -iin*vsupply*1e3
echo "input_power_mw = $&pin"
meas tran ppp pp v(p) from=$&tstart to=$&tstop
meas tran pdc avg v(p) from=$&tstart to=$&tstop
meas tran glo pp v(lo_p) from=$&tstart to=$&tstop
meas tran ggn pp v(xin.gnn) from=$&tstart to=$&tstop
meas tran ggp pp v(xin.gpn) from=$&tstart to=$&tstop
meas tran gndc avg v(xin.gnn) from=$&tstart to=$&tstop
meas tran gpdc avg v(xin.gpn) from=$&tstart to=$&tstop
echo "p_vpp = $&ppp"
echo "p_dc = $&pdc"
echo "lo_vpp = $&glo"
echo "gate_n_vpp = $&ggn"
echo "gate_p_vpp = $&ggp"
echo "gate_n_dc = $&gndc"
echo "gate_p_dc = $&gpdc"
let c_charge = 2*(ppp*load_cap)*vsupply*freq_ghz*1e9*1e3
echo "load_floor_mw = $&c_charge"
.endc
.end
