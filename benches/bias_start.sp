bias generator start-up after a supply ramp
.option num_threads=1

* supplies ramp 0 to vdd in 10 us
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
rdvdd dvdd 0 1meg
vblk avdd avddb 0

* The reference is modelled as a 10 uA mirror that runs out of compliance near avdd.
* An ideal source would drive ibias far above the supply while the loop is still off.
bibias avdd ibs i=10u*tanh(max(v(avdd,ibs),0)/0.05)
vibias ibs ibias 0
xdut ibias vbp vcp vcn vbn vcmi avddb 0 bias

* sink at 2.5 uA/um with its cascode
xsink nsk vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkc nskd vcn nsk 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsink avdd nskd 0

* source at 0.5 uA/um with its cascode
xsrc psr vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrcc psrd vcp psr avdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vsrc psrd 0 0

* input device on vcmi with its tail
xtail tl vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin ind vcmi tl avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vin ind 0 0

.save i(vibias) i(vsink) i(vsrc) i(vin) i(vblk) v(vbp) v(vcp) v(vcn) v(vbn) v(vcmi)
.save v(avdd) v(nsk) v(psr) v(tl)
.save @m.xdut.xms.msky130_fd_pr__nfet_01v8[id] @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]
.tran 10n 40u 0 20n

.control
run

* settling of each current
let start_us = 0
foreach name vibias vsink vsrc vin vblk
  let cur = i($name)
  let final = cur[length(cur) - 1]
  let outside = abs(cur - final) gt 0.02 * abs(final)
  let last = vecmax(time * outside) * 1e6
  echo "settle_$name = $&last"
  if last > start_us
    let start_us = last
  end
end

meas tran istart find @m.xdut.xms.msky130_fd_pr__nfet_01v8[id] at=40u
meas tran vbn_v find v(vbn) at=40u
meas tran vcn_v find v(vcn) at=40u
meas tran vbp_v find v(vbp) at=40u
meas tran vcp_v find v(vcp) at=40u
meas tran vcmi_v find v(vcmi) at=40u
meas tran iblk_a find i(vblk) at=40u
let startup_ua = istart * 1e6
let bias_ua = iblk_a * 1e6

echo "start_us = $&start_us"
echo "startup_ua = $&startup_ua"
echo "bias_ua = $&bias_ua"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
echo "vcmi_v = $&vcmi_v"

* headroom of the loads at the end
let sink_vds = v(nsk) - @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let source_vds = v(avdd) - v(psr) - @m.xsrc.msky130_fd_pr__pfet_01v8[vdsat]
let tail_vds = v(avdd) - v(tl) - @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]
meas tran sink_end find sink_vds at=40u
meas tran source_end find source_vds at=40u
meas tran tail_end find tail_vds at=40u
let sink_mv = sink_end * 1e3
let source_mv = source_end * 1e3
let tail_mv = tail_end * 1e3
echo "sink_mv = $&sink_mv"
echo "source_mv = $&source_mv"
echo "tail_mv = $&tail_mv"
.endc
.end
