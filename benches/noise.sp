STORB output noise density at VREF, code 128
.include cells/storb_trim.spice
.include cells/storb.spice

.include benches/drive.spice

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
write noise_op.raw v(vref) v(vdda) v(tk) v(xdut.xloops.xcore.b1) v(xdut.xloops.xcore.b2) v(xdut.xloops.gate)

noise v(vref) vdda dec 20 10 1meg
setplot noise1
wrdata noise_density.txt onoise_spectrum

* the 1 kHz figure is summed from the per-device vectors, because the kit gives fully-on driver
* NMOS a negative channel noise that lowers ngspice's own total; a one-point run makes a density
* plot only, noise3 after the sweep's two
noise v(vref) vdda lin 1 1k 1k 1
setplot noise3
write noise_1k.raw all
.endc
.end
