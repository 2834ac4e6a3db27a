.include ota1.sp
.include cmfb1.sp

.subckt int1 inp inn outp outn vgp vgn vrefp vrefn vcm vcmi vbp vcp vcn vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd avss

* amplifier and cmfb
xota vgn vgp outp outn vctrl vbp vcp vcn vbn avdd avss ota1
xcmfb outp outn vctrl vcm vbn p1 p1b p2 p2b avdd avss cmfb1

* input sampling, p side
xmipn sp p1d inp avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tg, ron under 1k at ss_cold
xmipp sp p1db inp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tg pmos half

* dac, p side
xmdp1n sp dp vrefp avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tg, same as the input gate
xmdp1p sp dpb vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tg pmos half
xmdp2n sp dn vrefn avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tg, same as the input gate
xmdp2p sp dnb vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tg pmos half

* sampling cap, p side
xcsp1 gp sp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF unit
xcsp2 gp sp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp3 gp sp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp4 gp sp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ota-side switches, p side
xmcp gp p1 vcmi avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nmos alone at vcmi, opens before p1d
xmvp gp p2 vgp avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nmos alone at vcmi

* integrating cap, p side
xcip1 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ bottom plate on the output
xcip2 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip3 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip4 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip5 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip6 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip7 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip8 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset, p side
xmrp vgp rst vcmi avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nmos alone at vcmi

* input sampling, n side
xminn sn p1d inn avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the p side
xminp sn p1db inn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the p side

* dac, n side
xmdn1n sn dp vrefn avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the p side
xmdn1p sn dpb vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the p side
xmdn2n sn dn vrefp avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the p side
xmdn2p sn dnb vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the p side

* sampling cap, n side
xcsn1 gn sn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn2 gn sn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn3 gn sn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn4 gn sn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ota-side switches, n side
xmcn gn p1 vcmi avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the p side
xmvn gn p2 vgn avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the p side

* integrating cap, n side
xcin1 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin3 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin4 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin5 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin6 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin7 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin8 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset, n side
xmrn vgn rst vcmi avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the p side

* output load
* Sets the amplifier's noise bandwidth in P2, which cuts its sampled thermal noise.
* The units alternate in direction so that each output sees two bottom plates.
xclp outp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 $ 0.375 pF, 1.5 pF in all, which still settles in time at ss_hot
xcln outn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xclp2 outp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcln2 outn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

* output short in reset
xmron outp rst outn avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tg at the output common mode
xmrop outp rstb outn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tg pmos half
.ends int1
