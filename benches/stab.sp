STORB loop stability, Tian's method on the local and global loops
.include cells/storb_trim.spice
* the loops broken at the follower: the local loop at VREF, the global loop at the mirror input
.include cells/storb.spice
xdut vdda vddd 0 vref vsrc pg fdrain n0 n1 n2 n3 n4 n5 n6 n7 storb_loops

vlocal vref vsrc dc 0 ac 0
ilocal 0 vref dc 0 ac 0
vglobal pg fdrain dc 0 ac 0
iglobal 0 pg dc 0 ac 0

.include benches/supplies.spice

cload vref 0 2p
.nodeset v(pg)={vdd-1.2} v(xdut.gate)=2.3 v(vref)=1.2 v(xdut.sense)={vdd}

.control
set num_threads=1
set dead = 0
set pmlw = 1e6
set pmgw = 1e6
set gmlw = 1e6
set gmgw = 1e6
set peakw = -1e6
set sensw = -1e6
foreach c 0 127 128 255
  alterparam code = $c
  reset
  * only the probes excite the loops, never the supply
  alter vdda acmag=0
  let vr = 0
  op

  * live operating point, window centred on the code's own VREF
  let vexp = 1.2 + ($c - 128) * 0.625e-3
  let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
  let ratio = (v(xdut.xcore.b2) - v(xdut.xcore.b1)) / dvbe
  let margin = min(v(vdda) - v(xdut.gate), v(xdut.gate)) - 0.3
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
  let loop = -1/(1-1/(2*({$vplot}.iv*v(vref) - {$vplot}.vv*i(vlocal)) + {$vplot}.vv + i(vlocal)))
  wrdata stab_local_code_$c db(loop) ph(loop)*180/pi
  * margins (T positive for negative feedback): phase margin 180 - |phase| at every 0 dB
  * crossing, gain margin -|T| in dB at every crossing of 180 degrees
  let mag_db = db(loop)
  let pmv = 180 - abs(ph(loop) * 180 / pi)
  let re = real(loop)
  let im = imag(loop)
  let n = length(mag_db)
  let pm = 1e6
  let gm = 1e6
  let crossings = 0
  let k = 1
  while k lt n
    let a = mag_db[k - 1]
    let b = mag_db[k]
    if ((a ge 0) and (b lt 0)) or ((a lt 0) and (b ge 0))
      let x = pmv[k - 1] + (pmv[k] - pmv[k - 1]) * a / (a - b)
      let pm = min(pm, x)
      let crossings = crossings + 1
    end
    if (re[k] lt 0) and (((im[k - 1] ge 0) and (im[k] lt 0)) or ((im[k - 1] lt 0) and (im[k] ge 0)))
      let x = -(a + (b - a) * im[k - 1] / (im[k - 1] - im[k]))
      let gm = min(gm, x)
    end
    let k = k + 1
  end

  * no crossing of 180 degrees in the band: the largest gain bounds the gain margin from below
  if gm gt 1e5
    let gm = -vecmax(mag_db)
  end
  if crossings eq 0
    echo "code $c: local loop has no 0 dB crossing"
    set dead = 1
  end
  set pml = "$&pm"
  set gml = "$&gm"
  set pml_$c = "$&pm"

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
  let loop = -1/(1-1/(2*({$gplot}.ig*v(pg) - {$gplot}.vg*i(vglobal)) + {$gplot}.vg + i(vglobal)))
  wrdata stab_global_code_$c db(loop) ph(loop)*180/pi
  * margins (T positive for negative feedback): phase margin 180 - |phase| at every 0 dB
  * crossing, gain margin -|T| in dB at every crossing of 180 degrees
  let mag_db = db(loop)
  let pmv = 180 - abs(ph(loop) * 180 / pi)
  let re = real(loop)
  let im = imag(loop)
  let n = length(mag_db)
  let pm = 1e6
  let gm = 1e6
  let crossings = 0
  let k = 1
  while k lt n
    let a = mag_db[k - 1]
    let b = mag_db[k]
    if ((a ge 0) and (b lt 0)) or ((a lt 0) and (b ge 0))
      let x = pmv[k - 1] + (pmv[k] - pmv[k - 1]) * a / (a - b)
      let pm = min(pm, x)
      let crossings = crossings + 1
    end
    if (re[k] lt 0) and (((im[k - 1] ge 0) and (im[k] lt 0)) or ((im[k - 1] lt 0) and (im[k] ge 0)))
      let x = -(a + (b - a) * im[k - 1] / (im[k - 1] - im[k]))
      let gm = min(gm, x)
    end
    let k = k + 1
  end

  * no crossing of 180 degrees in the band: the largest gain bounds the gain margin from below
  if gm gt 1e5
    let gm = -vecmax(mag_db)
  end
  if crossings eq 0
    let pm = 180
  end

  * modulus margin as a phase: a loop whose gain stays below 0 dB still shows how close it comes to -1
  let sens = vecmin(mag(1 + loop))
  let half = min(sens, 2) / 2
  let pmmod = 2 * atan(half / sqrt(1 - half * half + 1e-30)) * 180 / pi
  let pmg = min(pm, pmmod)
  let gmg = gm
  let peak = vecmax(db(loop))
  let reinf = -db(sens)
  echo "code $c: local pm $pml gm $gml, global pm at 0 dB $&pm, modulus $&pmmod, gm $&gmg, peak $&peak"
  let w = $pmlw
  let w = min(w, $pml)
  set pmlw = "$&w"
  let w = $gmlw
  let w = min(w, $gml)
  set gmlw = "$&w"
  let w = $pmgw
  let w = min(w, pmg)
  set pmgw = "$&w"
  let w = $gmgw
  let w = min(w, gmg)
  set gmgw = "$&w"
  let w = $peakw
  let w = max(w, peak)
  set peakw = "$&w"
  let w = $sensw
  let w = max(w, reinf)
  set sensw = "$&w"
end
if $dead eq 0
  let pm_local_code0_deg = $pml_0
  let pm_local_code127_deg = $pml_127
  let pm_local_code128_deg = $pml_128
  let pm_local_code255_deg = $pml_255
  let pm_local_deg = $pmlw
  let gm_local_db = $gmlw
  let pm_global_deg = $pmgw
  let gm_global_db = $gmgw
  let global_peak_db = $peakw
  let global_peaking_db = $sensw
  print pm_local_code0_deg pm_local_code127_deg pm_local_code128_deg pm_local_code255_deg
  print pm_local_deg gm_local_db pm_global_deg gm_global_db global_peak_db global_peaking_db
else
  echo "stab: operating point not live or a loop without a crossing, no figures"
end
.endc
.end
