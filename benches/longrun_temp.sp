* tahgm long record on the model: output current from -40 to 125 C at 1.62, 1.8 and 1.98 V
* Run by `make longrun` in build/longrun/CORNER/, beside the fitted card
* tahgm_model.sp and codes.inc (every output at code 4). Writes longrun_temp.dat
* and prints each supply's extremes.
vsup vdd 0 dc 1.8
vpd pd 0 dc 0
n1 vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm_m
.include codes.inc
.include tahgm_model.sp
rrdy ready 0 1meg
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi ../../model/tahgm.osdi
foreach v 1.62 1.8 1.98
  alter vsup dc=$v
  dc temp -40 125 5
  let iout_ua = -i(v2)*1e6
  let lo = vecmin(iout_ua)
  let hi = vecmax(iout_ua)
  echo "vdd $v V: output 2 from $&lo to $&hi uA over -40..125 C"
  wrdata longrun_temp_$v.dat iout_ua
end
.endc
.end
