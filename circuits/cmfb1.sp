.subckt cmfb1 outp outn vctrl vcm vbn p1 p1b p2 p2b avdd avss

* sense caps
xccp outp vctrl sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, about four times the vctrl gate load
xccn outn vctrl sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches xccp

* refresh caps
xcrp topp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, corrects 30% of the cm error per cycle
xcrn topn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcrp

* refresh to vcm and vbn in p2
xm1 topp p2 vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small tg, 0.1 pF load
xm2 topp p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tg pmos half
xm3 topn p2 vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm1
xm4 topn p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm2
xm5 botp p2 vbn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos alone at the vbn level
xm6 botn p2 vbn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm5

* share across the sense caps in p1
xm7 topp p1 outp avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small tg, output swing
xm8 topp p1b outp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tg pmos half
xm9 topn p1 outn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm7
xm10 topn p1b outn avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm8
xm11 botp p1 vctrl avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos alone at the vctrl level
xm12 botn p1 vctrl avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm11

* bottom plates
cwccp outp avss 12f
cwccn outn avss 12f
cwcrp topp avss 5f
cwcrn topn avss 5f

* wire loads
cwvctrl vctrl avss 10f
cwbotp botp avss 2f
cwbotn botn avss 2f
.ends cmfb1
