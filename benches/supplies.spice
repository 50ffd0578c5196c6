* sub-mV figures need a tight tolerance: the default reltol leaves steps of 0.2 mV in a DC sweep
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

* trim code as VDDD logic levels through 1 kohm
.param code=128
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)} b7={floor(code/128)-2*floor(code/256)}
vt0 c0 0 {vddd*b0}
vt1 c1 0 {vddd*b1}
vt2 c2 0 {vddd*b2}
vt3 c3 0 {vddd*b3}
vt4 c4 0 {vddd*b4}
vt5 c5 0 {vddd*b5}
vt6 c6 0 {vddd*b6}
vt7 c7 0 {vddd*b7}
rt0 c0 n0 1k
rt1 c1 n1 1k
rt2 c2 n2 1k
rt3 c3 n3 1k
rt4 c4 n4 1k
rt5 c5 n5 1k
rt6 c6 n6 1k
rt7 c7 n7 1k

* supplies through their source impedance
vdda vdda_s 0 {vdd} ac 1
rsa vdda_s vdda 10
vddd vddd_s 0 {vddd}
rsd vddd_s vddd 10
btemp tk 0 v=temper
