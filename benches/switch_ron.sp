integrator switch on-resistance over the signal range
.option num_threads=1

.param wtg1n=10 wtg1p=20 wtg2n=3 wtg2p=6 wn1=10 wn2=3

vdvdd dvdd 0 {dvdd}
vavdd avdd 0 {vdd}

* Each switch sits between the swept level and a copy 1 mV lower, so Ron = 1 mV / I.
vtg tg 0 0.9
vn nl 0 0.45

* int1 transmission gate
vtg1 tg tg1 0
vtg1d tg tg1b 1m
xtg1n tg1 dvdd tg1b 0 sky130_fd_pr__nfet_01v8_lvt w={wtg1n} l=0.15 ad={0.29*wtg1n} as={0.29*wtg1n} pd={2*wtg1n+0.58} ps={2*wtg1n+0.58}
xtg1p tg1 0 tg1b avdd sky130_fd_pr__pfet_01v8_lvt w={wtg1p} l=0.35 ad={0.29*wtg1p} as={0.29*wtg1p} pd={2*wtg1p+0.58} ps={2*wtg1p+0.58}

* int2 transmission gate
vtg2 tg tg2 0
vtg2d tg tg2b 1m
xtg2n tg2 dvdd tg2b 0 sky130_fd_pr__nfet_01v8_lvt w={wtg2n} l=0.15 ad={0.29*wtg2n} as={0.29*wtg2n} pd={2*wtg2n+0.58} ps={2*wtg2n+0.58}
xtg2p tg2 0 tg2b avdd sky130_fd_pr__pfet_01v8_lvt w={wtg2p} l=0.35 ad={0.29*wtg2p} as={0.29*wtg2p} pd={2*wtg2p+0.58} ps={2*wtg2p+0.58}

* nmos switches at vcmi
vn1 nl n1 0
vn1d nl n1b 1m
xn1 n1 dvdd n1b 0 sky130_fd_pr__nfet_01v8_lvt w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*wn1+0.58} ps={2*wn1+0.58}
vn2 nl n2 0
vn2d nl n2b 1m
xn2 n2 dvdd n2b 0 sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*wn2+0.58} ps={2*wn2+0.58}

.control
dc vtg 0.5 1.3 0.01
let rtg1 = 1m / i(vtg1)
let rtg2 = 1m / i(vtg2)
let ron_tg1_max_ohm = vecmax(rtg1)
let ron_tg2_max_ohm = vecmax(rtg2)
let peak = vecmax(rtg1) eq rtg1
let ron_tg1_at_v = vecmax(v(tg) * peak)
echo "ron_tg1_max_ohm = $&ron_tg1_max_ohm"
echo "ron_tg1_at_v = $&ron_tg1_at_v"
echo "ron_tg2_max_ohm = $&ron_tg2_max_ohm"

dc vn 0.3 0.6 0.01
let ron_n1_max_ohm = vecmax(1m / i(vn1))
let ron_n2_max_ohm = vecmax(1m / i(vn2))
echo "ron_n1_max_ohm = $&ron_n1_max_ohm"
echo "ron_n2_max_ohm = $&ron_n2_max_ohm"
.endc
.end
