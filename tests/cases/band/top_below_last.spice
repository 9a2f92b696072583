* kudu-quad band table with its top below code 7
* lowest frequency of each band code in whole MHz; the top of the table is the highest frequency served
.param kq_band_lowest_0 = 4900
.param kq_band_lowest_1 = 4971
.param kq_band_lowest_2 = 5114
.param kq_band_lowest_3 = 5257
.param kq_band_lowest_4 = 5400
.param kq_band_lowest_5 = 5543
.param kq_band_lowest_6 = 5686
.param kq_band_lowest_7 = 5829
.param kq_band_top = 5800
