int1_step: first integrator settling to a full-scale step, P2 of the step stretched
.option num_threads=1
.option reltol=1e-4
* KLU: 164 s against 202 s at tt on the earlier two-copy bench, with the same settling figure
.option klu
.param period = 488.28125n
.param cycles = 8
.param tcut = {cycles*period + 0.75*period}

.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/quant.sp

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* +FS input and references, shared by both copies
vinp inp_s 0 1.2
vinn inn_s 0 0.6
vrefp vrefp_s 0 1.2
vrefn vrefn_s 0 0.6
vvcm vcm_s 0 0.9

* the clock runs in reset until the cmfb has settled, and reset ends in the P2 before the step
vrstn rstn_s 0 pwl(0 0 {cycles*period - period/4} 0 {cycles*period - period/4 + 1n} {dvdd})

* the clock held low from the middle of the step's P2, which stretches it to 2 us;
* up to that P2's normal end the circuit runs as on the normal clock, and the post
* reads the phase length from the P2 before the step
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
bclks clks_s 0 v = v(clk_s) * u({tcut} - time)

* y held low, so the dac subtracts VREFN from the P side
vy y 0 0
vyb yb 0 {dvdd}

.subckt stepbench inp_s inn_s vrefp_s vrefn_s vcm_s clk_s rstn_s y yb avdd dvdd
rinp inp_s inp 1k
rinn inn_s inn 1k
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rvcm vcm_s vcm 50
rclk clk_s clk 50
rrstn rstn_s rstn 50
iibias avdd ibias 10u
xbias ibias vbp vcp vcn vbn vcmi avdd 0 bias
xclkgen clk rstn y yb p1 p1b p1d p1db p2 p2b p2d p2db pc dp dpb dn dnb rst rstb dvdd 0 clkgen
xint1 inp inn out1p out1n vg1p vg1n vrefp vrefn vcm vcmi vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd 0 int1
xint2 out1p out1n out2p out2n vg2p vg2n vrefp vrefn vcm vcmi vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd 0 int2
xquant out2p out2n pc rstn q qb bs dvdd 0 quant
cbs bs 0 20f
.ends stepbench

xstretch inp_s inn_s vrefp_s vrefn_s vcm_s clks_s rstn_s y yb avdd dvdd stepbench

* cmfb control nodes start near their settled level
.ic v(xstretch.xint1.vctrl)=0.69 v(xstretch.xint2.vctrl)=0.69

.save v(xstretch.out1p) v(xstretch.out1n) v(xstretch.p2) v(xstretch.xint1.vctrl)
.tran 1n {cycles*period + period/2 + 2.1u}

.control
run
set wr_singlescale
wrdata step.txt v(xstretch.p2) v(xstretch.out1p)-v(xstretch.out1n)

* the preset, as the first time point holds it
let preset_vctrl_v = v(xstretch.xint1.vctrl)[0]
echo "preset_vctrl_v = $&preset_vctrl_v"
.endc
.end
