.include benches/supplies.spice

xdut vdda vddd 0 vref n0 n1 n2 n3 n4 n5 n6 n7 storb
cload vref 0 2p
* guided start; the sweeps over temperature refresh the seeds from each point (benches/core.sp, storb/reference.py)
.param guide_pg={vdd-1.2} guide_gate=2.3 guide_vref=1.2 guide_sense={vdd} guide_e1=1.3 guide_e2=1.3
+ guide_tail={vdd-0.6} guide_rtop=1.15
.param seed_pg={guide_pg} seed_gate={guide_gate} seed_vref={guide_vref} seed_sense={guide_sense}
+ seed_e1={guide_e1} seed_e2={guide_e2} seed_tail={guide_tail} seed_rtop={guide_rtop}
.nodeset v(xdut.pg)={seed_pg} v(xdut.xloops.gate)={seed_gate} v(vref)={seed_vref} v(xdut.xloops.sense)={seed_sense}
+ v(xdut.xloops.e1)={seed_e1} v(xdut.xloops.e2)={seed_e2} v(xdut.xloops.tail)={seed_tail} v(xdut.xloops.rtop)={seed_rtop}
