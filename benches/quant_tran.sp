quant_tran: quantizer decisions at +1 mV and -1 mV, strobed by the clock generator
.option num_threads=1
.param tclk=488.28125n
.param vcm=0.9
.param vin=1m

* the digital supply follows avdd at every corner
vdvdd dvdd 0 {vdd}

.include ../circuits/quant.sp
.include ../circuits/clkgen.sp

* clock and reset, 50 ohm sources
vclk clks 0 pulse(0 {dvdd} 2n 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vrstn rstns 0 pwl(0 0 {1.75*tclk} 0 {1.75*tclk+1n} {dvdd})
rrstn rstns rstn 50

xclkgen clk rstn y yb p1 p1b p1d p1db p2 p2b p2d p2db pc dp dpb dn dnb rst rstb dvdd 0 clkgen

* input sign alternates every cycle and changes in mid p2
vinp inps 0 pulse({vcm+vin/2} {vcm-vin/2} {tclk*0.75} 1n 1n {tclk-1n} {2*tclk})
vinn inns 0 pulse({vcm-vin/2} {vcm+vin/2} {tclk*0.75} 1n 1n {tclk-1n} {2*tclk})
rinp inps inp 50
rinn inns inn 50
cinp inp 0 1p
cinn inn 0 1p

xdut inp inn pc rstn y yb bs dvdd 0 quant

* line loads of the modulator, y and yb with their routing
cp1 p1 0 150f
cp1b p1b 0 250f
cp1d p1d 0 150f
cp1db p1db 0 250f
cp2 p2 0 150f
cp2b p2b 0 250f
cdp dp 0 150f
cdpb dpb 0 250f
cdn dn 0 150f
cdnb dnb 0 250f
crst rst 0 100f
crstb rstb 0 100f
cy y 0 25f
cyb yb 0 25f
cbs bs 0 20f

.ic v(xdut.q)=0 v(xdut.qb)={dvdd}

.control
save p1 pc p2d y xdut.q
tran 50p 5.38u 0 50p
set wr_singlescale
wrdata quant.txt v(p1) v(pc) v(p2d) v(y) v(xdut.q)
.endc
.end
