STORB start-up from a 10 us VDDA ramp
.include cells/storb_trim.spice
.include cells/storb.spice

* supplies through their source impedance; VDDD normally up before the VDDA ramp
.param tvddd=0 tcode=1
vdda vdda_s 0 pwl(0 0 1u 0 11u {vdd})
rsa vdda_s vdda 10
vddd vddd_s 0 pwl(0 0 {tvddd} 0 {tvddd+0.2u} {vddd})
rsd vddd_s vddd 10

* trim code 128 from VDDD logic through 1 kohm, stepping to 127 at tcode with 20 ns edges
vt0 c0 0 pwl(0 0 {tcode} 0 {tcode+20n} {vddd})
vt7 c7 vddd_s pwl(0 0 {tcode} 0 {tcode+20n} {-vddd})
rt0 c0 n0 1k
rt1 c0 n1 1k
rt2 c0 n2 1k
rt3 c0 n3 1k
rt4 c0 n4 1k
rt5 c0 n5 1k
rt6 c0 n6 1k
rt7 c7 n7 1k

btemp tk 0 v=temper
xdut vdda vddd 0 vref n0 n1 n2 n3 n4 n5 n6 n7 storb
cload vref 0 2p

.control
set num_threads=1
* three runs: start-up with VDDD present, VDDD 4 us after the ramp, code step from 128 to 127
* (every bit moving, the core must not restart); settling counts from the ramp, the VDDD edge
* and the code edge in turn
foreach run 1 2 3
  alterparam tvddd = 0
  alterparam tcode = 1
  set start = 11u
  if $run eq 2
    alterparam tvddd = 15u
    set start = 15.2u
  end
  if $run eq 3
    alterparam tcode = 30u
    set start = 30u
  end
  reset
  save v(vref) v(vdda) v(xdut.xcore.b2) v(xdut.xcore.b1) v(xdut.gate) v(xdut.tail) v(tk) i(vdda) @m.xdut.xstartup.xmlk4.msky130_fd_pr__pfet_g5v0d10v5[id]
  tran 10n 60u

  * a failed measure keeps its old value, so each one starts from a value that fails
  let vend = 0
  meas tran vend avg v(vref) from=55u to=60u
  let vlow = 0
  meas tran vlow min v(vref) from=$start to=60u

  * last exit from the 1% band
  let err = abs(v(vref) - vend) - 0.01 * vend
  let t = time
  let k = length(t) - 1
  let tlast = 0
  while k gt 0
    if err[k] gt 0
      let tlast = t[k]
      break
    end
    let k = k - 1
  end
  let settle = (tlast - $start) * 1e6
  let dip = (vend - vlow) * 1000
  set settle_$run = "$&settle"
  set vend_$run = "$&vend"
  set dip_$run = "$&dip"

  if $run eq 1
    meas tran idd avg i(vdda) from=55u to=60u
    meas tran sub find v(xdut.xcore.b2) at=58u
    meas tran b1 find v(xdut.xcore.b1) at=58u
    meas tran gate find v(xdut.gate) at=58u
    meas tran vda find v(vdda) at=58u
    meas tran vtail find v(xdut.tail) at=58u
    meas tran tk find v(tk) at=58u
    meas tran leak avg @m.xdut.xstartup.xmlk4.msky130_fd_pr__pfet_g5v0d10v5[id] from=55u to=60u

    * live operating point
    let dvbe = 8.617333e-5 * (tk + 273.15) * ln(8)
    let ratio = (sub - b1) / dvbe
    let margin = min(vda - gate, gate) - 0.3
    echo "live: vref $&vend, dvbe ratio $&ratio, gate margin $&margin"
    set live = 0
    if (vend gt 1.12) and (vend lt 1.28) and (ratio gt 0.5) and (ratio lt 1.5) and (margin gt 0)
      set live = 1
    end
    let idd_ua = -idd * 1e6
    let vsd = (vda - vtail) * 1000
    let leak_na = leak * 1e9
    set idd = "$&idd_ua"
    set vsd = "$&vsd"
    set leakna = "$&leak_na"
  end
end

if $live eq 1
  let vref_v = $vend_1
  let t_settle_us = $settle_1
  let idd_ua = $idd
  let tail_vsd_mv = $vsd
  let t_settle_vddd_late_us = $settle_2
  let vref_vddd_late_v = $vend_2
  let t_settle_code_step_us = $settle_3
  let code_step_dip_mv = $dip_3
  let leak_na = $leakna
  print vref_v t_settle_us idd_ua tail_vsd_mv
  print t_settle_vddd_late_us vref_vddd_late_v t_settle_code_step_us code_step_dip_mv
  print leak_na
else
  echo "startup: operating point not live, no figures"
end
.endc
.end
