* kudu-quad band pins from the band table

* Include after the band table, with freq_ghz and vdd set by the deck and node vss tied to 0.
* Check the code in the control block before any analysis, for example:
*
* .control
* if band_valid = 0
*   echo "error: band_mhz = $&band_mhz MHz is outside the band table, $&band_table_lowest to $&band_table_top MHz"
*   quit 1
* end
* echo "band_code = $&band_code"
* .endc

* Round to whole MHz
.param band_mhz = {floor(1000*freq_ghz + 0.5)}

* Pick the band code
.param band_valid = {(band_mhz >= kq_band_lowest_0 && band_mhz <= kq_band_top) ? 1 : 0}
.param band_code = {(band_mhz >= kq_band_lowest_1 ? 1 : 0) + (band_mhz >= kq_band_lowest_2 ? 1 : 0) +
+ (band_mhz >= kq_band_lowest_3 ? 1 : 0) + (band_mhz >= kq_band_lowest_4 ? 1 : 0) +
+ (band_mhz >= kq_band_lowest_5 ? 1 : 0) + (band_mhz >= kq_band_lowest_6 ? 1 : 0) +
+ (band_mhz >= kq_band_lowest_7 ? 1 : 0)}

* Split the code into pin levels
.param band_bit0 = {band_code - 2*floor(band_code/2)}
.param band_bit1 = {floor(band_code/2) - 2*floor(band_code/4)}
.param band_bit2 = {floor(band_code/4)}

* Drive the band pins
vband0 band0 vss {vdd*band_bit0}
vband1 band1 vss {vdd*band_bit1}
vband2 band2 vss {vdd*band_bit2}

* Pass the code to the control block
.csparam band_mhz = {band_mhz}
.csparam band_code = {band_code}
.csparam band_valid = {band_valid}
.csparam band_table_lowest = {kq_band_lowest_0}
.csparam band_table_top = {kq_band_top}
