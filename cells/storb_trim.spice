* storb_trim: 8-bit binary ladder at the top of the string, vref down to bot
* segment k is 2^k units and is shorted by its switch while tk is 0

* one lsb unit, 625 ohm at 27 C, 18% of it in the head
.subckt storb_trim_segment1 a b vss
xr a b vss sky130_fd_pr__res_high_po_2p85 l=4.23 $ 2.85 um halves the head share of 1.41 um, 0.8% sigma by the kit's coefficients
.ends storb_trim_segment1

.subckt storb_trim_segment2 a b vss
x1 a m vss storb_trim_segment1
x2 m b vss storb_trim_segment1
.ends storb_trim_segment2

.subckt storb_trim_segment4 a b vss
x1 a m vss storb_trim_segment2
x2 m b vss storb_trim_segment2
.ends storb_trim_segment4

.subckt storb_trim_segment8 a b vss
x1 a m vss storb_trim_segment4
x2 m b vss storb_trim_segment4
.ends storb_trim_segment8

.subckt storb_trim_segment16 a b vss
x1 a m vss storb_trim_segment8
x2 m b vss storb_trim_segment8
.ends storb_trim_segment16

.subckt storb_trim_segment32 a b vss
x1 a m vss storb_trim_segment16
x2 m b vss storb_trim_segment16
.ends storb_trim_segment32

.subckt storb_trim_segment64 a b vss
x1 a m vss storb_trim_segment32
x2 m b vss storb_trim_segment32
.ends storb_trim_segment64

.subckt storb_trim_segment128 a b vss
x1 a m vss storb_trim_segment64
x2 m b vss storb_trim_segment64
.ends storb_trim_segment128

.subckt storb_trim vref bot vdda vddd vss t0 t1 t2 t3 t4 t5 t6 t7

* driver supply filter
xrf1 vdda rf1 vss sky130_fd_pr__res_high_po_0p35 l=1340 $ narrowest bar, 5 Mohm in four bars keeps the capacitor small
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=1340 $ as xrf1
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=1340 $ as xrf1
xrf4 rf3 vf vss sky130_fd_pr__res_high_po_0p35 l=1340 $ as xrf1
xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, corner 2.0 to 2.6 kHz over corners and codes
* the filter alone holds vf below the switch threshold for tens of microseconds after power-up,
* so an emitter on vdda with its well on vf charges the capacitor until vf is within a diode drop
xqf vss vf vdda sky130_fd_pr__pnp_05v5_W0p68L0p68 $ smallest pnp, off in operation

* bit drivers
xb0 vf vddd vss t0 on0 onb0 storb_trim_bit
xb1 vf vddd vss t1 on1 onb1 storb_trim_bit
xb2 vf vddd vss t2 on2 onb2 storb_trim_bit
xb3 vf vddd vss t3 on3 onb3 storb_trim_bit
xb4 vf vddd vss t4 on4 onb4 storb_trim_bit
xb5 vf vddd vss t5 on5 onb5 storb_trim_bit
xb6 vf vddd vss t6 on6 onb6 storb_trim_bit
xb7 vf vddd vss t7 on7 onb7 storb_trim_bit

* segments, lsb next to vref
* a closed switch injects filtered supply ripple through its channel, and that current moves the
* ladder voltage by the resistance above it, so the low bits (closed at code 128) sit at the top
xs0 vref n1 vss storb_trim_segment1
xs1 n1 n2 vss storb_trim_segment2
xs2 n2 n3 vss storb_trim_segment4
xs3 n3 n4 vss storb_trim_segment8
xs4 n4 n5 vss storb_trim_segment16
xs5 n5 n6 vss storb_trim_segment32
xs6 n6 n7 vss storb_trim_segment64
xs7 n7 bot vss storb_trim_segment128

* switches, wells on vref
* every closed switch carries the string current, so all eight are equal and wide
xn0 vref on0 n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ 21 ohm at ss, -40 C, 3.0 V, eight in series within the 400 ohm budget
xp0 vref onb0 n1 vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ half the nmos, its gate is on vss when closed, so it has no supply term and conducts while vf is still low
xn1 n1 on1 n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ as xn0
xp1 n1 onb1 n2 vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ as xp0
xn2 n2 on2 n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ as xn0
xp2 n2 onb2 n3 vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ as xp0
xn3 n3 on3 n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ as xn0
xp3 n3 onb3 n4 vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ as xp0
xn4 n4 on4 n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ as xn0
xp4 n4 onb4 n5 vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ as xp0
xn5 n5 on5 n6 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ as xn0
xp5 n5 onb5 n6 vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ as xp0
xn6 n6 on6 n7 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ as xn0
xp6 n6 onb6 n7 vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ as xp0
xn7 n7 on7 bot vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ as xn0
xp7 n7 onb7 bot vref sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ as xp0

* well junctions of the switch pmos, n-well to p-substrate, estimated because the kit has no such diode
* per well (w=100, nf=4 is 25 x 4.9 um of diffusion): about 27 x 5.6 um with enclosure and tap, so
* 152 um2 and 66 um; the pnp_05v5 cjc terms (0.0916 fF/um2, 0.582 fF/um, vj 0.54 V, m 0.24) give
* 52 fF at 0 V and 39 fF at the 1.2 V of vref, taken as 40 fF
cwell0 vref vss 40f
cwell1 vref vss 40f
cwell2 vref vss 40f
cwell3 vref vss 40f
cwell4 vref vss 40f
cwell5 vref vss 40f
cwell6 vref vss 40f
cwell7 vref vss 40f
.ends storb_trim
