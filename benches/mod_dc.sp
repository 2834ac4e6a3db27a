mod_dc: modulator at +0.25 FS DC, bitstream and analog supply power
.option num_threads=1
.option klu
* Gear integration and reltol 2e-4: a step of about 1 ns across the DFF clock edge flipped the
* master latch, so Y missed a decision at ss_hot (trapezoidal at 3e-4, then Gear at 3e-4)
.option reltol=2e-4
.option method=gear
.param period = 488.28125n
.param vin = 0.15
.param trelease = 2u
.param tstop = {269*period + 10n}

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

* time-step breakpoints across the comparator strobe, 13 to 25 ns into P1
* The step control can cross the StrongARM regeneration in one step and lose the input's sign,
* even for inputs of 300 mV, so every strobe over the corners falls on a dense run of breakpoints.
vbrk0 brk0 0 pulse(0 1 13n 0.2n 0.2n 1n {period})
rbrk0 brk0 0 1meg
vbrk1 brk1 0 pulse(0 1 14.5n 0.2n 0.2n 1n {period})
rbrk1 brk1 0 1meg
vbrk2 brk2 0 pulse(0 1 16n 0.2n 0.2n 1n {period})
rbrk2 brk2 0 1meg
vbrk3 brk3 0 pulse(0 1 17.5n 0.2n 0.2n 1n {period})
rbrk3 brk3 0 1meg
vbrk4 brk4 0 pulse(0 1 19n 0.2n 0.2n 1n {period})
rbrk4 brk4 0 1meg
vbrk5 brk5 0 pulse(0 1 20.5n 0.2n 0.2n 1n {period})
rbrk5 brk5 0 1meg
vbrk6 brk6 0 pulse(0 1 22n 0.2n 0.2n 1n {period})
rbrk6 brk6 0 1meg
vbrk7 brk7 0 pulse(0 1 23.5n 0.2n 0.2n 1n {period})
rbrk7 brk7 0 1meg

xdut inp inn vrefp vrefn vcm ibias clk rstn bs avdd 0 dvdd 0 spidr

* decimator input and wiring
cbs bs 0 20f
xloadn bsb bs 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp bsb bs dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(bs) v(avdd) i(vavdd) v(xdut.out2p) v(xdut.out2n) v(xdut.pc)
.tran 20n {tstop}

.control
run

* supply power over the 200 counted cycles
let period = 488.28125n
let t0 = 69*period
let t1 = 269*period
let pw = -v(avdd)*i(vavdd)
meas tran pavdd avg pw from=$&t0 to=$&t1
let avdd_mw = pavdd*1e3
echo "avdd_mw = $&avdd_mw"

* bitstream, comparator input and strobe
set wr_singlescale
wrdata mod.txt v(bs) v(xdut.out2p)-v(xdut.out2n) v(xdut.pc)
.endc
.end
