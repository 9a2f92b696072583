* kq_band_switch: bias switch of one band line
.subckt kq_band_switch fb line en en_b vdd vss
* pass devices carry no DC current, only the footers' gate charge
xpn fb en line vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpp fb en_b line vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-down holds a disabled line at vss
xpd line en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kq_band_switch
