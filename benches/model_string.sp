* STORB model fixtures: the string with its PNPs, the trim ladder and two resistor bars
.include benches/supplies.spice

* every model fixture instantiates the six blocks in the order of storb_loops, because the kit draws
* each device's mismatch in deck order; so each block here carries the same draw as in the reference
vhold ladder_top 0 1.2
xtrim ladder_top ladder_bottom vdda vddd 0 n0 n1 n2 n3 n4 n5 n6 n7 storb_trim
iladder ladder_bottom 0 1u

* string current into the top, equal emitter currents, both scaled together; the pair is off
* set by alterparam and a reset before every sweep, because a sweep begun from the state of the
* one before settled on a false point with the string near 0 V
.param level=1 emit=0
vlevel level 0 {level}
vemit emit 0 {emit}
bstring 0 rtop i = v(level) * 1u * (temper + 273.15) / 300.15
be1 0 e1 i = v(emit) * v(level) * 1u * (temper + 273.15) / 300.15
be2 0 e2 i = v(emit) * v(level) * 1u * (temper + 273.15) / 300.15
xcore rtop e1 e2 vdda vdda vdda 0 storb_core
* with the emitters off they are held at 0 V, because a floating emitter charged up when hot and
* let Q1 conduct; the ammeters give rx's current and the emitter-base leakage
.param emitter_hold={emit > 0.5 ? 1e12 : 1k}
re1 e1 hold1 {emitter_hold}
vhold1 hold1 0 0
re2 e2 hold2 {emitter_hold}
vhold2 hold2 0 0

* guided start of every sweep at its first point, -40 C
.nodeset v(rtop)={0.65 + 0.45 * level} v(xcore.b2)={0.72 + 0.13 * level} v(xcore.b1)={0.72 + 0.09 * level}
+ v(xcore.bq1)={0.72 + 0.09 * level} v(xcore.eq3)=0.78 v(e1)={1.58 * emit} v(e2)={1.58 * emit}

* blocks tied off
* the mirror carries a bias current and the start-up's gate and k are low, because with every pin on
* vdda their bias nodes rest on leakage alone. Near 100 C at fs, 3.0 V no stepping then found an
* operating point, and the transient one that ngspice fell back to left the string off by millivolts.
xamp 0 0 0 0 storb_amp
xfollower 0 0 0 0 storb_follower
xmirror vdda 0 mirror_in vdda vdda vdda vdda vdda storb_mirror
imirror mirror_in 0 1u
xstartup vdda 0 0 0 vdda 0 storb_startup

* bars of the core's resistor, two lengths for the body and the ends
ibar_short 0 bar_short 1u
xbar_short bar_short 0 0 sky130_fd_pr__res_high_po_0p69 l=27.5
ibar_long 0 bar_long 1u
xbar_long bar_long 0 0 sky130_fd_pr__res_high_po_0p69 l=330
