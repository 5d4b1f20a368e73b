* tahgm: constant-gm bias generator, top level (the blocks' wiring and the estimated loads of their routes)
.subckt tahgm vdd vss pd iout1 iout2 iout3 iout4 ready
xcore vdd vss pd pdb vpg vpc vng vnc iref icas tahgm_core
xsu vdd vss pd vpg vpc vng vnc st std tahgm_startup
* ^ the start-up's injection drain (its port inj) is joined to vpg here (review table, R2)
xfil vdd vss pd iref vngf std tahgm_filter
xmir vss iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2 tahgm_mirror
xrdy vdd vss pd std vpg vpc isense1 isense2 ready tahgm_ready
* ---- estimated wire capacitance of the routes between the blocks, which are not drawn
* (estimates, not extracted), from the route lengths: vpg and vpc ~200 um (core to
* start-up and ready block), vng and vnc ~100 um (core to start-up), std ~150 um
* (start-up to filter and ready block), vngf ~150 um (filter along the mirror's array),
* icas ~150 um (core to mirror) ----
CWPG  vpg  vss 40f
CWPC  vpc  vss 40f
CWNG  vng  vss 20f
CWNC  vnc  vss 20f
CWSTD std  vss 30f
CWG   vngf vss 30f
CWC   icas vss 30f
.ends tahgm
