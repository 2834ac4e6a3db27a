powerup: output common mode of both integrators after a supply ramp and the reset release
.option num_threads=1
.option klu
.option trtol=2
.param period = 488.28125n
.param tramp = 10u
* the release 20 us after the ramp is the minimum reset time, about twice the cmfb settling at ss_cold
.param trelease = {tramp + 20u}
.param tstop = {(floor(trelease/period) + 51)*period + 10n}

.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/quant.sp
.include ../circuits/spidr.sp

* supplies ramp from 0 V
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})

* zero input through the 1 kOhm source impedance
vinp inp_s 0 0.9
vinn inn_s 0 0.9
rinp inp_s inp 1k
rinn inn_s inn 1k

* references and common mode from the chip reference
vrefp vrefp_s 0 1.2
vrefn vrefn_s 0 0.6
vvcm vcm_s 0 0.9
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rvcm vcm_s vcm 50

* bias reference
* The 10 uA comes from a mirror on AVDD that runs out of compliance near AVDD, modelled as in
* bias_start. An ideal source drives IBIAS to about 90 V while the supplies are at 0 V, and the
* transient then stops on a time step too small within the first microsecond.
bibias avdd ibias i=10u*tanh(max(v(avdd,ibias),0)/0.05)

* clock from t=0 and reset
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 {trelease} 0 {trelease + 1n} {dvdd})
rrstn rstn_s rstn 50

* time-step breakpoints on the strobe and the dff clock, as in mod_dc
* The control block places them every 0.5 ns over 8 ns about this corner's own edges. They
* start in the cycle of the release, because the DFF holds Y low until then.
vbrk0 brk0 0 pulse(0 1 14n 0.5n 0.5n 0.5n {period})
rbrk0 brk0 0 1meg
vbrk1 brk1 0 pulse(0 1 16n 0.5n 0.5n 0.5n {period})
rbrk1 brk1 0 1meg
vbrk2 brk2 0 pulse(0 1 18n 0.5n 0.5n 0.5n {period})
rbrk2 brk2 0 1meg
vbrk3 brk3 0 pulse(0 1 20n 0.5n 0.5n 0.5n {period})
rbrk3 brk3 0 1meg
vbrk4 brk4 0 pulse(0 1 24n 0.5n 0.5n 0.5n {period})
rbrk4 brk4 0 1meg
vbrk5 brk5 0 pulse(0 1 26n 0.5n 0.5n 0.5n {period})
rbrk5 brk5 0 1meg
vbrk6 brk6 0 pulse(0 1 28n 0.5n 0.5n 0.5n {period})
rbrk6 brk6 0 1meg
vbrk7 brk7 0 pulse(0 1 30n 0.5n 0.5n 0.5n {period})
rbrk7 brk7 0 1meg

xdut inp inn vrefp vrefn vcm ibias clk rstn bs avdd 0 dvdd 0 spidr
cbs bs 0 20f

.save v(avdd) v(dvdd) v(xdut.pc) v(xdut.xquant.ffck)
.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.save v(xdut.xint1.vctrl) v(xdut.xint2.vctrl) v(xdut.vbn)
.tran 20n {tstop}

.control
* strobe and dff clock edge of this corner
* This short run holds the supplies at their final value, and the main run ramps them again.
* Vectors made before the first run stay visible in every later plot.
let period = 488.28125n
let avdd_ramp = @vavdd[pwl]
let dvdd_ramp = @vdvdd[pwl]
let rstn_ramp = @vrstn[pwl]
let ramp_end = avdd_ramp[2]
let avdd_final = avdd_ramp[3]
let dvdd_final = dvdd_ramp[3]
let release = rstn_ramp[2]
alter @vavdd[pwl] = [ 0 $&avdd_final 1 $&avdd_final ]
alter @vdvdd[pwl] = [ 0 $&dvdd_final 1 $&dvdd_final ]
tran 20n 0.6u 0 0.2n
let half = dvdd_final/2
meas tran tpc when v(xdut.pc)=$&half rise=2
meas tran tck when v(xdut.xquant.ffck)=$&half rise=2
let strobe = tpc - period
let clock = tck - period
let strobe_ns = strobe*1e9
let dff_clock_ns = clock*1e9
echo "strobe_ns = $&strobe_ns"
echo "dff_clock_ns = $&dff_clock_ns"

* supply ramps back, breakpoints from the release cycle on
alter @vavdd[pwl] = [ 0 0 $&ramp_end $&avdd_final ]
alter @vdvdd[pwl] = [ 0 0 $&ramp_end $&dvdd_final ]
let start = floor(release/period)*period
let t0 = start + strobe - 4.5n
let t1 = start + strobe - 2.5n
let t2 = start + strobe - 0.5n
let t3 = start + strobe + 1.5n
let t4 = start + clock - 5n
let t5 = start + clock - 3n
let t6 = start + clock - 1n
let t7 = start + clock + 1n
alter @vbrk0[pulse] = [ 0 1 $&t0 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk1[pulse] = [ 0 1 $&t1 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk2[pulse] = [ 0 1 $&t2 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk3[pulse] = [ 0 1 $&t3 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk4[pulse] = [ 0 1 $&t4 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk5[pulse] = [ 0 1 $&t5 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk6[pulse] = [ 0 1 $&t6 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk7[pulse] = [ 0 1 $&t7 0.5n 0.5n 0.5n 488.28125n ]

run
let reset_us = (release - ramp_end)*1e6
echo "reset_us = $&reset_us"

* common-mode error at the end of P2, 2 ns ahead of the clock edge that ends it
* Cycles count from the first whole cycle after the release.
let first = floor(release/period) + 1
let t_reset = (first - 1)*period - 2n
let t_after = (first + 10)*period - 2n
let t_before = (first + 40)*period - 2n
let t_settled = (first + 50)*period - 2n
let cm1 = 1e3*((v(xdut.out1p) + v(xdut.out1n))/2 - 0.9)
let cm2 = 1e3*((v(xdut.out2p) + v(xdut.out2n))/2 - 0.9)
meas tran cm1_reset find cm1 at=$&t_reset
meas tran cm2_reset find cm2 at=$&t_reset
meas tran cm1_after find cm1 at=$&t_after
meas tran cm2_after find cm2 at=$&t_after
meas tran cm1_before find cm1 at=$&t_before
meas tran cm2_before find cm2 at=$&t_before
meas tran cm1_settled find cm1 at=$&t_settled
meas tran cm2_settled find cm2 at=$&t_settled
let cm1_drift = cm1_settled - cm1_before
let cm2_drift = cm2_settled - cm2_before
echo "cm1_reset_mv = $&cm1_reset"
echo "cm2_reset_mv = $&cm2_reset"
echo "cm1_after_mv = $&cm1_after"
echo "cm2_after_mv = $&cm2_after"
echo "cm1_settled_mv = $&cm1_settled"
echo "cm2_settled_mv = $&cm2_settled"
echo "cm1_drift_mv = $&cm1_drift"
echo "cm2_drift_mv = $&cm2_drift"

* cmfb control and sink bias where the common mode has settled
meas tran vctrl1_v find v(xdut.xint1.vctrl) at=$&t_settled
meas tran vctrl2_v find v(xdut.xint2.vctrl) at=$&t_settled
meas tran vbn_v find v(xdut.vbn) at=$&t_settled
.endc
.end
