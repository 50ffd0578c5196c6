STORB start-up from a 10 us VDDA ramp at codes 0, 128 and 255, with VDDD late and a code step
.include cells/storb_trim.spice
.include cells/storb.spice

* supplies through their source impedance; VDDD normally up before the VDDA ramp
* the dc values serve the operating point that each run's final VREF is compared with
.param tvddd=0.1u code=128 code2=128 tcode=100u
vdda vdda_s 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
rsa vdda_s vdda 10
vddd vddd_s 0 dc {vddd} pwl(0 0 {tvddd} 0 {tvddd+0.2u} {vddd})
rsd vddd_s vddd 10

* trim code as VDDD logic levels through 1 kohm, stepping from code to code2 at tcode with 20 ns edges
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
.func level(k) {bit(code, k) + (bit(code2, k) - bit(code, k))*min(max((time - tcode)/20n, 0), 1)}
bt0 c0 0 v={level(0)*v(vddd_s)}
bt1 c1 0 v={level(1)*v(vddd_s)}
bt2 c2 0 v={level(2)*v(vddd_s)}
bt3 c3 0 v={level(3)*v(vddd_s)}
bt4 c4 0 v={level(4)*v(vddd_s)}
bt5 c5 0 v={level(5)*v(vddd_s)}
bt6 c6 0 v={level(6)*v(vddd_s)}
bt7 c7 0 v={level(7)*v(vddd_s)}
rt0 c0 n0 1k
rt1 c1 n1 1k
rt2 c2 n2 1k
rt3 c3 n3 1k
rt4 c4 n4 1k
rt5 c5 n5 1k
rt6 c6 n6 1k
rt7 c7 n7 1k

btemp tk 0 v=temper
xdut vdda vddd 0 vref n0 n1 n2 n3 n4 n5 n6 n7 storb
cload vref 0 2p
.nodeset v(xdut.pg)={vdd-1.2} v(xdut.xloops.gate)=2.3 v(vref)=1.2

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* runs 1 to 3: start-up at codes 0, 128 and 255 with VDDD present; run 4: VDDD 15 us after
* the ramp starts; run 5: a code step from 128 to 127 at 30 us (every bit moving, the core must not
* restart); the post script holds each run's final code and the time from which it settles
foreach run 1 2 3 4 5
  set first = 128
  set final = 128
  set tv = 0.1u
  set tc = 100u
  if $run eq 1
    set first = 0
    set final = 0
  end
  if $run eq 3
    set first = 255
    set final = 255
  end
  if $run eq 4
    set tv = 15u
  end
  if $run eq 5
    set final = 127
    set tc = 30u
  end

  * operating point at the final code, for the final VREF
  alterparam code = $final
  alterparam code2 = $final
  alterparam tvddd = 0.1u
  alterparam tcode = 100u
  reset
  op
  write startup_op_run_{$run}.raw v(vref)

  alterparam code = $first
  alterparam tvddd = $tv
  alterparam tcode = $tc
  reset
  save v(vref) v(vdda) v(xdut.xloops.xcore.b2) v(xdut.xloops.xcore.b1) v(xdut.xloops.gate) v(xdut.xloops.tail) v(tk) i(vdda)
  save @m.xdut.xloops.xstartup.xmlk.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloops.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id]
  save @m.xdut.xloops.xstartup.xmhp4.msky130_fd_pr__pfet_g5v0d10v5[id]
  tran 10n 60u
  wrdata startup_run_{$run}.txt v(vref) v(vdda) v(xdut.xloops.xcore.b2) v(xdut.xloops.xcore.b1) v(xdut.xloops.gate)
  + v(xdut.xloops.tail) v(tk) i(vdda) @m.xdut.xloops.xstartup.xmlk.msky130_fd_pr__pfet_g5v0d10v5[id]
  + @m.xdut.xloops.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xloops.xstartup.xmhp4.msky130_fd_pr__pfet_g5v0d10v5[id]
end
.endc
.end
