ota1_ac: integrator 1 loop gain in each phase, differential and common mode

.option num_threads=1
* more newton steps before gmin stepping, which loses the bias start-up at ss_cold
.option itl1=500

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iibias avdd ibias 10u
xbias ibias vbp vcp vcn vbn vcmi avdd 0 bias
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 50
vvrefp vrefpsrc 0 1.2
rvrefp vrefpsrc vrefp 50
vvrefn vrefnsrc 0 0.6
rvrefn vrefnsrc vrefn 50
rinp vcm inp 1k
rinn vcm inn 1k

* injection
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180
vinjc injc 0 dc 0 ac 0

* The loops are rebuilt from ota1 and cmfb1 with the switch and capacitor sizes of int1,
* because vctrl is internal to int1 and sits on capacitors alone, so int1 has no operating
* point with static gates and neither loop can be opened from outside. Each phase gets its
* own copy so that one operating point serves all of them.
* Each loop is broken through 1 TH with the signal injected through 1 F. A replica ota loads
* the return nodes. The ideal servo only sets the dc point that the sc cmfb settles to, and
* its inductor cuts it off for ac. The virtual grounds are held at vcmi the same way.

* sampling phase
vp1_1 p1_1 0 {dvdd}
vp1b_1 p1b_1 0 0
vp2_1 p2_1 0 0
vp2b_1 p2b_1 0 {dvdd}
vrst_1 rst_1 0 0
vrstb_1 rstb_1 0 {dvdd}
xota_1 ainp_1 ainn_1 outp_1 outn_1 vctrlo_1 vbp vcp vcn vbn avdd 0 ota1
xcmfb_1 outp_1 outn_1 vctrlr_1 vcm vbn p1_1 p1b_1 p2_1 p2b_1 avdd 0 cmfb1
xmipn_1 sp_1 p1_1 inp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmipp_1 sp_1 p1b_1 inp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdp1n_1 sp_1 0 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdp1p_1 sp_1 dvdd vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdp2n_1 sp_1 p2_1 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdp2p_1 sp_1 p2b_1 vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcsp1_1 sp_1 gp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp2_1 sp_1 gp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp3_1 sp_1 gp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp4_1 sp_1 gp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcsp_1 sp_1 0 100f
xmcp_1 gp_1 p1_1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvp_1 gp_1 p2_1 vgp_1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcip1_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip2_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip3_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip4_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip5_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip6_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip7_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip8_1 outp_1 vgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcip_1 outp_1 0 200f
xmrp_1 vgp_1 rst_1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwvgp_1 vgp_1 0 10f
cwgp_1 gp_1 0 10f
cwsp_1 sp_1 0 20f
cwoutp_1 outp_1 0 20f
xmlpn_1 lsp_1 p1_1 outp_1 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlpp_1 lsp_1 p1b_1 outp_1 avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclp_1 lsp_1 lgp_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwlp_1 lsp_1 0 25f
xmlcp_1 lgp_1 p1_1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rlgp_1 lgp_1 0 1g
xminn_1 sn_1 p1_1 inn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminp_1 sn_1 p1b_1 inn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdn1n_1 sn_1 0 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn1p_1 sn_1 dvdd vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdn2n_1 sn_1 p2_1 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn2p_1 sn_1 p2b_1 vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcsn1_1 sn_1 gn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn2_1 sn_1 gn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn3_1 sn_1 gn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn4_1 sn_1 gn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcsn_1 sn_1 0 100f
xmcn_1 gn_1 p1_1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvn_1 gn_1 p2_1 vgn_1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcin1_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin3_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin4_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin5_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin6_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin7_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin8_1 outn_1 vgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcin_1 outn_1 0 200f
xmrn_1 vgn_1 rst_1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwvgn_1 vgn_1 0 10f
cwgn_1 gn_1 0 10f
cwsn_1 sn_1 0 20f
cwoutn_1 outn_1 0 20f
xmlnn_1 lsn_1 p1_1 outn_1 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlnp_1 lsn_1 p1b_1 outn_1 avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcln_1 lsn_1 lgn_1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwln_1 lsn_1 0 25f
xmlcn_1 lgn_1 p1_1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rlgn_1 lgn_1 0 1g
xmron_1 outp_1 rst_1 outn_1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrop_1 outp_1 rstb_1 outn_1 avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
lbrkp_1 vgn_1 ainp_1 1t
lbrkn_1 vgp_1 ainn_1 1t
cinjp_1 ainp_1 injp 1
cinjn_1 ainn_1 injn 1
lholdp_1 vgp_1 vcmi 1t
lholdn_1 vgn_1 vcmi 1t
xrep_1 vgn_1 vgp_1 repp_1 repn_1 vctrlr_1 vbp vcp vcn vbn avdd 0 ota1
rrepp_1 repp_1 vcm 10k
rrepn_1 repn_1 vcm 10k
lbrkc_1 vctrlr_1 vctrlo_1 1t
cinjc_1 vctrlo_1 injc 1
bserv_1 serv_1 0 v = v(vbn) + 0.4*tanh(25*((v(outp_1)+v(outn_1))/2 - v(vcm)))
lserv_1 vctrlr_1 serv_1 1t
.nodeset v(outp_1)=0.9 v(outn_1)=0.9 v(vctrlr_1)=0.7 v(repp_1)=0.9 v(repn_1)=0.9

* integrating phase
vp1_2 p1_2 0 0
vp1b_2 p1b_2 0 {dvdd}
vp2_2 p2_2 0 {dvdd}
vp2b_2 p2b_2 0 0
vrst_2 rst_2 0 0
vrstb_2 rstb_2 0 {dvdd}
xota_2 ainp_2 ainn_2 outp_2 outn_2 vctrlo_2 vbp vcp vcn vbn avdd 0 ota1
xcmfb_2 outp_2 outn_2 vctrlr_2 vcm vbn p1_2 p1b_2 p2_2 p2b_2 avdd 0 cmfb1
xmipn_2 sp_2 p1_2 inp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmipp_2 sp_2 p1b_2 inp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdp1n_2 sp_2 0 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdp1p_2 sp_2 dvdd vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdp2n_2 sp_2 p2_2 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdp2p_2 sp_2 p2b_2 vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcsp1_2 sp_2 gp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp2_2 sp_2 gp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp3_2 sp_2 gp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp4_2 sp_2 gp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcsp_2 sp_2 0 100f
xmcp_2 gp_2 p1_2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvp_2 gp_2 p2_2 vgp_2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcip1_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip2_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip3_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip4_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip5_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip6_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip7_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip8_2 outp_2 vgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcip_2 outp_2 0 200f
xmrp_2 vgp_2 rst_2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwvgp_2 vgp_2 0 10f
cwgp_2 gp_2 0 10f
cwsp_2 sp_2 0 20f
cwoutp_2 outp_2 0 20f
xmlpn_2 lsp_2 p1_2 outp_2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlpp_2 lsp_2 p1b_2 outp_2 avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclp_2 lsp_2 lgp_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwlp_2 lsp_2 0 25f
xmlcp_2 lgp_2 p1_2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rlgp_2 lgp_2 0 1g
xminn_2 sn_2 p1_2 inn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminp_2 sn_2 p1b_2 inn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdn1n_2 sn_2 0 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn1p_2 sn_2 dvdd vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdn2n_2 sn_2 p2_2 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn2p_2 sn_2 p2b_2 vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcsn1_2 sn_2 gn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn2_2 sn_2 gn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn3_2 sn_2 gn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn4_2 sn_2 gn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcsn_2 sn_2 0 100f
xmcn_2 gn_2 p1_2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvn_2 gn_2 p2_2 vgn_2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcin1_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin3_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin4_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin5_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin6_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin7_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin8_2 outn_2 vgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcin_2 outn_2 0 200f
xmrn_2 vgn_2 rst_2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwvgn_2 vgn_2 0 10f
cwgn_2 gn_2 0 10f
cwsn_2 sn_2 0 20f
cwoutn_2 outn_2 0 20f
xmlnn_2 lsn_2 p1_2 outn_2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlnp_2 lsn_2 p1b_2 outn_2 avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcln_2 lsn_2 lgn_2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwln_2 lsn_2 0 25f
xmlcn_2 lgn_2 p1_2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rlgn_2 lgn_2 0 1g
xmron_2 outp_2 rst_2 outn_2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrop_2 outp_2 rstb_2 outn_2 avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
lbrkp_2 vgn_2 ainp_2 1t
lbrkn_2 vgp_2 ainn_2 1t
cinjp_2 ainp_2 injp 1
cinjn_2 ainn_2 injn 1
lholdp_2 vgp_2 vcmi 1t
lholdn_2 vgn_2 vcmi 1t
xrep_2 vgn_2 vgp_2 repp_2 repn_2 vctrlr_2 vbp vcp vcn vbn avdd 0 ota1
rrepp_2 repp_2 vcm 10k
rrepn_2 repn_2 vcm 10k
lbrkc_2 vctrlr_2 vctrlo_2 1t
cinjc_2 vctrlo_2 injc 1
bserv_2 serv_2 0 v = v(vbn) + 0.4*tanh(25*((v(outp_2)+v(outn_2))/2 - v(vcm)))
lserv_2 vctrlr_2 serv_2 1t
.nodeset v(outp_2)=0.9 v(outn_2)=0.9 v(vctrlr_2)=0.7 v(repp_2)=0.9 v(repn_2)=0.9

* reset phase
vp1_3 p1_3 0 0
vp1b_3 p1b_3 0 {dvdd}
vp2_3 p2_3 0 {dvdd}
vp2b_3 p2b_3 0 0
vrst_3 rst_3 0 {dvdd}
vrstb_3 rstb_3 0 0
xota_3 ainp_3 ainn_3 outp_3 outn_3 vctrlo_3 vbp vcp vcn vbn avdd 0 ota1
xcmfb_3 outp_3 outn_3 vctrlr_3 vcm vbn p1_3 p1b_3 p2_3 p2b_3 avdd 0 cmfb1
xmipn_3 sp_3 p1_3 inp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmipp_3 sp_3 p1b_3 inp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdp1n_3 sp_3 0 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdp1p_3 sp_3 dvdd vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdp2n_3 sp_3 p2_3 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdp2p_3 sp_3 p2b_3 vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcsp1_3 sp_3 gp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp2_3 sp_3 gp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp3_3 sp_3 gp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp4_3 sp_3 gp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcsp_3 sp_3 0 100f
xmcp_3 gp_3 p1_3 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvp_3 gp_3 p2_3 vgp_3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcip1_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip2_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip3_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip4_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip5_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip6_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip7_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip8_3 outp_3 vgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcip_3 outp_3 0 200f
xmrp_3 vgp_3 rst_3 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwvgp_3 vgp_3 0 10f
cwgp_3 gp_3 0 10f
cwsp_3 sp_3 0 20f
cwoutp_3 outp_3 0 20f
xmlpn_3 lsp_3 p1_3 outp_3 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlpp_3 lsp_3 p1b_3 outp_3 avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclp_3 lsp_3 lgp_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwlp_3 lsp_3 0 25f
xmlcp_3 lgp_3 p1_3 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rlgp_3 lgp_3 0 1g
xminn_3 sn_3 p1_3 inn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminp_3 sn_3 p1b_3 inn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdn1n_3 sn_3 0 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn1p_3 sn_3 dvdd vrefn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdn2n_3 sn_3 p2_3 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn2p_3 sn_3 p2b_3 vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcsn1_3 sn_3 gn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn2_3 sn_3 gn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn3_3 sn_3 gn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn4_3 sn_3 gn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcsn_3 sn_3 0 100f
xmcn_3 gn_3 p1_3 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvn_3 gn_3 p2_3 vgn_3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcin1_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin3_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin4_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin5_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin6_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin7_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin8_3 outn_3 vgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwcin_3 outn_3 0 200f
xmrn_3 vgn_3 rst_3 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwvgn_3 vgn_3 0 10f
cwgn_3 gn_3 0 10f
cwsn_3 sn_3 0 20f
cwoutn_3 outn_3 0 20f
xmlnn_3 lsn_3 p1_3 outn_3 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlnp_3 lsn_3 p1b_3 outn_3 avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcln_3 lsn_3 lgn_3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwln_3 lsn_3 0 25f
xmlcn_3 lgn_3 p1_3 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rlgn_3 lgn_3 0 1g
xmron_3 outp_3 rst_3 outn_3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrop_3 outp_3 rstb_3 outn_3 avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
lbrkp_3 vgn_3 ainp_3 1t
lbrkn_3 vgp_3 ainn_3 1t
cinjp_3 ainp_3 injp 1
cinjn_3 ainn_3 injn 1
lholdp_3 vgp_3 vcmi 1t
lholdn_3 vgn_3 vcmi 1t
xrep_3 vgn_3 vgp_3 repp_3 repn_3 vctrlr_3 vbp vcp vcn vbn avdd 0 ota1
rrepp_3 repp_3 vcm 10k
rrepn_3 repn_3 vcm 10k
lbrkc_3 vctrlr_3 vctrlo_3 1t
cinjc_3 vctrlo_3 injc 1
bserv_3 serv_3 0 v = v(vbn) + 0.4*tanh(25*((v(outp_3)+v(outn_3))/2 - v(vcm)))
lserv_3 vctrlr_3 serv_3 1t
.nodeset v(outp_3)=0.9 v(outn_3)=0.9 v(vctrlr_3)=0.7 v(repp_3)=0.9 v(repn_3)=0.9

.control
op
let headroom = 10
let margin = abs(@m.xota_2.xm0a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_2.xm0a.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm0b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_2.xm0b.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_2.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_2.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_2.xm3.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_2.xm4.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_2.xm5.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_2.xm6.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_2.xm7.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_2.xm8.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_2.xm9.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_2.xm10.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_2.xm11.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xota_2.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_2.xm12.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let headroom_mv = 1000*headroom
let vctrl_v = v(vctrlo_2)
let outcm_v = (v(outp_2)+v(outn_2))/2
let vbn_v = v(vbn)
let vcmi_v = v(vcmi)
print headroom_mv vctrl_v outcm_v vbn_v vcmi_v

* differential
ac dec 20 1 10g
let gain_db = db((v(outp_2)-v(outn_2))/(v(ainp_2)-v(ainn_2)))[0]
let loop = -(v(vgn_1)-v(vgp_1))/(v(ainp_1)-v(ainn_1))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
if loop_db[0] > 0
  meas ac fu when loop_db=0 fall=1
  meas ac phu find loop_ph at=fu
  let pm = 180 + phu - 360*ceil(phu/360)
else
  let fu = 0
  let pm = 180
end
let pm_dm_1 = pm
let fu_dm_1 = fu
let loop = -(v(vgn_2)-v(vgp_2))/(v(ainp_2)-v(ainn_2))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
if loop_db[0] > 0
  meas ac fu when loop_db=0 fall=1
  meas ac phu find loop_ph at=fu
  let pm = 180 + phu - 360*ceil(phu/360)
else
  let fu = 0
  let pm = 180
end
let pm_dm_2 = pm
let fu_dm_2 = fu
let loop = -(v(vgn_3)-v(vgp_3))/(v(ainp_3)-v(ainn_3))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
if loop_db[0] > 0
  meas ac fu when loop_db=0 fall=1
  meas ac phu find loop_ph at=fu
  let pm = 180 + phu - 360*ceil(phu/360)
else
  let fu = 0
  let pm = 180
end
let pm_dm_3 = pm
let fu_dm_3 = fu
let ugf_mhz = fu_dm_2/1e6
let ugf_p1_mhz = fu_dm_1/1e6
let pm_dm_deg = min(pm_dm_1, pm_dm_2)
let pm_reset_deg = pm_dm_3
print gain_db pm_dm_deg pm_reset_deg ugf_mhz ugf_p1_mhz pm_dm_1 pm_dm_2

* common mode
alter vinjp acmag = 0
alter vinjn acmag = 0
alter vinjc acmag = 1
ac dec 20 1 10g
let loop = -v(vctrlr_1)/v(vctrlo_1)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
if loop_db[0] > 0
  meas ac fu when loop_db=0 fall=1
  meas ac phu find loop_ph at=fu
  let pm = 180 + phu - 360*ceil(phu/360)
else
  let fu = 0
  let pm = 180
end
let pm_cm_1 = pm
let fu_cm_1 = fu
let loop = -v(vctrlr_2)/v(vctrlo_2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
if loop_db[0] > 0
  meas ac fu when loop_db=0 fall=1
  meas ac phu find loop_ph at=fu
  let pm = 180 + phu - 360*ceil(phu/360)
else
  let fu = 0
  let pm = 180
end
let pm_cm_2 = pm
let fu_cm_2 = fu
let loop = -v(vctrlr_3)/v(vctrlo_3)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
if loop_db[0] > 0
  meas ac fu when loop_db=0 fall=1
  meas ac phu find loop_ph at=fu
  let pm = 180 + phu - 360*ceil(phu/360)
else
  let fu = 0
  let pm = 180
end
let pm_cm_3 = pm
let fu_cm_3 = fu
let pm_cm_deg = min(pm_cm_1, pm_cm_2)
print pm_cm_deg pm_cm_1 pm_cm_2 pm_cm_3
.endc
.end
