.subckt ota1 inp inn outp outn vctrl vbp vcp vcn vbn avdd avss

* tail
xm0a tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 0.5 uA/um, 50 uA
xm0b tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ second half of the 100 uA tail

* input pair
* bulk tied to the tail node so that the pair keeps its threshold at the low input common mode
xm1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 0.6 uA/um, moderate inversion for gm above the sinks'
xm2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xm1

* folding sinks
* They set the 1/f noise of the amplifier, so they are long. At the vbn of the l=1 reference
* an l=4 device carries about 1.7 times the current per square. w/l = 18.6 is 8% above 75 uA at
* tt, which centres the vctrl that the cmfb needs about vbn over the corners.
xm3 foldp vbn avss avss sky130_fd_pr__nfet_01v8 w=74.4 l=4 ad=21.58 as=21.58 pd=149.38 ps=149.38 $ 81 uA at tt
xm4 foldn vbn avss avss sky130_fd_pr__nfet_01v8 w=74.4 l=4 ad=21.58 as=21.58 pd=149.38 ps=149.38 $ matches xm3
xm5 foldp vctrl avss avss sky130_fd_pr__nfet_01v8 w=23 l=4 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ cmfb share, 25 uA at vctrl = vbn
xm6 foldn vctrl avss avss sky130_fd_pr__nfet_01v8 w=23 l=4 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ matches xm5

* nmos cascodes
xm7 outp vcn foldp avss sky130_fd_pr__nfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ vcn replica current per square, long for gain
xm8 outn vcn foldn avss sky130_fd_pr__nfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches xm7

* pmos cascodes
xm9 outp vcp loadp avdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ vcp replica current per square, l=1 for gain
xm10 outn vcp loadn avdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ matches xm9

* pmos loads
xm11 loadp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 0.5 uA/um, 50 uA
xm12 loadn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches xm11
.ends ota1
