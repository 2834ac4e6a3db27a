.include ota2.sp
.include cmfb2.sp

.subckt int2 inp inn outp outn vgp vgn vrefp vrefn vcm vcmi vbp vcp vcn vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd avss

* amplifier and cmfb
xota vgn vgp outp outn vctrl vbp vcp vcn vbn avdd avss ota2
xcmfb outp outn vctrl vcm vbn p1 p1b p2 p2b avdd avss cmfb2

* input sampling, p side
xmipn sp p1d inp avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tg, ron under 4k at ss_cold
xmipp sp p1db inp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tg pmos half

* dac, p side
xmdp1n sp dp vrefp avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tg, same as the input gate
xmdp1p sp dpb vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tg pmos half
xmdp2n sp dn vrefn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tg, same as the input gate
xmdp2p sp dnb vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tg pmos half

* sampling cap, p side
xcsp1 gp sp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF unit

* ota-side switches, p side
xmcp gp p1 vcmi avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nmos alone at vcmi, opens before p1d
xmvp gp p2 vgp avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nmos alone at vcmi

* integrating cap, p side
xcip1 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ bottom plate on the output
xcip2 vgp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset, p side
xmrp vgp rst vcmi avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nmos alone at vcmi

* input sampling, n side
xminn sn p1d inn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the p side
xminp sn p1db inn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the p side

* dac, n side
xmdn1n sn dp vrefn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the p side
xmdn1p sn dpb vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the p side
xmdn2n sn dn vrefp avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the p side
xmdn2p sn dnb vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the p side

* sampling cap, n side
xcsn1 gn sn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ota-side switches, n side
xmcn gn p1 vcmi avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the p side
xmvn gn p2 vgn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the p side

* integrating cap, n side
xcin1 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2 vgn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset, n side
xmrn vgn rst vcmi avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the p side

* output short in reset
xmron outp rst outn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tg at the output common mode
xmrop outp rstb outn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tg pmos half

.ends int2
