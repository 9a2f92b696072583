noise: added phase-noise floor, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so
* this is an estimate. A short transient gives the carrier amplitude at the core output
* b0. Then .noise at the operating point, with the LO at rest, gives the noise density
* at b0 at the LO frequency plus 10 MHz, all sources of the input stage and both links
* included; b0 is before the buffers, so their noise is not in it. floor_dbc_hz takes
* L = S / (2 A^2) for a one-sided density S on a carrier of peak amplitude A: 3 dB below
* the usual L = S / A^2 for additive noise (half of S is phase noise, the carrier's
* power is A^2 / 2). An isolated rppd checks first that the
* kit's resistors make thermal noise in this simulator: its density per ohm against an
* ideal resistor's at the same temperature is rppd_noise_ratio, near 1.
.param freq_ghz=5.4
.include $ROOT/data/kq_band_table.spice
.include $ROOT/benches/kq_band_pins.spice
.include $ROOT/circuits/kq_top.spice
.param f={freq_ghz*1e9}
.csparam freq_ghz={freq_ghz}
.csparam fnoise={f+10e6}
.csparam tstart_n={32/f}
.csparam tstop_n={40/f}
.csparam tstep_n={1/(64*f)}

vvdd vdd 0 {vdd}
vvdd_buf vdd_buf 0 {vdd}
vvss vss 0 0

* LO through 50 ohm per side; ac 1 on the p side only serves as the noise input
vlop lo_src_p 0 dc 0 ac 1 sin(0 0.2 {f})
vlon lo_src_n 0 dc 0 sin(0 -0.2 {f})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd vdd_buf vss kq_top

* mixer switch gates and wire
.include $ROOT/benches/kq_mixer_load.spice

* isolated rppd for the noise check, 31 kOhm class, loaded by 10 fF
vrt rt_src 0 dc 0 ac 1
vrt_dc rt_dc 0 dc 0.1
* ideal 30 kOhm reference at the same temperature
vri ri_src 0 dc 0 ac 1
rri ri_src ri 30k
cri ri 0 10f
xrt_dc rt_dc 0 vss rppd w=0.5u l=60u
xrt rt_src rt vss rppd w=0.5u l=60u
crt rt 0 10f

.control
if band_valid = 0
  echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
  quit 1
end
echo "band_code = $&band_code"
option method=gear

* resistor check: rppd noise against 4kTR at 1 MHz
op
let r_test = 0.1/abs(i(vrt_dc))
set r_test_ohm = "$&r_test"
noise v(rt) vrt lin 1 1e6 1e6
let s_rppd = onoise_spectrum^2
set s_rppd_v2 = "$&s_rppd"
noise v(ri) vri lin 1 1e6 1e6
let s_ideal = onoise_spectrum^2
let rppd_noise_ratio = ($s_rppd_v2/$r_test_ohm)/(s_ideal/30e3)
echo "rppd_ohm = $r_test_ohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* carrier amplitude at b0, half its peak-to-peak over periods 32 to 40
tran $&tstep_n $&tstop_n $&tstart_n $&tstep_n
meas tran b0_pp pp v(xdut.b0) from=$&tstart_n to=$&tstop_n
let carrier = b0_pp/2
set carrier_v = "$&carrier"
echo "carrier_b0_v = $carrier_v"

* noise density at b0 near the carrier, LO at rest
noise v(xdut.b0) vlop lin 1 $&fnoise $&fnoise
let s_b0 = onoise_spectrum^2
let floor_dbc_hz = 10*log10(s_b0/(2*$carrier_v^2))
echo "noise_b0_v_rthz = $&onoise_spectrum"
echo "floor_dbc_hz = $&floor_dbc_hz"
echo "note: floor_dbc_hz is an estimate from .noise at the operating point, not a periodic noise analysis"
.endc
.end
