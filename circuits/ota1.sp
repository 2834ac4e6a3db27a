.subckt ota1 inp inn outp outn vctrl vbp vcp vcn vbn avdd avss

* tail
xm0a tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 nf=8 $ 0.5 uA/um, 50 uA
xm0b tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 nf=8 $ second half of the 100 uA tail

* input pair
* bulk tied to the tail node so that the pair keeps its threshold at the low input common mode
xm1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=16 $ 0.6 uA/um; l=1 halves its conductance at the folding nodes, for gain at the range edges
xm2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=16 $ matches xm1

* folding sinks
* They set the 1/f noise of the amplifier, so they are long, and the vbn reference is l=4 as
* well so that they mirror it over the corners. With the drawn fingers (the nf of each device
* sets the kit's model bin) w/l = 18.6 leaves the cmfb share its 25 uA with vctrl within 5 mV
* of vbn, so the output common mode sits at vcm.
xm3 foldp vbn avss avss sky130_fd_pr__nfet_01v8 w=74.4 l=4 ad=21.58 as=21.58 pd=149.4 ps=149.4 nf=8 $ 78 uA at tt
xm4 foldn vbn avss avss sky130_fd_pr__nfet_01v8 w=74.4 l=4 ad=21.58 as=21.58 pd=149.4 ps=149.4 nf=8 $ matches xm3
xm5 foldp vctrl avss avss sky130_fd_pr__nfet_01v8 w=23 l=4 ad=6.67 as=6.67 pd=46.58 ps=46.58 nf=2 $ cmfb share, 25 uA at vctrl = vbn
xm6 foldn vctrl avss avss sky130_fd_pr__nfet_01v8 w=23 l=4 ad=6.67 as=6.67 pd=46.58 ps=46.58 nf=2 $ matches xm5

* nmos cascodes
xm7 outp vcn foldp avss sky130_fd_pr__nfet_01v8 w=90 l=1.5 ad=26.1 as=26.1 pd=180.6 ps=180.6 nf=12 $ 2/3 of the vcn replica's current per um, lifting the folding nodes for the sinks
xm8 outn vcn foldn avss sky130_fd_pr__nfet_01v8 w=90 l=1.5 ad=26.1 as=26.1 pd=180.6 ps=180.6 nf=12 $ matches xm7

* pmos cascodes
xm9 outp vcp loadp avdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 nf=16 $ the vcp replica's current per um, l=1 for gain
xm10 outn vcp loadn avdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 nf=16 $ matches xm9

* pmos loads
xm11 loadp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 nf=8 $ 0.5 uA/um, 50 uA
xm12 loadn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 nf=8 $ matches xm11
.ends ota1
