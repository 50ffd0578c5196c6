STORB output noise density at VREF, code 128
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
op

* live operating point
let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
let ratio = (v(xdut.xcore.b2) - v(xdut.xcore.b1)) / dvbe
let margin = min(v(vdda) - v(xdut.gate), v(xdut.gate)) - 0.3
let vr = v(vref)
echo "live: vref $&vr, dvbe ratio $&ratio, gate margin $&margin"
set live = 0
if (vr gt 1.12) and (vr lt 1.28) and (ratio gt 0.5) and (ratio lt 1.5) and (margin gt 0)
  set live = 1
end

noise v(vref) vdda dec 20 10 1meg
setplot noise1
wrdata noise_density onoise_spectrum

* 20 points a decade from 10 Hz puts 1 kHz at index 40
let f1k = frequency[40]
let vn10 = onoise_spectrum[0]
let vn1k = onoise_spectrum[40]
if (abs(f1k - 1000) lt 1e-6) and ($live eq 1)
  let vn_1k_nv = vn1k * 1e9
  let vn_10_nv = vn10 * 1e9
  print vn_1k_nv vn_10_nv
else
  echo "noise: operating point not live, no figures"
end
.endc
.end
