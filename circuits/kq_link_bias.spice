* kq_link_bias: limit current and band switches of one link
* The limit current is a fraction of the supply across an rppd into a diode, mirrored
* into the footers of all four inverters. Each band line carries the footer bias when
* its segment is enabled and is held at vss when not.
.subckt kq_link_bias bn fb f1 f2 f3 f4 f5 f6 f7 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss
* limit current, about 95 uA at typical (62 at slow_cold, 128 at fast_cold, from an op run):
* 10 footer units, so 9.5 uA per unit
xrref vdd fb vss rppd w=1u l=22u
xmref fb fb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* holds the footer bias against the footers' drain coupling
xcfb fb vss cap_cmim w=10u l=10u

* nmos gate bias: a narrow diode at about 20 uA, so that bn follows the nmos threshold
* and every corner sees the same overdrive on the inverters' nmos
xrbn vdd bn vss rppd w=0.5u l=80u
xmbn bn bn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcbn bn vss cap_cmim w=10u l=10u

* band switches: a transmission gate from fb, and a pull-down when disabled
xsw1 fb f1 en1 en_b1 vdd vss kq_band_switch
xsw2 fb f2 en2 en_b2 vdd vss kq_band_switch
xsw3 fb f3 en3 en_b3 vdd vss kq_band_switch
xsw4 fb f4 en4 en_b4 vdd vss kq_band_switch
xsw5 fb f5 en5 en_b5 vdd vss kq_band_switch
xsw6 fb f6 en6 en_b6 vdd vss kq_band_switch
xsw7 fb f7 en7 en_b7 vdd vss kq_band_switch
.ends kq_link_bias
