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
set filetype=ascii
foreach c 0 127 128 255
  alterparam code = $c
  reset
  * only the probes excite the loops, never the supply
  alter vdda acmag=0
  op
  write stab_op_code_{$c}.raw v(vref) v(vdda) v(tk) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.gate)

  * local loop, broken at VREF
  alter vlocal acmag=1
  alter ilocal acmag=0
  alter vglobal acmag=0
  alter iglobal acmag=0
  ac dec 40 10 100meg
  write stab_local_vinj_code_{$c}.raw v(vref) i(vlocal)
  alter vlocal acmag=0
  alter ilocal acmag=1
  ac dec 40 10 100meg
  write stab_local_iinj_code_{$c}.raw v(vref) i(vlocal)

  * global loop, broken at the mirror input
  alter ilocal acmag=0
  alter vglobal acmag=1
  ac dec 40 10 100meg
  write stab_global_vinj_code_{$c}.raw v(pg) i(vglobal)
  alter vglobal acmag=0
  alter iglobal acmag=1
  ac dec 40 10 100meg
  write stab_global_iinj_code_{$c}.raw v(pg) i(vglobal)
end
.endc
.end
