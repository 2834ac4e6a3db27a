vctrl_load: capacitance on each cmfb control, schematic devices at the dc balance
.option num_threads=1
.option klu
.option noinit
* more newton steps and a nodeset on the bias lines: under mismatch, gmin and source stepping
* both failed on this operating point
.option itl1=500
.param period = 488.28125n
.param trelease = {period + 10n}

.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/quant.sp
.include ../circuits/spidr.sp

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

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
iibias avdd ibias 10u

* clock and reset with real edges
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 {trelease} 0 {trelease + 1n} {dvdd})
rrstn rstn_s rstn 50

xdut inp inn vrefp vrefn vcm ibias clk rstn bs avdd 0 dvdd 0 spidr
cbs bs 0 20f

* dc servos on each cmfb control
* The operating point is taken in reset with each vctrl held by an ideal loop that puts the
* output common mode at vcm plus vctrl minus vbn, where the switched cmfb leaves it when its
* switches inject no charge. Through 1 TH the servos carry no current in the transient, so the
* switched cmfb alone moves vctrl from there on.
bserv1 serv1 0 v = 0.7 + 0.4*tanh(25*((v(xdut.out1p) + v(xdut.out1n))/2 - v(vcm) - v(xdut.xint1.vctrl) + v(xdut.vbn)))
bserv2 serv2 0 v = 0.7 + 0.4*tanh(25*((v(xdut.out2p) + v(xdut.out2n))/2 - v(vcm) - v(xdut.xint2.vctrl) + v(xdut.vbn)))
lserv1 xdut.xint1.vctrl serv1 1t
lserv2 xdut.xint2.vctrl serv2 1t
.nodeset v(xdut.xint1.vctrl)=0.7 v(xdut.xint2.vctrl)=0.7
.nodeset v(xdut.out1p)=0.9 v(xdut.out1n)=0.9 v(xdut.out2p)=0.9 v(xdut.out2n)=0.9
.nodeset v(xdut.vbp)=0.68 v(xdut.vcp)=0.5 v(xdut.vcn)=0.95 v(xdut.vbn)=0.72 v(xdut.vcmi)=0.45

.control
* device names are the schematic's, so this deck runs with --schematic
op
let sink1 = @m.xdut.xint1.xota.xm5.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xint1.xota.xm6.msky130_fd_pr__nfet_01v8[cgg]
let sink2 = @m.xdut.xint2.xota.xm5.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xint2.xota.xm6.msky130_fd_pr__nfet_01v8[cgg]
let switch1 = @m.xdut.xint1.xcmfb.xm11.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xdut.xint1.xcmfb.xm12.msky130_fd_pr__nfet_01v8_lvt[capbs]
let switch2 = @m.xdut.xint2.xcmfb.xm11.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xdut.xint2.xcmfb.xm12.msky130_fd_pr__nfet_01v8_lvt[capbs]
let vctrl1_gate_ff = 1e15*sink1
let vctrl2_gate_ff = 1e15*sink2
let vctrl1_switch_ff = 1e15*switch1
let vctrl2_switch_ff = 1e15*switch2
let vctrl1_v = v(xdut.xint1.vctrl)
let vctrl2_v = v(xdut.xint2.vctrl)
print vctrl1_gate_ff vctrl2_gate_ff vctrl1_switch_ff vctrl2_switch_ff vctrl1_v vctrl2_v
.endc
.end
