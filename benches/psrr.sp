STORB supply rejection at 10 Hz and 100 kHz at codes 0, 127, 128 and 255
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
set filetype=ascii
foreach c 0 127 128 255
  alterparam code = $c
  reset
  op
  write psrr_op_code_{$c}.raw v(vref) v(vdda) v(tk) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate)
  ac dec 20 1 10meg
  write psrr_code_{$c}.raw v(vref)
end
.endc
.end
