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
set dead = 0
set settlew = -1e6
set overw = -1e6
set leakw = -1e6
set injw = -1e6
set idlew = -1e6
set vsdw = 1e6

* runs 1 to 3: start-up at codes 0, 128 and 255 with VDDD present; run 4: VDDD 15 us after
* the ramp starts; run 5: a code step from 128 to 127 at 30 us (every bit moving, the core must not
* restart); settling counts from the ramp's end, the VDDD edge and the code edge
foreach run 1 2 3 4 5
  set first = 128
  set final = 128
  set tv = 0.1u
  set tc = 100u
  set start = 11u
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
    set start = 15.2u
  end
  if $run eq 5
    set final = 127
    set tc = 30u
    set start = 30u
  end

  * operating point at the final code, for the final VREF
  alterparam code = $final
  alterparam code2 = $final
  alterparam tvddd = 0.1u
  alterparam tcode = 100u
  reset
  let vop = 0
  op
  let vop = v(vref)
  set vop = "$&vop"

  alterparam code = $first
  alterparam tvddd = $tv
  alterparam tcode = $tc
  reset
  save v(vref) v(vdda) v(xdut.xloops.xcore.b2) v(xdut.xloops.xcore.b1) v(xdut.xloops.gate) v(xdut.xloops.tail) v(tk) i(vdda)
  save @m.xdut.xloops.xstartup.xmlk.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloops.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id]
  save @m.xdut.xloops.xstartup.xmhp4.msky130_fd_pr__pfet_g5v0d10v5[id]
  tran 10n 60u

  * a failed measure keeps its old value, so each one starts from a value that fails
  let vend = 0
  meas tran vend avg v(vref) from=55u to=60u
  let vlow = 0
  meas tran vlow min v(vref) from=$start to=60u
  let vhigh = 1e3
  meas tran vhigh max v(vref) from=$start to=60u
  let b2 = 0
  meas tran b2 avg v(xdut.xloops.xcore.b2) from=55u to=60u
  let b1 = 1e3
  meas tran b1 avg v(xdut.xloops.xcore.b1) from=55u to=60u
  let gate = -1e3
  meas tran gate avg v(xdut.xloops.gate) from=55u to=60u
  let vda = 0
  meas tran vda avg v(vdda) from=55u to=60u
  let vtail = 1e3
  meas tran vtail avg v(xdut.xloops.tail) from=55u to=60u
  let temp_c = -1e3
  meas tran temp_c avg v(tk) from=55u to=60u
  let idd = 1
  meas tran idd avg i(vdda) from=55u to=60u
  let leak = 1
  meas tran leak avg @m.xdut.xloops.xstartup.xmlk.msky130_fd_pr__pfet_g5v0d10v5[id] from=55u to=60u
  let inj = 1
  meas tran inj avg @m.xdut.xloops.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id] from=55u to=60u
  let idle = 1
  meas tran idle avg @m.xdut.xloops.xstartup.xmhp4.msky130_fd_pr__pfet_g5v0d10v5[id] from=55u to=60u

  * live point at the final code, and the final VREF within a tenth of the 1% band of the operating point
  let vexp = 1.2 + ($final - 128) * 0.625e-3
  let dvbe = 8.617333e-5 * (temp_c + 273.15) * ln(8)
  let ratio = (b2 - b1) / dvbe
  let margin = min(vda - gate, gate) - 0.3
  let vfinal = abs(vend - $vop)
  echo "run $run: vref $&vend (operating point $vop), dvbe ratio $&ratio, gate margin $&margin"
  if (vend lt vexp - 0.08) or (vend gt vexp + 0.08) or (ratio lt 0.5) or (ratio gt 1.5) or (margin le 0)
    echo "run $run: operating point not live"
    set dead = 1
  end
  if vfinal gt 1e-3 * vend
    echo "run $run: final VREF is not the operating point's"
    set dead = 1
  end

  * last exit from the 1% band
  let err = abs(v(vref) - vend) - 0.01 * vend
  let t = time
  let k = length(t) - 1
  * a run that never leaves the band after its start settles at once, not before it
  let tlast = $start
  while k gt 0
    if t[k] le $start
      break
    end
    if err[k] gt 0
      let tlast = t[k]
      break
    end
    let k = k - 1
  end
  let settle = (tlast - $start) * 1e6
  let dip = (vend - vlow) * 1000
  let over = (vhigh - vend) * 1000
  set settle_$run = "$&settle"
  set vend_$run = "$&vend"
  set dip_$run = "$&dip"
  set over_$run = "$&over"

  * worst over the three start-up codes
  if $run le 3
    let w = $settlew
    let w = max(w, settle)
    set settlew = "$&w"
    let w = $overw
    let w = max(w, over)
    set overw = "$&w"
    let w = $leakw
    let w = max(w, abs(leak) * 1e9)
    set leakw = "$&w"
    let w = $injw
    let w = max(w, abs(inj) * 1e9)
    set injw = "$&w"
    let w = $idlew
    let w = max(w, abs(idle) * 1e9)
    set idlew = "$&w"
    let w = $vsdw
    let w = min(w, (vda - vtail) * 1000)
    set vsdw = "$&w"
  end
  if $run eq 2
    let w = -idd * 1e6
    set idd = "$&w"
  end
end

if $dead eq 0
  let vref_v = $vend_2
  let t_settle_us = $settlew
  let t_settle_code0_us = $settle_1
  let t_settle_code128_us = $settle_2
  let t_settle_code255_us = $settle_3
  let overshoot_mv = $overw
  let idd_ua = $idd
  let tail_vsd_mv = $vsdw
  let leak_na = $leakw
  let inject_na = $injw
  let startup_idle_na = $idlew
  let t_settle_vddd_late_us = $settle_4
  let vref_vddd_late_v = $vend_4
  let t_settle_code_step_us = $settle_5
  let code_step_dip_mv = $dip_5
  let code_step_rise_mv = $over_5
  print vref_v t_settle_us t_settle_code0_us t_settle_code128_us t_settle_code255_us
  print overshoot_mv idd_ua tail_vsd_mv leak_na inject_na startup_idle_na
  print t_settle_vddd_late_us vref_vddd_late_v t_settle_code_step_us code_step_dip_mv code_step_rise_mv
else
  echo "startup: a run is not live or did not settle at its operating point, no figures"
end
.endc
.end
