STORB loop stability, Tian's method on the local and global loops
.include cells/storb_trim.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

* the top level wired by hand with a probe in each loop: the local loop
* is broken at VREF, the global loop at the mirror input
xtrim vref rtop vdda vddd 0 n0 n1 n2 n3 n4 n5 n6 n7 storb_trim
xcore rtop e1 e2 tail d1 d2 0 storb_core
xamp d1 d2 gate 0 storb_amp
xfollower gate vsrc fdrain 0 storb_follower
xmirror vdda 0 pg tail e1 e2 gate nb storb_mirror
xstartup vdda 0 gate nb pg storb_startup
cw1 vref 0 20f
cw2 pg 0 10f
cw3 gate 0 10f
cw4 rtop 0 10f

vlocal vref vsrc dc 0 ac 0
ilocal 0 vref dc 0 ac 0
vglobal pg fdrain dc 0 ac 0
iglobal 0 pg dc 0 ac 0

* trim code as VDDD logic levels through 1 kohm
.param code=128
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)} b7={floor(code/128)-2*floor(code/256)}
vt0 c0 0 {vddd*b0}
vt1 c1 0 {vddd*b1}
vt2 c2 0 {vddd*b2}
vt3 c3 0 {vddd*b3}
vt4 c4 0 {vddd*b4}
vt5 c5 0 {vddd*b5}
vt6 c6 0 {vddd*b6}
vt7 c7 0 {vddd*b7}
rt0 c0 n0 1k
rt1 c1 n1 1k
rt2 c2 n2 1k
rt3 c3 n3 1k
rt4 c4 n4 1k
rt5 c5 n5 1k
rt6 c6 n6 1k
rt7 c7 n7 1k

* supplies through their source impedance
vdda vdda_s 0 {vdd}
rsa vdda_s vdda 10
vddd vddd_s 0 {vddd}
rsd vddd_s vddd 10

cload vref 0 2p
btemp tk 0 v=temper
.nodeset v(pg)={vdd-1.2} v(gate)=2.3 v(vref)=1.2

.control
set num_threads=1
set dead = 0
set pmlw = 1e6
set pmgw = 1e6
set peakw = -1e6
set sensw = -1e6
foreach c 0 127 128 255
  alterparam code = $c
  reset
  op

  * live operating point, window centred on the code's own VREF
  let vexp = 1.2 + ($c - 128) * 0.625e-3
  let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
  let ratio = (v(xcore.b2) - v(xcore.b1)) / dvbe
  let margin = min(v(vdda) - v(gate), v(gate)) - 0.3
  let vr = v(vref)
  echo "code $c: vref $&vr, dvbe ratio $&ratio, gate margin $&margin"
  if (vr lt vexp - 0.08) or (vr gt vexp + 0.08) or (ratio lt 0.5) or (ratio gt 1.5) or (margin le 0)
    set dead = 1
  end

  * local loop, broken at VREF
  alter vlocal acmag=1
  alter ilocal acmag=0
  alter vglobal acmag=0
  alter iglobal acmag=0
  ac dec 40 10 100meg
  let vv = v(vref)
  let iv = i(vlocal)
  set vplot = $curplot
  alter vlocal acmag=0
  alter ilocal acmag=1
  ac dec 40 10 100meg
  let loc = -1/(1-1/(2*({$vplot}.iv*v(vref) - {$vplot}.vv*i(vlocal)) + {$vplot}.vv + i(vlocal)))
  let loc_db = db(loc)
  let loc_ph = ph(loc)*180/pi
  meas ac ugf find frequency when loc_db=0 fall=1
  meas ac phu find loc_ph at=ugf
  let pml = 180 - abs(phu)
  wrdata stab_local_code_$c loc_db loc_ph
  let w = $pmlw
  let w = min(w, pml)
  set pmlw = "$&w"
  set pml_$c = "$&pml"

  * global loop, broken at the mirror input
  alter ilocal acmag=0
  alter vglobal acmag=1
  ac dec 40 10 100meg
  let vg = v(pg)
  let ig = i(vglobal)
  set gplot = $curplot
  alter vglobal acmag=0
  alter iglobal acmag=1
  ac dec 40 10 100meg
  let glo = -1/(1-1/(2*({$gplot}.ig*v(pg) - {$gplot}.vg*i(vglobal)) + {$gplot}.vg + i(vglobal)))
  let glo_db = db(glo)
  let glo_ph = ph(glo)*180/pi
  wrdata stab_global_code_$c glo_db glo_ph

  * T is positive for negative feedback; a gain that never reaches 0 dB counts as 180 degrees
  * only while |1 + T| stays above 0.684, the least that a -10 dB loop of any phase can give
  let peak = vecmax(glo_db)
  let sens = vecmin(mag(1 + glo))
  let reinf = -db(sens)
  let w = $peakw
  let w = max(w, peak)
  set peakw = "$&w"
  let w = $sensw
  let w = max(w, reinf)
  set sensw = "$&w"
  if peak ge 0
    meas ac ugg find frequency when glo_db=0 fall=last
    meas ac phg find glo_ph at=ugg
    let pmg = 180 - abs(phg)
  else
    let pmg = 180
    if sens lt 0.684
      let pmg = 0
    end
  end
  let w = $pmgw
  let w = min(w, pmg)
  set pmgw = "$&w"
end

if $dead eq 0
  let pm_local_code0_deg = $pml_0
  let pm_local_code127_deg = $pml_127
  let pm_local_code128_deg = $pml_128
  let pm_local_code255_deg = $pml_255
  let pm_local_deg = $pmlw
  let pm_global_deg = $pmgw
  let global_peak_db = $peakw
  let global_peaking_db = $sensw
  print pm_local_code0_deg pm_local_code127_deg pm_local_code128_deg pm_local_code255_deg
  print pm_local_deg pm_global_deg global_peak_db global_peaking_db
else
  echo "stab: operating point not live at some code, no figures"
end
.endc
.end
