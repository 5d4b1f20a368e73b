* tahgm: constant-gm bias generator, top level
.subckt tahgm vdd vss pd iout1 iout2 iout3 iout4 ready
xcore vdd vss pd pdb vpg vpc vng vnc iref icas tahgm_core
xsu vdd vss pd vpg vpc vng vnc st std tahgm_startup
* ^ the start-up's injection drain (its port inj) is joined to vpg here (review table, R2)
xfil vdd vss pd iref vngf std tahgm_filter
xmir vss iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2 tahgm_mirror
xrdy vdd vss pd std vpg vpc isense1 isense2 ready tahgm_ready
.ends tahgm
