* tahgm: constant-gm bias generator, top level
.subckt tahgm vdd vss pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2
xcore vdd vss pd pdb vpg vpc vng vnc iref icas tahgm_core
xsu vdd vss pd vpg vpc vng vnc icas st std tahgm_startup
* ^ the start-up's injection drain (its port inj) is joined to vpg here (review table, R2)
xfil vdd vss pd iref vngf std tahgm_filter
xmir vdd vss iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm_mirror
xrdy vdd vss pd std vpg vpc isense1 isense2 ready tahgm_ready
.ends tahgm
