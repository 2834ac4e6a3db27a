.subckt cmfb1 outp outn vctrl vcm vbn p1 p1b p2 p2b avdd avss

* sense caps
* The 39.6/8 um cmfb share of ota1 puts 3.6 pF of gate on vctrl at tt, so a fast output cm step
* reaches vctrl divided by about eight. The correction per cycle, Cr/(Cr + Cc), does not depend on
* that load.
xccp vctrl outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xccn vctrl outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches xccp

* refresh caps
xcrp rcp rsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, removes 31% of a cm error per cycle at tt
xcrn rcn rsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcrp

* refresh to vcm and vbn in p2
xm1 rsp p2 vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small tg, 0.1 pF load
xm2 rsp p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tg pmos half
xm3 rsn p2 vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm1
xm4 rsn p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm2
xm5 rcp p2 vbn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos alone at the vbn level
xm6 rcn p2 vbn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm5

* share across the sense caps in p1
xm7 rsp p1 outp avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small tg, output swing
xm8 rsp p1b outp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tg pmos half
xm9 rsn p1 outn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm7
xm10 rsn p1b outn avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm8
xm11 rcp p1 vctrl avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos alone at the vctrl level
xm12 rcn p1 vctrl avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm11
.ends cmfb1
