* hemistep sync bench, X stepped across the falling CKG edge

.include ../cells/hs_sync.spice
.include $ROOT/build/logic/hs_logic_routed.spice

.param dx=0 xfall=20n

* supply ramp
Vvdd vdd 0 PWL(0 0 0.5n {vdd})
Vvss vss 0 0

* clock, falling edge under test at 3.5 ns
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xckbuf ckg clk_src vdd vss sg13g2_buf_4
Cckg ckg vss 25f $ the channel's other CKG pins and wire, estimate

* clear until 2 ns
Vclr clr_src 0 PWL(0 0 0.5n {vdd} 2n {vdd} 2.05n 0)
Xclrbuf clr clr_src vdd vss sg13g2_buf_1

* X rises dx ps after the falling clock edge at the source, and falls at xfall
Vx x_src 0 PWL(0 0 {3.5n+dx*1p} 0 {3.55n+dx*1p} {vdd} {xfall} {vdd} {xfall+50p} 0)
Xxbuf x x_src vdd vss sg13g2_buf_1

Xdut x ckg clr y vdd vss hs_sync

* loads on CKG and Y, the routed logic's pins and the residue XOR
Xpins ckg vss y vss vdd vss hs_logic_pins
Xyxor r y x vdd vss sg13g2_xor2_1
Cx x vss 3f $ wire, estimate
Cy y vss 5f $ wire, estimate
Cr r vss 5f $ wire, estimate

.control
set num_threads=1
save v(vdd) v(ckg) v(y) v(xdut.mid)

* clock-to-output of both stages with X well ahead of the edges, Y rising and then falling
alterparam dx = -400
alterparam xfall = 8.1n
reset
tran 20p 12n
meas tran vsup find v(vdd) at=11.9n
let half = vsup / 2
meas tran tcq_fall trig v(ckg) val=$&half fall=1 targ v(xdut.mid) val=$&half rise=1 td=3n
meas tran tcq_rise trig v(ckg) val=$&half rise=2 targ v(y) val=$&half rise=1
meas tran tcq_y_fall trig v(ckg) val=$&half rise=3 targ v(y) val=$&half fall=1
let tcq_fall_ps = tcq_fall * 1e12
let tcq_rise_ps = tcq_rise * 1e12
let tcq_y_fall_ps = tcq_y_fall * 1e12
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_y_fall_ps = $&tcq_y_fall_ps"
setplot const
destroy all
alterparam xfall = 20n

* switch-over point, by bisection on whole picoseconds
* Loop state lives in the const plot, because destroy drops each run's plot.
let lo = -200
let hi = 200
let count = 0
while count lt 12
  if hi - lo le 1
    break
  end
  let trial = floor((lo + hi) / 2)
  alterparam dx = $&trial
  reset
  tran 20p 7n
  meas tran vsup find v(vdd) at=6.9n
  meas tran yend find v(y) at=6.9n
  let captured = yend gt vsup / 2
  set captured = "$&captured"
  setplot const
  destroy all
  if $captured
    let lo = trial
  else
    let hi = trial
  end
  let count = count + 1
end
echo "switch-over between dx = $&lo and $&hi ps"

* sweep +-15 ps around it
* Settling is judged at the first stage's output, which the rising-edge stage samples half a
* period after the edge. Y itself only moves at that rising edge, so it is timed from there.
* The slowest settling comes at the last captured step and Y's latest 9 to 15 ps before it at
* every corner, and a later X leaves the first stage at its rail, so 15 ps either side is enough.
let worst = 0
let worst_y = 0
let step = -15
while step le 15
  let d = lo + step
  alterparam dx = $&d
  reset
  tran 20p 7n
  meas tran vsup find v(vdd) at=6.9n
  let half = vsup / 2
  meas tran tf when v(ckg)=$&half fall=1
  meas tran tr when v(ckg)=$&half rise=2
  let band_mid = (v(xdut.mid) gt 0.1 * vsup) * (v(xdut.mid) lt 0.9 * vsup) * (time gt tf) * (time lt tr)
  let band_y = (v(y) gt 0.1 * vsup) * (v(y) lt 0.9 * vsup) * (time gt tr)
  let ps_mid = (vecmax(band_mid * time) - tf) * 1e12
  let ps_y = (vecmax(band_y * time) - tr) * 1e12

* a node that never leaves its rail counts as settled at the edge
  if ps_mid lt 0
    let ps_mid = 0
  end
  if ps_y lt 0
    let ps_y = 0
  end
  set ps_mid = "$&ps_mid"
  set ps_y = "$&ps_y"
  setplot const
  destroy all
  echo "dx $&d ps, mid settles in $ps_mid ps, Y in $ps_y ps after the rising edge"
  if $ps_mid gt worst
    let worst = $ps_mid
  end
  if $ps_y gt worst_y
    let worst_y = $ps_y
  end
  let step = step + 1
end

echo "settle_ps = $&worst"
echo "y_settle_ps = $&worst_y"
.endc
