.subckt ota1 inp inn outp outn vctrl vbp vcp vcn vbn avdd avss

* tail
xm0a tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 nf=8 $ 0.5 uA/um, 50 uA
xm0b tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 nf=8 $ second half of the 100 uA tail

* input pair
* bulk tied to the tail node so that the pair keeps its threshold at the low input common mode
xm1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=16 $ 0.6 uA/um; l=1 halves its conductance at the folding nodes, for gain at the range edges
xm2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=16 $ matches xm1

* folding sinks
* They set the 1/f noise of the amplifier. At l=8 a sink makes a third of the 1/f drain noise of
* an l=4 one at the same current, and at the l=4 reference's vgs it carries 1.10 to 1.13 times the
* current per square over the corners, so w/l = 12.2 and 4.95 leave the cmfb share its current
* with vctrl within a few mV of vbn and the output common mode at vcm.
xm3 foldp vbn avss avss sky130_fd_pr__nfet_01v8 w=97.6 l=8 ad=28.3 as=28.3 pd=195.78 ps=195.78 nf=4 $ 57 uA at tt
xm4 foldn vbn avss avss sky130_fd_pr__nfet_01v8 w=97.6 l=8 ad=28.3 as=28.3 pd=195.78 ps=195.78 nf=4 $ matches xm3
xm5 foldp vctrl avss avss sky130_fd_pr__nfet_01v8 w=39.6 l=8 ad=11.48 as=11.48 pd=79.78 ps=79.78 nf=2 $ cmfb share, 23 uA at vctrl = vbn
xm6 foldn vctrl avss avss sky130_fd_pr__nfet_01v8 w=39.6 l=8 ad=11.48 as=11.48 pd=79.78 ps=79.78 nf=2 $ matches xm5

* nmos cascodes
xm7 outp vcn foldp avss sky130_fd_pr__nfet_01v8 w=90 l=1.5 ad=26.1 as=26.1 pd=180.6 ps=180.6 nf=12 $ 1/3 of the vcn replica's current per um, lifting the folding nodes for the sinks
xm8 outn vcn foldn avss sky130_fd_pr__nfet_01v8 w=90 l=1.5 ad=26.1 as=26.1 pd=180.6 ps=180.6 nf=12 $ matches xm7

* pmos cascodes
xm9 outp vcp loadp avdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 nf=16 $ half the vcp replica's current per um, l=1 for gain
xm10 outn vcp loadn avdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 nf=16 $ matches xm9

* pmos loads
* The cascode branch carries a quarter of the tail, which cuts the loads' and sinks' share of the
* noise.
xm11 loadp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=8 $ 0.5 uA/um, 25 uA
xm12 loadn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=8 $ matches xm11
.ends ota1
