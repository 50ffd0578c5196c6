STORB core over temperature: zero-TC voltage and box at the K that gives 1.200 V
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
set dead = 0
foreach c 0 255
  alterparam code = $c
  reset
  dc temp -40 125 1
  let vexp = 1.2 + ($c - 128) * 0.625e-3
  let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
  let ratio = (v(xdut.xloops.xcore.b2) - v(xdut.xloops.xcore.b1)) / dvbe
  let margin = min(vecmin(v(vdda) - v(xdut.xloops.gate)), vecmin(v(xdut.xloops.gate))) - 0.3
  let vmin = vecmin(v(vref))
  let vmax = vecmax(v(vref))
  let rmin = vecmin(ratio)
  let rmax = vecmax(ratio)
  echo "code $c: vref $&vmin to $&vmax, dvbe ratio $&rmin to $&rmax, gate margin $&margin"
  if (vmin lt vexp - 0.1) or (vmax gt vexp + 0.1) or (rmin lt 0.5) or (rmax gt 1.5) or (margin le 0)
    set dead = 1
  end
  let vcurve = v(vref)
  set plot_$c = $curplot
end

* VREF moves linearly with the ladder, so the two sweeps span every K; 27 C is index 67
* and the slope is taken over 37 to 47 C, around the middle of the range
let low = {$plot_0}.vcurve
let high = {$plot_255}.vcurve
let slope_low = (low[87] - low[77]) / 10
let slope_high = (high[87] - high[77]) / 10
let alpha0 = -slope_low / (slope_high - slope_low)
let v0_v = low[67] + alpha0 * (high[67] - low[67])
let alpha = (1.2 - low[67]) / (high[67] - low[67])
let trimmed = low + alpha * (high - low)
let core_box_mv = (vecmax(trimmed) - vecmin(trimmed)) * 1000
let core_tc_ppm = core_box_mv * 1e-3 / (1.2 * 165) * 1e6
if $dead eq 0
  print v0_v core_box_mv core_tc_ppm
else
  echo "core: operating point not live, no figures"
end
.endc
.end
