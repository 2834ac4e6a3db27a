mod_dc: modulator at +0.25 FS DC, bitstream and analog supply power
.option num_threads=1
.option klu
* trapezoidal at the default reltol with trtol 2: at the default trtol of 7 the solver took
* steps of 0.1 ns through the StrongARM regeneration and lost decisions on inputs of 4 to 41 mV
.option trtol=2
.param period = 488.28125n
.param vin = 0.15
.param trelease = 2u
.param tstop = {220*period + 10n}

.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/quant.sp
.include ../circuits/spidr.sp

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input through the 1 kOhm source impedance
vinp inp_s 0 {0.9 + vin/2}
vinn inn_s 0 {0.9 - vin/2}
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

* time-step breakpoints on the two regenerative events of each cycle
* With steps of a nanosecond the solver can cross the StrongARM regeneration or the DFF's clock
* edge in one step and land on the wrong latch state. The strobe and the DFF clock come from slow
* delay stages, which the solver integrates coarsely at reltol 1e-3, so their edges wander by up
* to 15% of their delay from cycle to cycle. Each event therefore gets breakpoints every 0.5 ns
* over 8 ns about this corner's own edge, which the control block measures first.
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

.save v(bs) v(avdd) v(dvdd) i(vavdd) v(xdut.out2p) v(xdut.out2n) v(xdut.pc) v(xdut.xquant.ffck) v(xdut.out1p) v(xdut.out1n) v(rstn)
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

* breakpoints every 0.5 ns from 4.5 ns before the strobe and 5 ns before the dff clock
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

* supply power over the 200 counted cycles, the last of the run
let t1 = cycles*period
let t0 = t1 - 200*period
let pw = -v(avdd)*i(vavdd)
meas tran pavdd avg pw from=$&t0 to=$&t1
let avdd_mw = pavdd*1e3
echo "avdd_mw = $&avdd_mw"

* no node is preset: the run starts from the dc point with the supplies up and RSTN low
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2 - 0.9
let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2 - 0.9
let half = v(dvdd)[0]/2
meas tran trelease when v(rstn)=$&half rise=1
meas tran cm1_release find cm1 at=$&trelease
meas tran cm2_release find cm2 at=$&trelease
let cm1_release_mv = cm1_release*1e3
let cm2_release_mv = cm2_release*1e3
echo "cm1_release_mv = $&cm1_release_mv"
echo "cm2_release_mv = $&cm2_release_mv"

* bitstream, comparator input and strobe
set wr_singlescale
wrdata mod.txt v(bs) v(xdut.out2p)-v(xdut.out2n) v(xdut.pc)
.endc
.end
