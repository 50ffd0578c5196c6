STORB supply rejection at 10 Hz and 100 kHz at codes 0, 127, 128 and 255
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
set dead = 0
set p10w = 1e6
set p100kw = 1e6
foreach c 0 127 128 255
  alterparam code = $c
  reset
  op

  * live operating point, window centred on the code's own VREF
  let vexp = 1.2 + ($c - 128) * 0.625e-3
  let dvbe = 8.617333e-5 * (v(tk) + 273.15) * ln(8)
  let ratio = (v(xdut.xloops.xcore.b2) - v(xdut.xloops.xcore.b1)) / dvbe
  let margin = min(v(vdda) - v(xdut.xloops.gate), v(xdut.xloops.gate)) - 0.3
  let vr = v(vref)
  echo "code $c: vref $&vr, dvbe ratio $&ratio, gate margin $&margin"
  if (vr lt vexp - 0.08) or (vr gt vexp + 0.08) or (ratio lt 0.5) or (ratio gt 1.5) or (margin le 0)
    set dead = 1
  end

  ac dec 20 1 10meg
  let rej = -db(v(vref))
  meas ac p10 find rej at=10
  meas ac p100k find rej at=100k
  wrdata psrr_code_$c rej
  let w = $p10w
  let w = min(w, p10)
  set p10w = "$&w"
  let w = $p100kw
  let w = min(w, p100k)
  set p100kw = "$&w"
  set p10_$c = "$&p10"
  set p100k_$c = "$&p100k"
end

if $dead eq 0
  let psrr_10hz_code0_db = $p10_0
  let psrr_10hz_code127_db = $p10_127
  let psrr_10hz_code128_db = $p10_128
  let psrr_10hz_code255_db = $p10_255
  let psrr_100khz_code0_db = $p100k_0
  let psrr_100khz_code127_db = $p100k_127
  let psrr_100khz_code128_db = $p100k_128
  let psrr_100khz_code255_db = $p100k_255
  let psrr_10hz_db = $p10w
  let psrr_100khz_db = $p100kw
  print psrr_10hz_code0_db psrr_10hz_code127_db psrr_10hz_code128_db psrr_10hz_code255_db
  print psrr_100khz_code0_db psrr_100khz_code127_db psrr_100khz_code128_db psrr_100khz_code255_db
  print psrr_10hz_db psrr_100khz_db

  * ladder share: codes 0, 128 and 255 should agree when switch resistance is negligible
  let psrr_10hz_spread_db = max(max($p10_0, $p10_128), $p10_255) - min(min($p10_0, $p10_128), $p10_255)
  print psrr_10hz_spread_db
else
  echo "psrr: operating point not live at some code, no figures"
end
.endc
.end
