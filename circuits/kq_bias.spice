* kq_bias: reference current flat over the corners
.subckt kq_bias bin bna fba pba bnb fbb pbb ib_buf0 ib_buf1 ib_buf2 ib_buf3 vdd vss

* PTAT core, delta-VBE of 8:1 HBTs over r1
* The HBTs run with self-heating off: at 5 uA their rise is below 0.1 K, and the thermal node stalls the solver at zero current and at -40 C.
xp1 d1 pgp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA into q1; L = 1 um holds the 1:1 ratio while its drain sits at one VBE
xp2 pgp pgp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode of the core, as xp1
xq1 d1 d1 vss vss npn13G2 Nx=1 selft=0 $ unit emitter
xq2a pgp d1 e2 vss npn13G2 Nx=1 selft=0 $ eight units, delta-VBE = VT ln 8, 54 mV at 27 C
xq2b pgp d1 e2 vss npn13G2 Nx=1 selft=0
xq2c pgp d1 e2 vss npn13G2 Nx=1 selft=0
xq2d pgp d1 e2 vss npn13G2 Nx=1 selft=0
xq2e pgp d1 e2 vss npn13G2 Nx=1 selft=0
xq2f pgp d1 e2 vss npn13G2 Nx=1 selft=0
xq2g pgp d1 e2 vss npn13G2 Nx=1 selft=0
xq2h pgp d1 e2 vss npn13G2 Nx=1 selft=0
xr1 e2 vss vss rppd w=1u l=44.2u $ 11.5 kOhm, 4.7 uA at typical

* start-up, off once both the core and the nmos master n1 carry their current
* su falls only through xmk and xmkk in series. On the solver's gmin path the node shunts starve the core while
* the CTAT part still sinks pg and runs n1, so xmk alone let go there and the core later jumped on, where gmin
* stepping stopped. xmkk follows an HBT on d1 itself, which no shunt on a pmos diode can stand in for.
xpu su vss vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 2.9 to 10 uA: holds su high against the solver's node shunts while the core is off
xmk su n1 sk vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=21.36u pd=17.36u $ a low n1 keeps the start-up on, which also breaks a rest with pg near vss and q3 saturated; wide for n1 down to 0.29 V at ff_low_hot
xqk kd d1 vss vss npn13G2 Nx=1 selft=0 $ a unit copy of q1, its collector held out of saturation by xpkd as q2's is by xp2
xpkd kd kd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xp2
xpk2 kg kd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 copy into kg
xnkd kg kg vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkk sk kg vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.36p ps=10.7u pd=8.68u $ four times xnkd, up to 19 uA once q1 runs; eight times failed gmin stepping at slow_cold
xms pgp su vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the core's pmos gates down while su is high, off at su of 16 to 98 mV

* replica of q1 for the HBT copies
* The copies hang from their own diode d3, never from d1. Their collectors sit up to 0.34 V below their bases at
* the cold corners, and on d1 they tied the core to the pg and vcp loops while the solver searched.
xp5 d3 pgp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xp1, its drain also at one VBE
xq5 d3 d3 vss vss npn13G2 Nx=1 selft=0 $ unit emitter, as q1

* PTAT part of the sum, a copy of q2 and r1
xq3a pg d3 e3 vss npn13G2 Nx=1 selft=0 $ the HBT collector does not follow pg, so the sum keeps its ratio
xq3b pg d3 e3 vss npn13G2 Nx=1 selft=0
xq3c pg d3 e3 vss npn13G2 Nx=1 selft=0
xq3d pg d3 e3 vss npn13G2 Nx=1 selft=0
xq3e pg d3 e3 vss npn13G2 Nx=1 selft=0
xq3f pg d3 e3 vss npn13G2 Nx=1 selft=0
xq3g pg d3 e3 vss npn13G2 Nx=1 selft=0
xq3h pg d3 e3 vss npn13G2 Nx=1 selft=0
xr1c e3 vss vss rppd w=1u l=44.2u $ as r1

* CTAT part of the sum, one nmos VGS over r3
* The follower xm4 holds vgs at xm3's gate voltage for the PTAT current from xpc, so xm4 sinks VGS/r3 from pg. The nmos
* threshold makes this part rise at the slow corners, against the rppd's rise there.
xpc fg pgp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4.7 uA, as xp1
xm3 fg vgs vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ long and wide: 0.32 V of VGS at slow_cold leaves the stack room
xm4 pg fg vgs vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ follower, its drain current is VGS/r3 whatever pg is
xr3 vgs vss vss rppd w=0.5u l=67.4u $ 35 kOhm: 7.1 uA, 60% of the sum, flattens the temperature slope

* pmos cascode bias, replica of a mirror output
* The bottom devices of every pmos mirror sit at the same drain voltage, about the drop of rv, so each ratio holds
* whatever the supply and the line voltage are.
xpv mr rp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two units of the mirror
xpvk rp vcp mr vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two cascode units
xrv rp vcp vss rppd w=0.5u l=38u $ 20 kOhm, 55 to 110 mV across the bottom devices
xq4 vcp d3 vss vss npn13G2 Nx=1 selft=0 $ a copy of q1's current, with no start-up of its own

* line master, the sum of xq3 and xm4
xpg mpg pg vdd vdd sg13_lv_pmos w=6u l=0.26u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ six units of 1 um, 2 uA each at typical
xpgk pg vcp mpg vdd sg13_lv_pmos w=6u l=0.5u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ cascode units, 1 um by 0.5 um

* nmos master, cascode biased by its own resistor
xpn1 mpn1 pg vdd vdd sg13_lv_pmos w=6u l=0.26u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ 12 uA, six units
xpn1k vcn vcp mpn1 vdd sg13_lv_pmos w=6u l=0.5u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xrn1 vcn n1 vss rppd w=1u l=32u $ 8.3 kOhm, 0.1 V above n1 for the nmos cascodes
xcn1 n1 vcn nb vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ cascode units, 1 um by 0.5 um
xdn1 nb n1 vss vss sg13_lv_nmos w=6u l=0.26u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ six units of 1 um, 2 uA each

* buffer master
* The buffer mirrors have their own master so that pg carries only the lines' gates.
xnb0 mbn n1 vss vss sg13_lv_nmos w=10u l=0.26u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 20 uA, ten units
xkb0 pgb vcn mbn vss sg13_lv_nmos w=10u l=0.5u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xpgb mgb pgb vdd vdd sg13_lv_pmos w=10u l=0.26u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ ten units, 1:2.5 to each buffer
xpgbk pgb vcp mgb vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* input stage nmos gate line
xpin mpin pg vdd vdd sg13_lv_pmos w=22u l=0.26u ng=22 as=4.4p ad=4.4p ps=32.2u pd=32.2u $ 22 units: 44 uA
xpink bin vcp mpin vdd sg13_lv_pmos w=22u l=0.5u ng=22 as=4.4p ad=4.4p ps=32.2u pd=32.2u
xdin bin bin vss vss sg13_lv_nmos w=1.47u l=0.13u as=0.5p ad=0.5p ps=3.62u pd=3.62u $ 30 uA/um, mirrored 24:1 into each input nmos
xcin bin vss cap_cmim w=10u l=10u $ 150 fF, 0.6 ns with the diode

* link A lines
xpna mpna pg vdd vdd sg13_lv_pmos w=10u l=0.26u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 10 units: 20 uA
xpnak bna vcp mpna vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xdna bna bna vss vss sg13_lv_nmos w=0.48u l=0.13u as=0.163p ad=0.163p ps=1.64u pd=1.64u $ 41.7 uA/um, the link A nmos density
xcna bna vss cap_cmim w=8.5u l=8.5u $ 108 fF, 1.6 ns at slow_hot
xpfa mpfa pg vdd vdd sg13_lv_pmos w=12u l=0.26u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ 12 units: 24 uA
xpfak fba vcp mpfa vdd sg13_lv_pmos w=12u l=0.5u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ fba sits at 0.9 V at slow_cold: 0.18 V left for this pair
xdfa fba fba vss vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u $ 126 uA/um: footers at about 11x the rest current
xcfa fba vss cap_cmim w=10u l=10u $ 150 fF against footer kick-back
xnpa mpa n1 vss vss sg13_lv_nmos w=12u l=0.26u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ 12 units: 24 uA
xkpa pba vcn mpa vss sg13_lv_nmos w=12u l=0.5u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ pba sits at 0.2 V at slow_cold
xdpa pba pba vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 48 uA/um: headers at 1.2x the footers
xcpa pba vdd cap_cmim w=10u l=10u $ 150 fF against header kick-back

* link B lines
xpnb mpnb pg vdd vdd sg13_lv_pmos w=10u l=0.26u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 10 units: 20 uA
xpnbk bnb vcp mpnb vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xdnb bnb bnb vss vss sg13_lv_nmos w=0.44u l=0.13u as=0.150p ad=0.150p ps=1.56u pd=1.56u $ 45.5 uA/um, the link B nmos density
xcnb bnb vss cap_cmim w=8.5u l=8.5u $ 108 fF
xpfb mpfb pg vdd vdd sg13_lv_pmos w=12u l=0.26u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ 12 units: 24 uA
xpfbk fbb vcp mpfb vdd sg13_lv_pmos w=12u l=0.5u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
xdfb fbb fbb vss vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u $ 126 uA/um, as link A
xcfb fbb vss cap_cmim w=10u l=10u $ 150 fF
xnpb mpb n1 vss vss sg13_lv_nmos w=12u l=0.26u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ 12 units: 24 uA
xkpb pbb vcn mpb vss sg13_lv_nmos w=12u l=0.5u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
xdpb pbb pbb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 48 uA/um
xcpb pbb vdd cap_cmim w=10u l=10u $ 150 fF

* buffer currents, joined on ib_buf in kq_top
xpb0 mpb0 pgb vdd vdd sg13_lv_pmos w=25u l=0.26u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u $ 25 units: 50 uA
xpb0k ib_buf0 vcp mpb0 vdd sg13_lv_pmos w=25u l=0.5u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u
xpb1 mpb1 pgb vdd vdd sg13_lv_pmos w=25u l=0.26u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u $ 50 uA
xpb1k ib_buf1 vcp mpb1 vdd sg13_lv_pmos w=25u l=0.5u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u
xpb2 mpb2 pgb vdd vdd sg13_lv_pmos w=25u l=0.26u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u $ 50 uA
xpb2k ib_buf2 vcp mpb2 vdd sg13_lv_pmos w=25u l=0.5u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u
xpb3 mpb3 pgb vdd vdd sg13_lv_pmos w=25u l=0.26u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u $ 50 uA
xpb3k ib_buf3 vcp mpb3 vdd sg13_lv_pmos w=25u l=0.5u ng=25 as=5.0p ad=5.0p ps=36.5u pd=36.5u
.ends kq_bias
