ota1_psrr: first integrator supply rejection, integrating phase, gates static
.option num_threads=1
.option itl1=500

* supplies and references
vavdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}
iibias avdd ibias 10u
xbias ibias vbp vcp vcn vbn vcmi avdd 0 bias
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 50
vvrefp vrefpsrc 0 dc 1.2 ac 0
rvrefp vrefpsrc vrefp 50
vvrefn vrefnsrc 0 dc 0.6 ac 0 180
rvrefn vrefnsrc vrefn 50
rinp vcm inp 1k
rinn vcm inn 1k

.include ../circuits/bias.sp
.include ../circuits/int1.sp

* integrating phase, y low
vp1 p1 0 0
vp1b p1b 0 {dvdd}
vp1d p1d 0 0
vp1db p1db 0 {dvdd}
vp2 p2 0 {dvdd}
vp2b p2b 0 0
vdp dp 0 0
vdpb dpb 0 {dvdd}
vdn dn 0 {dvdd}
vdnb dnb 0 0
vrst rst 0 0
vrstb rstb 0 {dvdd}

xint inp inn outp outn vgp vgn vrefp vrefn vcm vcmi vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd 0 int1

* next stage, int2 input gates open in this phase
xmlpn lsp 0 outp 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlpp lsp dvdd outp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlnn lsn 0 outn 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlnp lsn dvdd outn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
rlsp lsp vcm 1g
rlsn lsn vcm 1g

* dc hold
* The virtual grounds and vctrl return to ideal servos through 1 TH, so all are open for ac.
* With static gates neither has a dc path. The servos null the differential output, which
* a mismatched ota would otherwise rail, and hold the output common mode where the sc cmfb
* settles it. The vctrl servo swings 0.3 to 1.1 V about a fixed 0.7 V: centred on vbn, it
* can pull vbn down through the cmfb switches and hold the bias in its zero-current state.
* The virtual-ground reference stops at 0.2 V, because below it the reset switches conduct
* and the servo, pulling vcmi negative through them, found a second dc solution.
bholdp holdp 0 v = max(v(vcmi), 0.2) + 0.05*tanh(10*(v(outp)-v(outn)))
bholdn holdn 0 v = max(v(vcmi), 0.2) - 0.05*tanh(10*(v(outp)-v(outn)))
lholdp vgp holdp 1t
lholdn vgn holdn 1t
bserv serv 0 v = 0.7 + 0.4*tanh(25*((v(outp)+v(outn))/2 - v(vcm)))
lserv xint.vctrl serv 1t
.nodeset v(outp)=0.9 v(outn)=0.9 v(xint.vctrl)=0.7
.nodeset v(vbp)=0.6 v(vcp)=0.4 v(vcn)=1 v(vbn)=0.75 v(vcmi)=0.4

.control
op
let outdiff_mv = 1000*(v(outp)-v(outn))
let outcm_v = (v(outp)+v(outn))/2
let vctrl_v = v(xint.vctrl)
* input-referred offset, the differential virtual-ground voltage that the servo needs
let offset_mv = 1000*(v(vgn)-v(vgp))
print outdiff_mv outcm_v vctrl_v offset_mv

* signal through the dac references
alter vvrefp acmag = 0.5
alter vvrefn acmag = 0.5
ac dec 20 1 10meg
let hsig = abs((v(outp)-v(outn))/(v(vrefp)-v(vrefn)))

* supply
alter vvrefp acmag = 0
alter vvrefn acmag = 0
alter vavdd acmag = 1
ac dec 20 1 10meg
let hsup = abs((v(outp)-v(outn))/v(avdd))
let psrr = db(ac1.hsig/hsup)
meas ac psrr_db min psrr from=1 to=100k
meas ac psrr_1mhz_db find psrr at=1meg
meas ac psrr_fs_db find psrr at=2.051meg
let signal_db = db(ac1.hsig)
meas ac hsig_db find signal_db at=1k
.endc
.end
