STORB core over temperature: zero-TC voltage and box at the K that gives 1.200 V
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

* VREF moves linearly with the ladder, so the sweeps at codes 0 and 255 span every K.
* Every temperature is its own operating point, seeded from its neighbour on the way out from 27 C.
* A DC sweep over temperature restarts each point from the fixed node sets of drive.spice, and at fs, 3.6 V
* that start reached a railed solution from 71 C while the circuit was live. Old plots are
* destroyed because every one kept slows the next reset down.
.control
set num_threads=1
set filetype=ascii
foreach c 0 255
  alterparam code = $c
  unset appendwrite
  foreach step 1 -1
    foreach node pg gate vref sense e1 e2 tail rtop
      alterparam seed_$node = {guide_$node}
    end
    reset
    set t = 27
    while $t >= -40 & $t <= 125
      set temp = $t
      op
      if $step > 0 | $t <> 27
        write core_code_{$c}.raw v(vref) v(vdda) v(tk) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate) v(xdut.xloops.e1) v(xdut.xloops.e2)
        set appendwrite
      end
      let seed = v(xdut.pg)
      alterparam seed_pg = $&seed
      let seed = v(vref)
      alterparam seed_vref = $&seed
      foreach node gate sense e1 e2 tail rtop
        let seed = v(xdut.xloops.$node)
        alterparam seed_$node = $&seed
      end
      destroy all
      reset
      let next = $t + $step
      set t = $&next
    end
  end
end
.endc
.end
