.subckt quant inp inn pc rstn y yb bs dvdd dvss

xsa inp inn pc outp outn dvdd dvss strongarm
xsr outn outp q qb dvdd dvss srlatch

* dff clock, rises as pc falls
xmpcn pcb pc dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpcp pcb pc dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xff q pcb rstn y yb dvdd dvss dff

* bitstream buffer, 20 ff plus one gate
xmb1n bsi y dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1p bsi y dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2n bs bsi dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2p bs bsi dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwy y dvss 10f
cwyb yb dvss 10f
cwbs bs dvss 10f
cwpcb pcb dvss 2f
.ends quant
