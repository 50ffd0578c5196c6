* STORB model fixture: amplifier, follower, mirror and start-up, the local loop closed by a servo
.include benches/supplies.spice

* the string current estimated from the string fixture, as a quadratic in temperature
.param current_27=1u current_tc1=0 current_tc2=0
vtarget target 0 1.2

* six blocks in the order of storb_loops, for the same mismatch draw as the reference
vladder ladder 0 1.2
xtrim ladder ladder vdda vddd 0 n0 n1 n2 n3 n4 n5 n6 n7 storb_trim

* the servo sets V(e2) - V(e1) so that the follower's source sits at the target, with the
* follower carrying the string current; the emitters keep their own common mode
bstring 0 rtop i = current_27 * (1 + current_tc1 * (temper - 27) + current_tc2 * (temper - 27)^2)
xcore rtop e1 e2 tail d1 d2 0 storb_core
eservo e2 e1 fsrc target 1
xamp d1 d2 gate 0 storb_amp
xfollower gate fsrc pg 0 storb_follower
bfollower fsrc 0 i = current_27 * (1 + current_tc1 * (temper - 27) + current_tc2 * (temper - 27)^2)

* mirror outputs into the core through ammeters
xmirror vdda 0 pg tail_out ie1_out ie2_out gate sense storb_mirror
vtail tail_out tail 0
vie1 ie1_out e1 0
vie2 ie2_out e2 0
xstartup vdda 0 gate sense pg fsrc storb_startup

.nodeset v(pg)={vdd-1.2} v(gate)=2.3 v(fsrc)=1.2 v(sense)={vdd} v(e1)=1.3 v(e2)=1.3 v(tail)={vdd-0.6} v(rtop)=1.15
