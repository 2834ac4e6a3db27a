overload: modulator held at +1.0 FS, then stepped to +0.25 FS, bitstream mean after the step
.option num_threads=1
.option klu
* trapezoidal at the default reltol with trtol 2, as in mod_dc, which keeps every decision right
.option trtol=2
.param period = 488.28125n
.param vover = 0.6
.param vin = 0.15
.param trelease = 2u
* the step starts in P2 of cycle 51, so cycle 52 is the first to sample +0.25 FS
.param tstep = {51.75*period}
.param tedge = 10n
.param tstop = {316*period + 10n}

.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/quant.sp
.include ../circuits/spidr.sp

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input through the 1 kOhm source impedance, full scale from the dc point to the step
vinp inp_s 0 pwl(0 {0.9 + vover/2} {tstep} {0.9 + vover/2} {tstep + tedge} {0.9 + vin/2})
vinn inn_s 0 pwl(0 {0.9 - vover/2} {tstep} {0.9 - vover/2} {tstep + tedge} {0.9 - vin/2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* references and common mode from the chip reference
vrefp vrefp_s 0 1.2
vrefn vrefn_s 0 0.6
vvcm vcm_s 0 0.9
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rvcm vcm_s vcm 50
iibias avdd ibias 10u

* clock and reset with real edges
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 {trelease} 0 {trelease + 1n} {dvdd})
rrstn rstn_s rstn 50

* time-step breakpoints on the strobe and the dff clock edge, placed by the control block as in mod_dc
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

* decimator input and wiring
cbs bs 0 20f
xloadn bsb bs 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp bsb bs dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(bs) v(dvdd) v(xdut.out2p) v(xdut.out2n) v(xdut.pc) v(xdut.xquant.ffck) v(xdut.out1p) v(xdut.out1n)
.tran 20n {tstop}

.control
* strobe and dff clock edge of this corner, from the first two cycles at a fine step
tran 20n 0.6u 0 0.2n
let period = 488.28125n
let half = v(dvdd)[0]/2
meas tran tpc when v(xdut.pc)=$&half rise=2
meas tran tck when v(xdut.xquant.ffck)=$&half rise=2
let strobe = tpc - period
let clock = tck - period
let strobe_ns = strobe*1e9
let dff_clock_ns = clock*1e9
echo "strobe_ns = $&strobe_ns"
echo "dff_clock_ns = $&dff_clock_ns"

let t0 = strobe - 4.5n
let t1 = strobe - 2.5n
let t2 = strobe - 0.5n
let t3 = strobe + 1.5n
let t4 = clock - 5n
let t5 = clock - 3n
let t6 = clock - 1n
let t7 = clock + 1n
alter @vbrk0[pulse] = [ 0 1 $&t0 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk1[pulse] = [ 0 1 $&t1 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk2[pulse] = [ 0 1 $&t2 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk3[pulse] = [ 0 1 $&t3 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk4[pulse] = [ 0 1 $&t4 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk5[pulse] = [ 0 1 $&t5 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk6[pulse] = [ 0 1 $&t6 0.5n 0.5n 0.5n 488.28125n ]
alter @vbrk7[pulse] = [ 0 1 $&t7 0.5n 0.5n 0.5n 488.28125n ]

run
let period = 488.28125n
let cycles = floor(time[length(time) - 1]/period)
let points_per_cycle = length(time)/cycles
echo "points_per_cycle = $&points_per_cycle"

* how far the overload drove both integrators, from the reset release to the step
let tstep = 51.75*period
let out1 = abs(v(xdut.out1p) - v(xdut.out1n))
let out2 = abs(v(xdut.out2p) - v(xdut.out2n))
meas tran out1_peak_v max out1 from=2u to=$&tstep
meas tran out2_peak_v max out2 from=2u to=$&tstep

set wr_singlescale
wrdata mod.txt v(bs) v(xdut.out2p)-v(xdut.out2n) v(xdut.pc)
.endc
.end
