clkgen_tran: two-phase clock generator with modulator line loads
.option num_threads=1
.param tclk=488.28125n

* the digital supply follows avdd at every corner
vdvdd dvdd 0 {vdd}

* clock and reset, 50 ohm sources
vclk clks 0 pulse(0 {dvdd} 2n 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vrstn rstns 0 pwl(0 0 {tclk} 0 {tclk+1n} {dvdd})
rrstn rstns rstn 50

* y changes just after p1 falls, as from the quantizer, and holds for two cycles in three
vy ys 0 pulse(0 {dvdd} {tclk/2+3.5n} 1n 1n {tclk-1n} {3*tclk})
ry ys y 50
vyb ybs 0 pulse({dvdd} 0 {tclk/2+3.5n} 1n 1n {tclk-1n} {3*tclk})
ryb ybs yb 50

xdut clk rstn y yb p1 p1b p1d p1db p2 p2b p2d p2db pc dp dpb dn dnb rst rstb dvdd dvss clkgen
vdvss dvss 0 0

* line loads: nmos gate lines 150 ff, pmos gate lines 250 ff
cp1 p1 dvss 150f
cp1b p1b dvss 250f
cp1d p1d dvss 150f
cp1db p1db dvss 250f
cp2 p2 dvss 150f
cp2b p2b dvss 250f
cp2d p2d dvss 20f
cp2db p2db dvss 20f
cpc pc dvss 50f
cdp dp dvss 150f
cdpb dpb dvss 250f
cdn dn dvss 150f
cdnb dnb dvss 250f
crst rst dvss 100f
crstb rstb dvss 100f

.control
save p1 p2 p1d p2d dp dn pc dvdd
tran 50p 3.0u 0 50p
let vh = 0.5*v(dvdd)[0]

* gaps and lags over cycles 2 to 5, preset to 0 because a failed meas keeps the old value
let gap = 1
let lag = 1
let lagmax = 0
let k = 2
while k le 5
  let g12 = 0
  let g21 = 0
  let l1 = 0
  let l2 = 0
  meas tran g12 trig v(p1) val=$&vh fall=$&k targ v(p2) val=$&vh rise=$&k
  meas tran g21 trig v(p2) val=$&vh fall=$&k targ v(p1) val=$&vh rise=$&k
  meas tran l1 trig v(p1) val=$&vh fall=$&k targ v(p1d) val=$&vh fall=$&k
  meas tran l2 trig v(p2) val=$&vh fall=$&k targ v(p2d) val=$&vh fall=$&k
  if g12 lt gap
    let gap = g12
  end
  if g21 lt gap
    let gap = g21
  end
  if l1 lt lag
    let lag = l1
  end
  if l2 lt lag
    let lag = l2
  end
  if l1 gt lagmax
    let lagmax = l1
  end
  if l2 gt lagmax
    let lagmax = l2
  end
  let k = k + 1
end
let nonoverlap_ns = gap*1e9
let lag_ns = lag*1e9
let lag_max_ns = lagmax*1e9

* dp and dn high together
let both = (v(dp) gt vh) * (v(dn) gt vh)
let n = length(both)
let up = both[1,n-1] * (1 - both[0,n-2])
let glitches = mean(up)*(n-1) + both[0]

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "lag_ns = $&lag_ns"
echo "lag_max_ns = $&lag_max_ns"
echo "glitches = $&glitches"
.endc
.end
