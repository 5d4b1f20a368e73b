* tahgm benches: initial guess for the operating point near the running state
* Without it the DC solver fails at some corners and falls back to ngspice's
* transient operating point, which rests at zero current; the start-up's
* latches are guessed too, or the solver is left between their states
* (design notes, notes 9 and 24), and so is the ready chain, whose gates in
* series otherwise left gmin and source stepping to fail at ss, -40 C, on the
* schematic (notes 38 and 40).
.nodeset v(xdut.vpg)={vdd-1.23} v(xdut.vpc)={vdd-1.34} v(xdut.vng)=0.72 v(xdut.vnc)=0.97
+ v(xdut.iref)=0.75 v(xdut.vngf)=0.75 v(xdut.icas)=1.02 v(xdut.st)=0 v(xdut.std)=0
+ v(xdut.xsu.s1)={vdd} v(xdut.xsu.sns)=0.1 v(xdut.xsu.en)=0 v(xdut.xsu.enb)={vdd} v(xdut.xsu.pdl)={vdd}
+ v(xdut.xsu.hd)={vdd} v(xdut.xsu.hdb)=0 v(xdut.xsu.d)={vdd} v(xdut.xsu.db)=0 v(xdut.xsu.de)={vdd}
+ v(xdut.xsu.dm)={vdd-1.2} v(xdut.xsu.dq)={vdd} v(xdut.xsu.dr)={vdd} v(xdut.xsu.dl)={vdd}
+ v(xdut.isense1)=0.1 v(xdut.isense2)={vdd-0.1} v(xdut.xrdy.ok1)={vdd} v(xdut.xrdy.nok)=0
+ v(xdut.xrdy.r0)={vdd} v(xdut.xrdy.rb)=0 v(ready)={vdd}
