* storb_trim: ladder resistance at codes 0, 127, 128 and 255, supply ripple across the ladder at code 127
.include ../cells/storb_trim_bit.spice
.include ../cells/storb_trim.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0

* supplies
vdda vdda_source 0 dc {vdd} ac 1
rdda vdda_source vdda 10
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 10

* trim pins
vt0 t0_source 0 {vddd*b0}
vt1 t1_source 0 {vddd*b1}
vt2 t2_source 0 {vddd*b2}
vt3 t3_source 0 {vddd*b3}
vt4 t4_source 0 {vddd*b4}
vt5 t5_source 0 {vddd*b5}
vt6 t6_source 0 {vddd*b6}
vt7 t7_source 0 {vddd*b7}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k

* vref is held as by the follower, and the string current is fixed as by the core's loop,
* so a current injected into a ladder node moves the ladder voltage through the segments above it
vhold vref_source 0 1.2
rhold vref_source vref 10
iladder bot vref 1u

xdut vref bot vdda vddd 0 t0 t1 t2 t3 t4 t5 t6 t7 storb_trim

.control
set num_threads=1

foreach code 0 127 128 255
  let level = floor($code / 1) % 2
  alterparam b0 = $&level
  let level = floor($code / 2) % 2
  alterparam b1 = $&level
  let level = floor($code / 4) % 2
  alterparam b2 = $&level
  let level = floor($code / 8) % 2
  alterparam b3 = $&level
  let level = floor($code / 16) % 2
  alterparam b4 = $&level
  let level = floor($code / 32) % 2
  alterparam b5 = $&level
  let level = floor($code / 64) % 2
  alterparam b6 = $&level
  let level = floor($code / 128) % 2
  alterparam b7 = $&level
  reset
  op

  * every gate at its rail and vf near vdda, or no figure; leakage drops vf by about 0.12 V at ff and 125 C
  let rail = v(xdut.vf)
  let miss = 0
  let open = floor($code / 1) % 2
  let miss = miss + abs(v(xdut.on0) - rail * (1 - open)) + abs(v(xdut.onb0) - rail * open)
  let open = floor($code / 2) % 2
  let miss = miss + abs(v(xdut.on1) - rail * (1 - open)) + abs(v(xdut.onb1) - rail * open)
  let open = floor($code / 4) % 2
  let miss = miss + abs(v(xdut.on2) - rail * (1 - open)) + abs(v(xdut.onb2) - rail * open)
  let open = floor($code / 8) % 2
  let miss = miss + abs(v(xdut.on3) - rail * (1 - open)) + abs(v(xdut.onb3) - rail * open)
  let open = floor($code / 16) % 2
  let miss = miss + abs(v(xdut.on4) - rail * (1 - open)) + abs(v(xdut.onb4) - rail * open)
  let open = floor($code / 32) % 2
  let miss = miss + abs(v(xdut.on5) - rail * (1 - open)) + abs(v(xdut.onb5) - rail * open)
  let open = floor($code / 64) % 2
  let miss = miss + abs(v(xdut.on6) - rail * (1 - open)) + abs(v(xdut.onb6) - rail * open)
  let open = floor($code / 128) % 2
  let miss = miss + abs(v(xdut.on7) - rail * (1 - open)) + abs(v(xdut.onb7) - rail * open)
  let drop = v(vdda) - rail
  if miss < 0.1 & drop < 0.25 & drop > -0.001
    let r_code{$code}_ohm = (v(vref) - v(bot)) / 1u
    print r_code{$code}_ohm
    * code 127 is the worst for ripple because its closed msb switch sits below all the other segments
    if $code = 127
      ac lin 1 100k 100k
      let ripple_127_db = db(v(vref) - v(bot))
      print ripple_127_db
    end
  else
    echo "code $code: switch drivers off their rails (total $&miss V), vf $&rail V"
  end
end
.endc

.end
