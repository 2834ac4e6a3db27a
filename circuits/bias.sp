.subckt bias IBIAS VBP VCP VCN VBN VCMI AVDD AVSS

* reference sink
* l=4 like the amplifiers' folding sinks, so vbn sets their current over the corners; takes the 10 uA of ibias
xmn0 n0 IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=9.7 l=4 ad=2.813 as=2.813 pd=19.98 ps=19.98
* cascode at 2.5 uA/um
xmn0c IBIAS VCN n0 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp branch
* 10 uA copy of ibias
xmn1 n1 IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=9.7 l=4 ad=2.813 as=2.813 pd=19.98 ps=19.98
* cascode at 2.5 uA/um
xmn1c vbpi VCN n1 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 uA/um at L=1, 10 uA
xmp1 p1 vbpi AVDD AVDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode at 0.5 uA/um
xmp1c vbpi vcpi p1 AVDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcp branch
* 5 uA copy of ibias
xmn2 n2 IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=4.85 l=4 ad=1.406 as=1.406 pd=10.28 ps=10.28
* cascode at 2.5 uA/um
xmn2c vcpi VCN n2 AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* triode, its drop puts the loads about 60 mV above vsdsat, the rest of the headroom goes to the cascodes
xmp2 p2 vcpi AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.65 l=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
* cascode replica at the amplifiers' 0.24 uA/um and l=1
xmp2c vcpi vcpi p2 AVDD sky130_fd_pr__pfet_01v8 w=20.8 l=1 ad=6.032 as=6.032 pd=42.18 ps=42.18

* vcn branch
* 5 uA from vbp
xmp3 p3 vbpi AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode at 0.5 uA/um
xmp3c VCN vcpi p3 AVDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* triode, its drop puts the folding nodes about 90 mV above the sinks' vdsat at tt
xmn3 n3 VCN AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.55 l=1.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* cascode replica at 0.8 uA/um and l=1.5; the amplifiers' cascodes run at 2/3 of it
xmn3c VCN VCN n3 AVSS sky130_fd_pr__nfet_01v8 w=6.25 l=1.5 ad=1.812 as=1.812 pd=13.08 ps=13.08

* input pair replica
* tail, about vsdsat + 0.1 V at 13 uA over the corners
xmp4 t4 AVSS AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* input device at 2.5 uA/um, 13 uA
xmp4i g4 g4 t4 AVDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
* 10 uA copy of ibias
xmn4 n4 IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=9.7 l=4 ad=2.813 as=2.813 pd=19.98 ps=19.98
* cascode at 2.5 uA/um
xmn4c g4 VCN n4 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcmi divider
* The replica gate sits near 0.94 V at tt. VCMI is taken at 0.48 of it, so the
* OTA tail keeps about 0.4 V of extra headroom and the VCMI switches stay below 0.6 V.
xrmi1 g4 VCMI AVSS sky130_fd_pr__res_high_po w=0.69 l=330
xrmi2 VCMI AVSS AVSS sky130_fd_pr__res_high_po w=0.69 l=305

* start-up
* Conducts only while ibias floats above vcn, as it does in the zero-current state.
* It lifts vcn until the cascodes open. Once the loop runs its gate sits about 0.3 V below its source.
xms AVDD IBIAS VCN AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line filters, 50 kOhm each
xrbp vbpi VBP AVSS sky130_fd_pr__res_high_po w=0.69 l=106
xrcp vcpi VCP AVSS sky130_fd_pr__res_high_po w=0.69 l=106
xrbn IBIAS VBN AVSS sky130_fd_pr__res_high_po w=0.69 l=106

* decoupling, 0.5 pF units with the bottom plate on the rail
xcbp1 VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcbp2 VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccp1 VCP AVDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccp2 VCP AVDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcbn1 VBN AVSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcbn2 VBN AVSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccn1 VCN AVSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcmi1 VCMI AVSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcmi2 VCMI AVSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcmi3 VCMI AVSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcmi4 VCMI AVSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* wire loads
cwbp VBP AVSS 30f
cwcp VCP AVSS 30f
cwcn VCN AVSS 30f
cwbn VBN AVSS 30f
cwmi VCMI AVSS 30f
cwref IBIAS AVSS 10f
* bottom plates of the four units on avdd
cwbot AVDD AVSS 100f
.ends bias
