* doubler: output against input width, 24 widths and one 12 ns span pulse

.include ../cells/hs_doubler.spice

* supply ramp, the doubler on a source of its own for its energy
VDD vdd 0 pwl(0 0 1n {vdd})
VSS vss 0 0
Vdut vdd_dut vdd 0

* stimulus
* Widths are 2.5 ns + 5 ns * frac(k * 0.618034), k = 1 to 24, so that their phases
* modulo 2 tau are spread at every corner. The last pulse is 12 ns long for the span.
VSTIM stim 0 pwl(
+ 0.0000n 0
+ 24.0000n 0
+ 24.0500n {vdd}
+ 29.5902n {vdd}
+ 29.6402n 0
+ 37.2894n 0
+ 37.3394n {vdd}
+ 40.9697n {vdd}
+ 41.0197n 0
+ 46.5681n 0
+ 46.6181n {vdd}
+ 53.3386n {vdd}
+ 53.3886n 0
+ 62.3361n 0
+ 62.3861n {vdd}
+ 67.1968n {vdd}
+ 67.2468n 0
+ 74.0936n 0
+ 74.1436n {vdd}
+ 77.0444n {vdd}
+ 77.0944n 0
+ 81.8404n 0
+ 81.8904n {vdd}
+ 87.8814n {vdd}
+ 87.9314n 0
+ 96.0765n 0
+ 96.1265n {vdd}
+ 100.2077n {vdd}
+ 100.2577n 0
+ 106.3020n 0
+ 106.3520n {vdd}
+ 113.5234n {vdd}
+ 113.5734n 0
+ 123.0168n 0
+ 123.0668n {vdd}
+ 128.3284n {vdd}
+ 128.3784n 0
+ 135.7211n 0
+ 135.7711n {vdd}
+ 139.1228n {vdd}
+ 139.1728n 0
+ 144.4146n 0
+ 144.4646n {vdd}
+ 150.9065n {vdd}
+ 150.9565n 0
+ 159.5976n 0
+ 159.6476n {vdd}
+ 164.1796n {vdd}
+ 164.2296n 0
+ 170.7698n 0
+ 170.8198n {vdd}
+ 173.4420n {vdd}
+ 173.4920n 0
+ 177.9315n 0
+ 177.9815n {vdd}
+ 183.6939n {vdd}
+ 183.7439n 0
+ 191.5825n 0
+ 191.6325n {vdd}
+ 195.4350n {vdd}
+ 195.4850n 0
+ 201.2228n 0
+ 201.2728n {vdd}
+ 208.1655n {vdd}
+ 208.2155n 0
+ 217.3525n 0
+ 217.4025n {vdd}
+ 222.3854n {vdd}
+ 222.4354n 0
+ 229.4716n 0
+ 229.5216n {vdd}
+ 232.5947n {vdd}
+ 232.6447n 0
+ 237.5800n 0
+ 237.6300n {vdd}
+ 243.7933n {vdd}
+ 243.8433n 0
+ 252.1778n 0
+ 252.2278n {vdd}
+ 256.4812n {vdd}
+ 256.5312n 0
+ 262.7649n 0
+ 262.8149n {vdd}
+ 270.1585n {vdd}
+ 270.2085n 0
+ 279.8414n 0
+ 279.8914n {vdd}
+ 285.3252n {vdd}
+ 285.3752n 0
+ 292.9073n 0
+ 292.9573n {vdd}
+ 296.4812n {vdd}
+ 296.5312n 0
+ 301.9625n 0
+ 302.0125n {vdd}
+ 308.6266n {vdd}
+ 308.6766n 0
+ 317.5071n 0
+ 317.5571n {vdd}
+ 329.5071n {vdd}
+ 329.5571n 0
+ )
XSRC1 stim_b stim vdd vss sg13g2_buf_1
XSRC2 in stim_b vdd vdd vss sg13g2_and2_1

* doubler
XDUT in out vdd_dut vss hs_doubler

* load, one inverter and one gate input
XLOAD1 out_b out vdd vss sg13g2_inv_1
XLOAD2 out_c out vdd vdd vss sg13g2_and2_1

* wire, estimate
CIN in vss 3f
COUT out vss 5f

.control
set num_threads=1
save v(vdd) v(in) v(out) v(xdut.far) i(vdut)
tran 50p 343.6n
meas tran vsup find v(vdd) at=20n
let half = vsup / 2

* widths, delays from IN to OUT, and the doubler's energy from each rising input edge to the next
* A measure that fails keeps its old value, so each is cleared first and checked.
let k = 1
while k le 24
  let win = 0
  let wout = 0
  let delay = 0
  let tstart = 0
  let tnext = 0
  meas tran win trig v(in) val=$&half rise=$&k td=23n targ v(in) val=$&half fall=$&k td=23n
  meas tran wout trig v(out) val=$&half rise=$&k td=23n targ v(out) val=$&half fall=$&k td=23n
  meas tran delay trig v(in) val=$&half rise=$&k td=23n targ v(out) val=$&half rise=$&k td=23n
  meas tran tstart when v(in)=$&half rise=$&k td=23n
  let knext = k + 1
  meas tran tnext when v(in)=$&half rise=$&knext td=23n
  if win le 0 or wout le 0 or delay le 0 or tnext le tstart
    echo "error: pulse $&k was not measured"
  end
  let opening = tstart - 0.5n
  let closing = tnext - 0.5n
  meas tran charge integ i(vdut) from=$&opening to=$&closing
  let energy = -charge * vsup * 1e12
  echo "win$&k = $&win"
  echo "wout$&k = $&wout"
  echo "delay$&k = $&delay"
  echo "energy$&k = $&energy"
  let k = k + 1
end

* span, only where the 12 ns pulse reaches the far end (the fast corner)
let farthest = vecmax(v(xdut.far) * (time gt 300n))
if farthest gt half
  meas tran span_s trig v(in) val=$&half rise=25 td=23n targ v(xdut.far) val=$&half rise=1 td=300n
  let span_ns = span_s * 1e9
  echo "span_ns = $&span_ns"
end
.endc
