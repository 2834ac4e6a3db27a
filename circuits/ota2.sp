.subckt ota2 inp inn outp outn vctrl vbp vcp vcn vbn avdd avss

* tail
xm0a tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.5 uA/um, 20 uA
xm0b tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ second half of the 40 uA tail

* input pair
* bulk tied to the tail node so that the pair keeps its threshold at the low input common mode
xm1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vcmi replica density, 20 uA
xm2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm1

* folding sinks
xm3 foldp vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2.5 uA/um, 30 uA
xm4 foldn vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xm3
xm5 foldp vctrl avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb share, 10 uA at vctrl = vbn
xm6 foldn vctrl avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm5

* nmos cascodes
xm7 outp vcn foldp avss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ vcn replica current per square, long for gain
xm8 outn vcn foldn avss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xm7

* pmos cascodes
xm9 outp vcp loadp avdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ vcp replica current per square, l=1 for gain
xm10 outn vcp loadn avdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xm9

* pmos loads
xm11 loadp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.5 uA/um, 20 uA
xm12 loadn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xm11

* wire loads
cwtail tail avss 10f
cwfoldp foldp avss 5f
cwfoldn foldn avss 5f
cwloadp loadp avss 5f
cwloadn loadn avss 5f
cwoutp outp avss 10f
cwoutn outn avss 10f
.ends ota2
