STORB output noise density at VREF, code 128
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
set filetype=ascii
op

* live operating point
let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
let ratio = (v(xdut.xloops.xcore.b2) - v(xdut.xloops.xcore.b1)) / dvbe
let margin = min(v(vdda) - v(xdut.xloops.gate), v(xdut.xloops.gate)) - 0.3
let vr = v(vref)
echo "live: vref $&vr, dvbe ratio $&ratio, gate margin $&margin"
set live = 0
if (vr gt 1.12) and (vr lt 1.28) and (ratio gt 0.5) and (ratio lt 1.5) and (margin gt 0)
  set live = 1
end

noise v(vref) vdda dec 20 10 1meg
setplot noise1
wrdata noise_density onoise_spectrum
if (abs(frequency[0] - 10) lt 1e-9) and ($live eq 1)
  let vn_10_nv = onoise_spectrum[0] * 1e9
  print vn_10_nv
else
  echo "noise: operating point not live, no figures"
end

* the 1 kHz figure is summed from the per-device vectors by tools/noise_sum.py, because the kit
* gives fully-on driver NMOS a negative channel noise that lowers ngspice's own total; a
* one-point run makes a density plot only, noise3 after the sweep's two
noise v(vref) vdda lin 1 1k 1k 1
setplot noise3
if $live eq 1
  write noise_1k.raw all
end
.endc
.end
