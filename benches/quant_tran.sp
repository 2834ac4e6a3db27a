quant_tran: quantizer decisions at +1 mV and -1 mV, 0.9 V common mode
.option num_threads=1
.param tclk=488.28125n
.param vcm=0.9
.param vin=1m

vdvdd dvdd 0 {dvdd}

.include ../circuits/quant.sp

* strobe inside p1, 50 ohm source
vpc pcs 0 pulse(0 {dvdd} 6n 1n 1n {tclk/2-6n} {tclk})
rpc pcs pc 50

* input sign alternates every cycle and changes in mid p2
vinp inps 0 pulse({vcm+vin/2} {vcm-vin/2} {tclk*0.75} 1n 1n {tclk-1n} {2*tclk})
vinn inns 0 pulse({vcm-vin/2} {vcm+vin/2} {tclk*0.75} 1n 1n {tclk-1n} {2*tclk})
rinp inps inp 50
rinn inns inn 50
cinp inp 0 1p
cinn inn 0 1p

* reset for two cycles, released in p2, then asserted again while y is high
vrstn rstns 0 pwl(0 0 {1.75*tclk} 0 {1.75*tclk+1n} {dvdd} {10.7*tclk} {dvdd} {10.7*tclk+1n} 0)
rrstn rstns rstn 50

xdut inp inn pc rstn y yb bs dvdd 0 quant
cy y 0 20f
cyb yb 0 20f
cbs bs 0 20f

.ic v(xdut.q)=0 v(xdut.qb)={dvdd}

.control
save pc y bs xdut.q dvdd
tran 50p 5.38u 0 50p
let vh = 0.5*v(dvdd)[0]
let vhi = 0.9*v(dvdd)[0]
let vlo = 0.1*v(dvdd)[0]
let tclk = 488.28125e-9

* decision time and wrong decisions, cycles 2 to 9
* each measure is preset to a failing value, because a failed meas keeps the old one
let worst = 0
let errors = 0
let k = 2
while k le 9
  let npc = k + 1
  let tk0 = k*tclk
  let half = floor(k/2)
  let d = 1e-6
  let yk = -1
  if k eq 2*half
    meas tran d trig v(pc) val=$&vh rise=$&npc targ v(xdut.q) val=$&vhi td=$&tk0 rise=1
    let want = 1
  else
    meas tran d trig v(pc) val=$&vh rise=$&npc targ v(xdut.q) val=$&vlo td=$&tk0 fall=1
    let want = 0
  end
  if d gt worst
    let worst = d
  end
  let tk = (k + 0.9)*tclk
  meas tran yk find v(y) at=$&tk
  let got = yk gt vh
  if got ne want
    let errors = errors + 1
  end
  let k = k + 1
end
let decision_ns = worst*1e9

* y held low by rstn after a positive decision, in cycle 0 and cycle 10
let reset_errors = 0
let t0 = 0.9*tclk
meas tran y0 find v(y) at=$&t0
let t1 = 10.9*tclk
meas tran y1 find v(y) at=$&t1
if y0 gt vh
  let reset_errors = reset_errors + 1
end
if y1 gt vh
  let reset_errors = reset_errors + 1
end

echo "decision_ns = $&decision_ns"
echo "errors = $&errors"
echo "reset_errors = $&reset_errors"
.endc
.end
