.subckt ota2 inp inn outp outn vctrl vbp vcp vcn vbn avdd avss
* nf is each device's drawn finger count: the kit's models follow the finger width and count,
* and with one wide finger the drawn int2's common mode sat 30 mV above the schematic's

* tail
xm0a tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4 $ 0.5 uA/um, 20 uA
xm0b tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4 $ second half of the 40 uA tail

* input pair
* bulk tied to the tail node so that the pair keeps its threshold at the low input common mode
xm1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=4 $ vcmi replica density, 20 uA
xm2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=4 $ matches xm1

* folding sinks
* l=4 as the vbn reference, so the cmfb share stays near vctrl = vbn over the corners.
* The cmfb share carries a third of the sink current, because the output common mode moves by
* the mismatch current over the share's gm: at 8 of 40 uA it sat 28 mV from vcm at the worst of
* 30 seeds. Share and sinks use one finger width (6.73 um) and so one model bin.
xm3 foldp vbn avss avss sky130_fd_pr__nfet_01v8 w=26.92 l=4 ad=7.807 as=7.807 pd=54.42 ps=54.42 nf=4 $ 27 uA at tt
xm4 foldn vbn avss avss sky130_fd_pr__nfet_01v8 w=26.92 l=4 ad=7.807 as=7.807 pd=54.42 ps=54.42 nf=4 $ matches xm3
xm5 foldp vctrl avss avss sky130_fd_pr__nfet_01v8 w=13.46 l=4 ad=3.903 as=3.903 pd=27.5 ps=27.5 nf=2 $ cmfb share, 13 uA at vctrl = vbn
xm6 foldn vctrl avss avss sky130_fd_pr__nfet_01v8 w=13.46 l=4 ad=3.903 as=3.903 pd=27.5 ps=27.5 nf=2 $ matches xm5

* nmos cascodes
xm7 outp vcn foldp avss sky130_fd_pr__nfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=4 $ 2/3 of the vcn replica's current per um, as in ota1
xm8 outn vcn foldn avss sky130_fd_pr__nfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=4 $ matches xm7

* pmos cascodes
xm9 outp vcp loadp avdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=8 $ vcp replica current per square, l=1 for gain
xm10 outn vcp loadn avdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=8 $ matches xm9

* pmos loads
xm11 loadp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4 $ 0.5 uA/um, 20 uA
xm12 loadn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4 $ matches xm11

.ends ota2
