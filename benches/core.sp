STORB core over temperature: zero-TC voltage and box at the K that gives 1.200 V
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

* VREF moves linearly with the ladder, so the sweeps at codes 0 and 255 span every K
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 255
  alterparam code = $c
  reset
  save v(vref) v(vdda) v(tk) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate)
  dc temp -40 125 1
  wrdata core_code_{$c}.txt v(vref) v(vdda) v(tk) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate)
end
.endc
.end
