int2_gain: OTA2's DC gain in the drawn int2, integrating phase, gates static
* The gates are held in the integrating phase (p2 high, y low), so OTA2 sits in int2 with its
* drawn switches, capacitors and wiring. With static gates the virtual grounds and vctrl rest on
* capacitors alone and int2 has no operating point of its own, so, as the model's gain fixture
* does, servos through 1 TH inductors set it: one holds the differential output at zero through
* the virtual grounds, one sets vctrl so that the output common mode sits at vcm. The inductors
* are open at 1 Hz, where 1 F capacitors drive the virtual grounds differentially, so the ratio
* of the differential output to that input at 1 Hz is the open-loop DC gain.
.option num_threads=1
* more newton steps before gmin stepping, as in ota2_ac
.option itl1=500

.include ../circuits/bias.sp
.include ../circuits/int2.sp

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iibias avdd ibias 10u
xbias ibias vbp vcp vcn vbn vcmi avdd 0 bias
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 50
vvrefp vrefpsrc 0 1.2
rvrefp vrefpsrc vrefp 50
vvrefn vrefnsrc 0 0.6
rvrefn vrefnsrc vrefn 50
rinp vcm inp 1k
rinn vcm inn 1k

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
+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd 0 int2

* comparator input
cloadp outp 0 20f
cloadn outn 0 20f

* dc hold, open for ac: the virtual grounds null the differential output, vctrl sets its common mode
bholdp holdp 0 v = max(v(vcmi), 0.2) + 0.05*tanh(10*(v(outp)-v(outn)))
bholdn holdn 0 v = max(v(vcmi), 0.2) - 0.05*tanh(10*(v(outp)-v(outn)))
lholdp vgp holdp 1t
lholdn vgn holdn 1t
bserv serv 0 v = 0.7 + 0.4*tanh(25*((v(outp)+v(outn))/2 - v(vcm)))
lserv xint.vctrl serv 1t
.nodeset v(outp)=0.9 v(outn)=0.9 v(xint.vctrl)=0.7
.nodeset v(vbp)=0.6 v(vcp)=0.4 v(vcn)=1 v(vbn)=0.75 v(vcmi)=0.4

* differential injection at the virtual grounds
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180
cinjp vgn injp 1
cinjn vgp injn 1

.control
op
let outcm_v = (v(outp)+v(outn))/2
let outdiff_v = v(outp)-v(outn)
let vctrl_v = v(xint.vctrl)
print outcm_v outdiff_v vctrl_v
ac dec 10 1 10
let gain_db = db((v(outp)-v(outn))/(v(vgn)-v(vgp)))[0]
print gain_db
.endc
.end
