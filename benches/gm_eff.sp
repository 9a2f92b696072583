gm_eff: effective transconductance of one link inverter
* One link inverter with its own bias block, band code set directly. The gate is driven
* through a source resistance at the amplitude that the link sees; the drain is held at
* RF ground by a large capacitor, so it finds its own DC point. The fundamental of the
* drain current against the gate voltage gives gm,eff and xi. A link capacitor beside
* it, driven by the same gate signal, gives w*C at this corner for gamma. The band code
* comes from the table at {freq_ghz}; amp 0.3 is the drive that link A's inverters see
* in the whole circuit, amp 0.16 that of link B's.
.param freq_ghz=5.4 amp=0.3 cw=4u
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.param code={band_code}
.param f={freq_ghz*1e9}
.param b1={code>=1 ? 1 : 0} b2={code>=2 ? 1 : 0} b3={code>=3 ? 1 : 0} b4={code>=4 ? 1 : 0}
.param b5={code>=5 ? 1 : 0} b6={code>=6 ? 1 : 0} b7={code>=7 ? 1 : 0}
.csparam freq_ghz={freq_ghz}

vdd vdd 0 {vdd}
vss vss 0 0

* band lines as the decoder drives them
ven1 en1 0 {vdd*b1}
ven2 en2 0 {vdd*b2}
ven3 en3 0 {vdd*b3}
ven4 en4 0 {vdd*b4}
ven5 en5 0 {vdd*b5}
ven6 en6 0 {vdd*b6}
ven7 en7 0 {vdd*b7}
venb1 en_b1 0 {vdd*(1-b1)}
venb2 en_b2 0 {vdd*(1-b2)}
venb3 en_b3 0 {vdd*(1-b3)}
venb4 en_b4 0 {vdd*(1-b4)}
venb5 en_b5 0 {vdd*(1-b5)}
venb6 en_b6 0 {vdd*(1-b6)}
venb7 en_b7 0 {vdd*(1-b7)}

* gate drive through 300 ohm
vs s 0 dc 0 sin(0 {amp} {f})
rs s g 300

xinv g d bn fb f1 f2 f3 f4 f5 f6 f7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link_inverter
xbias bn fb f1 f2 f3 f4 f5 f6 f7 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link_bias

* drain at RF ground through the current probe
vd d dc 0
cd dc 0 10p

* link capacitor reference, same gate signal
xcl g cx cap_cmim w={cw} l={cw}
vcx cx 0 0

.ic v(d)={vdd/2} v(dc)={vdd/2}
.control
if band_valid = 0
  echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
  quit 1
end
echo "band_code = $&band_code"
option method=gear
let period = 1/(freq_ghz*1e9)
let tstop = 40*period
let tstart = 32*period
let tstep = period/100
tran $&tstep $&tstop 0 $&tstep uic
set wr_singlescale
set wr_vecnames
wrdata gm_eff.dat v(g) i(vd) i(vcx)
.endc
.end
