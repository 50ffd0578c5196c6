* storb: top level of the reference
.subckt storb vdda vddd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xloops vdda vddd vss vref vref pg pg t0 t1 t2 t3 t4 t5 t6 t7 storb_loops
.ends storb

* the reference with both loops open at the follower: its source (vsrc) drives vref and its drain
* (fdrain) feeds the mirror input pg; storb closes them, and the stability bench breaks them
.subckt storb_loops vdda vddd vss vref vsrc pg fdrain t0 t1 t2 t3 t4 t5 t6 t7
xtrim vref rtop vdda vddd vss t0 t1 t2 t3 t4 t5 t6 t7 storb_trim
xcore rtop e1 e2 tail d1 d2 vss storb_core
xamp d1 d2 gate vss storb_amp
xfollower gate vsrc fdrain vss storb_follower
xmirror vdda vss pg tail e1 e2 gate sense storb_mirror
xstartup vdda vss gate sense pg vref storb_startup

* wire loads
cw1 vref vss 20f
cw2 pg vss 10f
cw3 gate vss 10f
cw4 rtop vss 10f
.ends storb_loops
