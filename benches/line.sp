STORB line regulation, VDDA 3.0 to 3.6 V at codes 0, 127, 128 and 255
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 127 128 255
  alterparam code = $c
  reset
  save v(vref) v(vdda) v(tk) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate) v(xdut.xloops.tail)
  save @m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  dc vdda 3.0 3.6 0.05
  wrdata line_code_{$c}.txt v(vref) v(vdda) v(tk) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate) v(xdut.xloops.tail)
  + @m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmi1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmi2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xme1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xme2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmld.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  + @m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloops.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
.endc
.end
