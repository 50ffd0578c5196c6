.include benches/supplies.spice

xdut vdda vddd 0 vref n0 n1 n2 n3 n4 n5 n6 n7 storb
cload vref 0 2p
.nodeset v(xdut.pg)={vdd-1.2} v(xdut.xloops.gate)=2.3 v(vref)=1.2 v(xdut.xloops.sense)={vdd}
+ v(xdut.xloops.e1)=1.3 v(xdut.xloops.e2)=1.3 v(xdut.xloops.tail)={vdd-0.6} v(xdut.xloops.rtop)=1.15
