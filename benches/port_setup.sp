* hemistep port_setup bench, latest SEN and LAST at the pulse former

.include ../cells/hs_clock_rx.spice
.include ../cells/hs_pulse_former.spice
.include ../cells/hs_sync.spice
.include $ROOT/build/logic/hs_logic_routed.spice

.csparam supply={vdd}

* The delay from STOP to X read 56 ps long at the default trtol of 7 against a run with a 10 ps
* step, and 5 ps long at trtol = 1, which costs less than a 20 ps step.
.option trtol=1

Vvdd vdd 0 PWL(0 0 1n {vdd})

* clock and enable as in the channel bench
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vdd 0 sg13g2_buf_4
Ven en_src 0 PWL(0 0 2n 0 2.05n {vdd})
Xenbuf en en_src vdd 0 sg13g2_buf_1

* stop through the SPAD comparator's two kit inverters
* A source stands in for the anode, because the avalanche model switches on a threshold and
* moved STOP by about 20 ps from run to run with the time points.
Vanode anode 0 PWL(0 0 1n 0)
Xcomp1 stopb anode vdd 0 sg13g2_inv_1
Xcomp2 stop stopb vdd 0 sg13g2_inv_2

* SEN and LAST through the logic's output buffers
Vsen sen_src 0 PWL(0 0 1n 0)
Xsenbuf sen sen_src vdd 0 sg13g2_buf_1
Vlast last_src 0 PWL(0 0 1n 0)
Xlastbuf last last_src vdd 0 sg13g2_buf_1

* doubler outputs
Vta ta_src 0 PWL(0 0 1n 0)
Vtb tb_src 0 PWL(0 0 1n 0)
Xtabuf ta ta_src vdd 0 sg13g2_buf_2
Xtbbuf tb tb_src vdd 0 sg13g2_buf_2

* blocks under test
Xrx clk en ckg rstb vdd 0 hs_clock_rx
Xpf stop sen last rstb ckg y ta tb x r ain bin sclr busy vdd 0 hs_pulse_former
Xsy x ckg sclr y vdd 0 hs_sync

* doubler input stages on AIN and BIN
XNA ain_load ain 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPA ain_load ain vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB bin_load bin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPB bin_load bin vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* routed logic pins and the channel's wire estimates
Xpins ckg rstb y busy vdd 0 hs_logic_pins
Cx x 0 4f
Cr r 0 4f
Cta ta 0 6f
Ctb tb 0 6f
Cy y 0 6f

.control
set num_threads=1
save v(ckg) v(stop) v(sen) v(last) v(tb) v(x) v(y) v(ain)
let half = supply / 2

* The sources are set by alter between runs, which needs no reset. CKG falls about 0.2 ns after
* the clock source, whose falling edges are at 3.5 ns + k 5 ns.

* LAST
* The pulse former counts no edges, so its second edge of Y leaves it as the eighth does, with the
* accept and toggle stages set and X and Y low. SEN rises after RSTB, the stop comes 0.4 ns
* before the falling edge near 8.7 ns, a residue of about 3 ns is doubled, and Y falls at about
* 21.3 ns. TB then falls 4 ns after that edge, 1 ns sooner than a residue of half a period
* doubled, and the first run below sets that time.
alter @vsen[pwl] = [ 0 0 6.5e-9 0 6.55e-9 $&supply ]
alter @vanode[pwl] = [ 0 0 7.8e-9 0 7.85e-9 $&supply 1e-6 $&supply ]
alter @vta[pwl] = [ 0 0 8.9e-9 0 8.95e-9 $&supply 14.3e-9 $&supply 14.35e-9 0 18.2e-9 0 18.25e-9 $&supply 23.3e-9 $&supply 23.35e-9 0 ]
let tb_fall = 25.3e-9
alter @vtb[pwl] = [ 0 0 11.9e-9 0 11.95e-9 $&supply 17.3e-9 $&supply 17.35e-9 0 21.9e-9 0 21.95e-9 $&supply $&tb_fall $&supply 25.35e-9 0 ]
alter @vlast[pwl] = [ 0 0 21e-9 0 21.05e-9 $&supply ]
tran 100p 25.8n
meas tran y_fall when v(y)=$&half fall=1
meas tran tb_end when v(tb)=$&half fall=1 td=$&y_fall
let error = tb_end - y_fall - 4e-9
set error = "$&error"
setplot const
destroy all
let tb_fall = tb_fall - ($error)
let tb_end = tb_fall + 50e-12
alter @vtb[pwl] = [ 0 0 11.9e-9 0 11.95e-9 $&supply 17.3e-9 $&supply 17.35e-9 0 21.9e-9 0 21.95e-9 $&supply $&tb_fall $&supply $&tb_end 0 ]

* LAST is stepped in ps from the clock source's falling edge at 23.5 ns.
* held: AIN stays under half the supply from 0.5 ns after the second fall of Y to the end
let lo = -2500
let hi = 2500
let passed = 0
let failed = 0
let best = 0
let count = 0
while count lt 10
  let trial = floor((lo + hi) / 2)
  let start = 23.5e-9 + trial * 1e-12
  let rise = start + 50e-12
  alter @vlast[pwl] = [ 0 0 $&start 0 $&rise $&supply ]
  tran 100p 27n
  meas tran y_fall when v(y)=$&half fall=1
  meas tran edge when v(ckg)=$&half fall=1 td=$&y_fall
  meas tran last_rise when v(last)=$&half rise=1
  meas tran tb_end when v(tb)=$&half fall=1 td=$&y_fall
  let window = time gt (y_fall + 0.5e-9)
  let held = vecmax(v(ain) * window) lt half
  let arrival = (last_rise - edge) * 1e9
  let tb_after = (tb_end - y_fall) * 1e9
  set held = "$&held"
  set arrival = "$&arrival"
  set tb_after = "$&tb_after"
  setplot const
  destroy all
  echo "LAST at $arrival ns, held $held, TB fell $tb_after ns after Y"
  if $held
    let lo = trial
    let best = $arrival
    let passed = 1
  else
    let hi = trial
    let failed = 1
  end
  let count = count + 1
end
echo "tb_after_y_ns = $tb_after"
if passed * failed
  echo "last_latest_ns = $&best"
else
  echo "LAST not bracketed between -2.5 and 2.5 ns, held $&passed and failed $&failed"
end

* SEN
* SEN is stepped about the falling edge near 8.7 ns, and STOP rises 50 ps after that edge, set
* by the first run below. The run ends 1 ns after the rising edge that should move Y.
alter @vlast[pwl] = [ 0 0 1e-6 0 ]
alter @vtb[pwl] = [ 0 0 1e-6 0 ]
alter @vta[pwl] = [ 0 0 10e-9 0 10.05e-9 $&supply ]
alter @vsen[pwl] = [ 0 0 6.5e-9 0 6.55e-9 $&supply ]
let anode_start = 8.6e-9
let anode_rise = anode_start + 50e-12
alter @vanode[pwl] = [ 0 0 $&anode_start 0 $&anode_rise $&supply 1e-6 $&supply ]
tran 100p 9.5n
meas tran edge when v(ckg)=$&half fall=1 td=8n
meas tran stop_rise when v(stop)=$&half rise=1
let error = stop_rise - edge - 50e-12
set error = "$&error"
setplot const
destroy all
let anode_start = anode_start - ($error)
let anode_rise = anode_start + 50e-12
alter @vanode[pwl] = [ 0 0 $&anode_start 0 $&anode_rise $&supply 1e-6 $&supply ]

* Run 0 has SEN at the earliest step and gives the delay from STOP to X that the others must keep.
* pass: X, Y, AIN low until the stop, then each rises once, X within 20 ps of run 0, Y within 1 ns after the second rising CKG edge
let lo = -2000
let hi = 2500
let passed = 0
let failed = 0
let best = 0
let reference = 0
let count = 0
while count lt 11
  let trial = floor((lo + hi) / 2)
  if count eq 0
    let trial = lo
  end
  let start = 8.5e-9 + trial * 1e-12
  let rise = start + 50e-12
  alter @vsen[pwl] = [ 0 0 $&start 0 $&rise $&supply ]
  set reference = "$&reference"
  tran 100p 17.2n
  meas tran edge when v(ckg)=$&half fall=1 td=8n
  meas tran stop_rise when v(stop)=$&half rise=1
  meas tran sen_rise when v(sen)=$&half rise=1
  meas tran clock_rise when v(ckg)=$&half rise=2 td=$&edge
  let arrival = (sen_rise - edge) * 1e9
  let stop_after = (stop_rise - edge) * 1e12

* edges counted on the time points, X timed once it is known to rise
  let last = length(time) - 1
  let early = (time gt 5e-9) * (time lt stop_rise)
  let quiet = (vecmax(v(x) * early) lt half) * (vecmax(v(y) * early) lt half)
  let quiet = quiet * (vecmax(v(ain) * early) lt half)
  let later = time[1,last] gt stop_rise
  let x_high = v(x) gt half
  let y_high = v(y) gt half
  let ain_high = v(ain) gt half
  let x_up = (x_high[1,last] - x_high[0,last - 1]) gt 0
  let y_up = (y_high[1,last] - y_high[0,last - 1]) gt 0
  let ain_up = (ain_high[1,last] - ain_high[0,last - 1]) gt 0
  let x_rises = floor(mean(x_up * later) * last + 0.5)
  let y_rises = floor(mean(y_up * later) * last + 0.5)
  let ain_rises = floor(mean(ain_up * later) * last + 0.5)
  let y_late = vecmin(y_up * time[1,last] + (1 - y_up)) - clock_rise
  let pass = quiet * (x_rises eq 1) * (y_rises eq 1) * (ain_rises eq 1)
  let pass = pass * (y_late gt 0) * (y_late lt 1e-9)
  let x_delay = 0
  if x_rises eq 1
    meas tran x_rise when v(x)=$&half rise=1
    let x_delay = (x_rise - stop_rise) * 1e12
  end
  if count gt 0
    let pass = pass * ((x_delay - $reference) lt 20)
  end
  set pass = "$&pass"
  set arrival = "$&arrival"
  set stop_after = "$&stop_after"
  set x_delay = "$&x_delay"
  setplot const
  destroy all
  echo "SEN at $arrival ns, pass $pass, STOP $stop_after ps after the edge, X $x_delay ps after STOP"
  if count eq 0
    let reference = $x_delay
    echo "stop_after_edge_ps = $stop_after"
    if $pass
      let lo = trial
      let best = $arrival
      let passed = 1
    else
      break
    end
  else
    if $pass
      let lo = trial
      let best = $arrival
      let passed = 1
    else
      let hi = trial
      let failed = 1
    end
  end
  let count = count + 1
end
if passed * failed
  echo "sen_latest_ns = $&best"
else
  echo "SEN not bracketed between -2 and 2.5 ns, passed $&passed and failed $&failed"
end
.endc
