* hemistep clocked_energy bench, clock receiver, synchronizer and pulse former without the doublers

.include ../cells/hs_clock_rx.spice
.include ../cells/hs_pulse_former.spice
.include ../cells/hs_sync.spice
.include $ROOT/build/logic/hs_logic_routed.spice

* supplies
* Each block under test has its own zero-volt source off the main supply, so the kit cells
* that stand in for the sources, the doublers and the logic are not measured.
Vvdd vdd 0 PWL(0 0 1n {vdd})
Vrx vdd vdd_rx 0
Vsy vdd vdd_sy 0
Vpf vdd vdd_pf 0

* reference clock, rising edges at 1 ns + k 5 ns
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vdd 0 sg13g2_buf_4

* enabled from 11.3 ns to 256.3 ns
Ven en_src 0 PWL(0 0 11.3n 0 11.35n {vdd} 256.3n {vdd} 256.35n 0)
Xenbuf en en_src vdd 0 sg13g2_buf_1

* one stop at phase 0.3, then two while disabled
Vstop stop_src 0 PWL(0 0 77.5n 0 77.55n {vdd} 78.5n {vdd} 78.55n 0
+ 271.5n 0 271.55n {vdd} 272.5n {vdd} 272.55n 0 291.5n 0 291.55n {vdd} 292.5n {vdd} 292.55n 0)
Xstopbuf stop stop_src vdd 0 sg13g2_buf_1

* SEN and LAST as the logic drives them
* SEN falls with DONE one period after the ninth edge of Y, rises two periods later, and falls
* again with RSTB once EN is low. LAST is high from one period after the seventh edge of Y.
Vsen sen_src 0 PWL(0 0 26.2n 0 26.25n {vdd} 236.2n {vdd} 236.25n 0 246.2n 0 246.25n {vdd}
+ 258.7n {vdd} 258.75n 0)
Xsenbuf sen sen_src vdd 0 sg13g2_buf_1
Vlast last_src 0 PWL(0 0 201.2n 0 201.25n {vdd} 236.2n {vdd} 236.25n 0)
Xlastbuf last last_src vdd 0 sg13g2_buf_1

* doubler outputs for that stop
* Each TA pulse is twice the residue, and each TB pulse twice the width of TA and not R, after
* 0.6 ns of doubler delay. X then toggles about 0.25 ns after each fall of TB, at least 0.6 ns
* from a falling CKG edge, and the eight cycles count 3 4 4 4 4 4 4 3 periods. The ninth
* residue is not doubled.
Vta ta_src 0 PWL(0 0
+ 78.350n 0 78.400n {vdd} 85.350n {vdd} 85.400n 0
+ 90.900n 0 90.950n {vdd} 102.800n {vdd} 102.850n 0
+ 110.800n 0 110.850n {vdd} 122.900n {vdd} 122.950n 0
+ 131.000n 0 131.050n {vdd} 142.700n {vdd} 142.750n 0
+ 150.600n 0 150.650n {vdd} 163.100n {vdd} 163.150n 0
+ 171.400n 0 171.450n {vdd} 182.300n {vdd} 182.350n 0
+ 189.800n 0 189.850n {vdd} 203.900n {vdd} 203.950n 0
+ 213.000n 0 213.050n {vdd} 220.700n {vdd} 220.750n 0)
Vtb tb_src 0 PWL(0 0
+ 81.850n 0 81.900n {vdd} 90.050n {vdd} 90.100n 0
+ 96.850n 0 96.900n {vdd} 109.950n {vdd} 110.000n 0
+ 116.850n 0 116.900n {vdd} 130.150n {vdd} 130.200n 0
+ 136.850n 0 136.900n {vdd} 149.750n {vdd} 149.800n 0
+ 156.850n 0 156.900n {vdd} 170.550n {vdd} 170.600n 0
+ 176.850n 0 176.900n {vdd} 188.950n {vdd} 189.000n 0
+ 196.850n 0 196.900n {vdd} 212.150n {vdd} 212.200n 0
+ 216.850n 0 216.900n {vdd} 225.750n {vdd} 225.800n 0)
Xtabuf ta ta_src vdd 0 sg13g2_buf_1
Xtbbuf tb tb_src vdd 0 sg13g2_buf_1

* blocks under test, CKG through a zero-volt source that reads the charge of its load
Xrx clk en ckg rstb vdd_rx 0 hs_clock_rx
Vckg ckg ckg_load 0
Xpf stop sen last rstb ckg_load y ta tb x r ain bin sclr busy vdd_pf 0 hs_pulse_former
Xsy x ckg_load sclr y vdd_sy 0 hs_sync

* loads: doubler inputs, the routed logic's pins as in the channel bench, and wire
Cain ain 0 2f
Cbin bin 0 2f
Xpins ckg_load rstb y busy vdd 0 hs_logic_pins
Cx x 0 4f
Cr r 0 4f
Cy y 0 6f

.control
set num_threads=1

* CKG load and edges, on a fine time step over the first enabled periods
save v(vdd) v(ckg) i(vckg)
tran 5p 41.1n 0 5p
meas tran vsup find v(vdd) at=41n
meas tran qckg integ i(vckg) from=35.6n to=38.1n
let ckg_load_ff = qckg / vsup * 1e15
let lo = vsup * 0.1
let hi = vsup * 0.9
meas tran ckg_rise trig v(ckg) val=$&lo rise=1 td=35n targ v(ckg) val=$&hi rise=1 td=35n
meas tran ckg_fall trig v(ckg) val=$&hi fall=1 td=35n targ v(ckg) val=$&lo fall=1 td=35n
let ckg_rise_ps = ckg_rise * 1e12
let ckg_fall_ps = ckg_fall * 1e12
echo "ckg_load_ff = $&ckg_load_ff"
echo "ckg_rise_ps = $&ckg_rise_ps"
echo "ckg_fall_ps = $&ckg_fall_ps"
destroy all

save v(vdd) v(y) v(ain) v(rstb) i(vrx) i(vsy) i(vpf)
tran 50p 316.1n
meas tran vsup find v(vdd) at=316n
let half = vsup / 2

* RSTB high while enabled and low after
meas tran rstb_on find v(rstb) at=31n
meas tran rstb_off find v(rstb) at=266n
echo "rstb_on_v = $&rstb_on"
echo "rstb_off_v = $&rstb_off"

* armed, eight whole periods with SEN high and no stop
meas tran arx integ i(vrx) from=31.1n to=71.1n
meas tran asy integ i(vsy) from=31.1n to=71.1n
meas tran apf integ i(vpf) from=31.1n to=71.1n
let armed_rx_fj = arx * vsup * 1e15 / 8
let armed_sync_fj = asy * vsup * 1e15 / 8
let armed_pf_fj = apf * vsup * 1e15 / 8
let armed_fj = armed_rx_fj + armed_sync_fj + armed_pf_fj
echo "armed_rx_fj = $&armed_rx_fj"
echo "armed_sync_fj = $&armed_sync_fj"
echo "armed_pf_fj = $&armed_pf_fj"
echo "armed_fj = $&armed_fj"

* converting, from the stop to the rise of DONE
let periods = (236.1e-9 - 77.5e-9) / 5e-9
meas tran crx integ i(vrx) from=77.5n to=236.1n
meas tran csy integ i(vsy) from=77.5n to=236.1n
meas tran cpf integ i(vpf) from=77.5n to=236.1n
let convert_rx_pj = crx * vsup * 1e12
let convert_sync_pj = csy * vsup * 1e12
let convert_pf_pj = cpf * vsup * 1e12
let convert_pj = convert_rx_pj + convert_sync_pj + convert_pf_pj
let convert_fj = convert_pj * 1e3 / periods
echo "convert_periods = $&periods"
echo "convert_rx_pj = $&convert_rx_pj"
echo "convert_sync_pj = $&convert_sync_pj"
echo "convert_pf_pj = $&convert_pf_pj"
echo "convert_pj = $&convert_pj"
echo "convert_fj = $&convert_fj"

* edges of Y and pulses of AIN
* Ten edges of Y are expected, the nine of the conversion and the clear with SEN, and eight
* pulses of AIN, because the ninth residue is held back.
let last = length(time) - 1
let y_high = v(y) gt half
let y_edges = mean(abs(y_high[1,last] - y_high[0,last - 1])) * last
let ain_high = v(ain) gt half
let ain_pulses = mean(abs(ain_high[1,last] - ain_high[0,last - 1])) * last / 2
echo "y_edges = $&y_edges"
echo "ain_pulses = $&ain_pulses"

* disabled with CLK running, and the charge that a stop draws then
meas tran drx avg i(vrx) from=266.1n to=316.1n
meas tran dsy avg i(vsy) from=266.1n to=316.1n
meas tran dpf avg i(vpf) from=266.1n to=316.1n
let disabled_na = (drx + dsy + dpf) * 1e9
echo "disabled_na = $&disabled_na"
meas tran qstop integ i(vpf) from=271.1n to=276.1n
meas tran qquiet integ i(vpf) from=281.1n to=286.1n
let stop_disabled_fc = (qstop - qquiet) * 1e15
echo "stop_disabled_fc = $&stop_disabled_fc"
.endc
