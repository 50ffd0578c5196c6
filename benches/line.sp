STORB line regulation, VDDA 3.0 to 3.6 V at codes 0, 127, 128 and 255
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
set dead = 0
set dvw = 0
set vsdw = 1e6
set gmw = 1e6
set tsatw = 1e6
set msatw = 1e6
foreach c 0 127 128 255
  alterparam code = $c
  reset
  save all
  save @m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  dc vdda 3.0 3.6 0.05

  * live operating point, window centred on the code's own VREF
  let vexp = 1.2 + ($c - 128) * 0.625e-3
  let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
  let ratio = (v(xdut.xloops.xcore.b2) - v(xdut.xloops.xcore.b1)) / dvbe
  let margin = min(vecmin(v(vdda) - v(xdut.xloops.gate)), vecmin(v(xdut.xloops.gate))) - 0.3
  let vmin = vecmin(v(vref))
  let vmax = vecmax(v(vref))
  let rmin = vecmin(ratio)
  let rmax = vecmax(ratio)
  echo "code $c: vref $&vmin to $&vmax, dvbe ratio $&rmin to $&rmax, gate margin $&margin"
  if (vmin lt vexp - 0.08) or (vmax gt vexp + 0.08) or (rmin lt 0.5) or (rmax gt 1.5) or (margin le 0)
    set dead = 1
  end

  * worst over codes
  let dv = (vmax - vmin) * 1000
  let vsd = vecmin(v(vdda) - v(xdut.xloops.tail)) * 1000
  let gmv = margin * 1000
  let w = $dvw
  let w = max(w, dv)
  set dvw = "$&w"
  let w = $vsdw
  let w = min(w, vsd)
  set vsdw = "$&w"
  let w = $gmw
  let w = min(w, gmv)
  set gmw = "$&w"
  set dv_$c = "$&dv"

  * saturation margin VSD - VDSsat of the tail, and the least of every other mirror device, main and cascode
  let tsat = vecmin(abs(@m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let w = $tsatw
  let w = min(w, tsat)
  set tsatw = "$&w"
  let msat = vecmin(abs(@m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  let msat = min(msat, vecmin(abs(@m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])))
  let msat = min(msat, vecmin(abs(@m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])))
  let msat = min(msat, vecmin(abs(@m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])))
  let msat = min(msat, vecmin(abs(@m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])))
  let msat = min(msat, vecmin(abs(@m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])))
  let msat = min(msat, vecmin(abs(@m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vdsat])))
  let msat = min(msat, vecmin(abs(@m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])))
  let msat = msat * 1000
  let w = $msatw
  let w = min(w, msat)
  set msatw = "$&w"
end

if $dead eq 0
  let dv_code0_mv = $dv_0
  let dv_code127_mv = $dv_127
  let dv_code128_mv = $dv_128
  let dv_code255_mv = $dv_255
  let dv_mv = $dvw
  let tail_vsd_mv = $vsdw
  let gate_margin_mv = $gmw
  let tail_sat_mv = $tsatw
  let mirror_sat_mv = $msatw
  print dv_code0_mv dv_code127_mv dv_code128_mv dv_code255_mv
  print dv_mv tail_vsd_mv gate_margin_mv tail_sat_mv mirror_sat_mv

  * ladder share: codes 0, 128 and 255 should agree when switch resistance is negligible
  let dv_spread_mv = max(max($dv_0, $dv_128), $dv_255) - min(min($dv_0, $dv_128), $dv_255)
  print dv_spread_mv
else
  echo "line: operating point not live at some code, no figures"
end
.endc
.end
