* doubler_mc and doubler_pair: gain of one doubler from a 2.5 ns and a 7.5 ns pulse

.include ../cells/hs_doubler.spice

* supply ramp
VDD vdd 0 pwl(0 0 1n {vdd})
VSS vss 0 0

* stimulus
VSTIM stim 0 pwl(0 0 24n 0 24.05n {vdd} 26.5n {vdd} 26.55n 0 31n 0 31.05n {vdd} 38.5n {vdd} 38.55n 0)
XSRC1 stim_b stim vdd vss sg13g2_buf_1
XSRC2 in stim_b vdd vdd vss sg13g2_and2_1

* doubler
XDUT in out vdd vss hs_doubler

* load, one inverter and one gate input
XLOAD1 out_b out vdd vss sg13g2_inv_1
XLOAD2 out_c out vdd vdd vss sg13g2_and2_1

* wire, estimate
CIN in vss 3f
COUT out vss 5f

* slope between the two pulses
.meas tran win_short trig v(in) val={vdd/2} rise=1 td=23n targ v(in) val={vdd/2} fall=1 td=23n
.meas tran wout_short trig v(out) val={vdd/2} rise=1 td=23n targ v(out) val={vdd/2} fall=1 td=23n
.meas tran win_long trig v(in) val={vdd/2} rise=2 td=23n targ v(in) val={vdd/2} fall=2 td=23n
.meas tran wout_long trig v(out) val={vdd/2} rise=2 td=23n targ v(out) val={vdd/2} fall=2 td=23n
.meas tran gain param='(wout_long-wout_short)/(win_long-win_short)'

.save v(in) v(out)
* The long pulse's output falls 46.7 ns in at ss_cold, the latest of the four corners.
.tran 50p 48n
