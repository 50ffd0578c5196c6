STORB trim register through d_cosim at VDDD levels
* builds on the register's Verilator model: ngspice vlnggen -- -sv rtl/storb_trim_reg_cosim.v rtl/storb_trim_reg.sv
.param vddd = 1.8

* tester: reset, code 0x5A most significant bit first at 10 MHz, then LATCH
vclk clk_drive 0 PWL(0n 0 350n 0 352n {vddd} 400n {vddd} 402n 0 450n 0 452n {vddd} 500n {vddd} 502n 0 550n 0 552n {vddd}
+ 600n {vddd} 602n 0 650n 0 652n {vddd} 700n {vddd} 702n 0 750n 0 752n {vddd} 800n {vddd} 802n 0 850n 0 852n {vddd}
+ 900n {vddd} 902n 0 950n 0 952n {vddd} 1000n {vddd} 1002n 0 1050n 0 1052n {vddd} 1100n {vddd} 1102n 0)
vsdi sdi_drive 0 PWL(0n 0 425n 0 427n {vddd} 525n {vddd} 527n 0 625n 0 627n {vddd} 825n {vddd} 827n 0 925n 0 927n {vddd}
+ 1025n {vddd} 1027n 0)
* RST_N starts high because the Verilator model resets on a falling edge, and a pin low from time zero gives none
vrst rst_drive 0 PWL(0n {vddd} 50n {vddd} 52n 0 200n 0 202n {vddd})
vlatch latch_drive 0 PWL(0n 0 1225n 0 1227n {vddd} 1275n {vddd} 1277n 0)

* source impedance and pin load
rclk clk_drive clk 1k
rsdi sdi_drive sdi 1k
rrst rst_drive rst_n 1k
rlatch latch_drive latch 1k
cclk clk 0 100f
csdi sdi 0 100f
crst rst_n 0 100f
clatch latch 0 100f

* register between bridges, thresholds at 30 and 70% of VDDD
aadc [clk rst_n sdi latch] [dclk drst_n dsdi dlatch] vddd_in
.model vddd_in adc_bridge (in_low = {0.3 * vddd} in_high = {0.7 * vddd})
adut [dclk drst_n dsdi dlatch] [dsdo dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] trim_reg
.model trim_reg d_cosim simulation = "./storb_trim_reg_cosim.so"
adac [dsdo dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] [sdo trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] vddd_out
.model vddd_out dac_bridge (out_low = 0 out_high = {vddd} t_rise = 1n t_fall = 1n)

.control
set num_threads = 1
tran 0.5n 1400n
let half = 0.9
let code = 128 * (v(trim7) gt half) + 64 * (v(trim6) gt half) + 32 * (v(trim5) gt half) + 16 * (v(trim4) gt half)
+ + 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
let code_reset = -1
let code_shifted = -1
let code_latched = -1
let sdo_shifted = -1
meas tran code_reset find code at = 150n
meas tran code_shifted find code at = 1200n
meas tran code_latched find code at = 1350n
meas tran sdo_shifted find v(sdo) at = 1200n
print code_reset code_shifted code_latched sdo_shifted
.endc
.end
