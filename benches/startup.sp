STORB start-up from a 10 us VDDA ramp
.include cells/storb_trim.spice
.include cells/storb.spice

* supplies through their source impedance, VDDD up before the VDDA ramp
vdda vdda_s 0 pwl(0 0 1u 0 11u {vdd})
rsa vdda_s vdda 10
vddd vddd_s 0 pwl(0 0 0.2u {vddd})
rsd vddd_s vddd 10

* trim code 128 from VDDD logic, 1 kohm drivers
vt1 t1 0 0
vt7 t7 vddd_s 0
rt0 t1 n0 1k
rt1 t1 n1 1k
rt2 t1 n2 1k
rt3 t1 n3 1k
rt4 t1 n4 1k
rt5 t1 n5 1k
rt6 t1 n6 1k
rt7 t7 n7 1k

btemp tk 0 v=temper
xdut vdda vddd 0 vref n0 n1 n2 n3 n4 n5 n6 n7 storb
cload vref 0 2p

.control
set num_threads=1
tran 10n 60u
let ramp_end = 11u

* final value and supply current after settling
meas tran vfinal avg v(vref) from=55u to=60u
meas tran idd avg i(vdda) from=55u to=60u
meas tran sub find v(xdut.xcore.b2) at=58u
meas tran b1 find v(xdut.xcore.b1) at=58u
meas tran gate find v(xdut.gate) at=58u
meas tran vda find v(vdda) at=58u
meas tran vtail find v(xdut.tail) at=58u
meas tran tk find v(tk) at=58u

* last exit from the 1% band
let err = abs(v(vref) - vfinal) - 0.01 * vfinal
let t = time
let n = length(t)
let k = n - 1
let tlast = 0
while k > 0
  if err[k] > 0
    let tlast = t[k]
    break
  end
  let k = k - 1
end

* live operating point
let dvbe = 8.617333e-5 * (tk + 273.15) * ln(8)
let ratio = (sub - b1) / dvbe
let margin = min(vda - gate - 0.3, gate - 0.3)
let vok = (vfinal gt 1.12) and (vfinal lt 1.28)
let iok = (ratio gt 0.5) and (ratio lt 1.5)
let gok = margin gt 0
echo "live: vref $&vfinal, dvbe ratio $&ratio, gate margin $&margin"
if vok and iok and gok
  let t_settle_us = (tlast - ramp_end) * 1e6
  let vref_v = vfinal
  let idd_ua = -idd * 1e6
  let tail_vsd_mv = (vda - vtail) * 1000
  print vref_v t_settle_us idd_ua tail_vsd_mv
else
  echo "startup: operating point not live, no figures"
end
.endc
.end
