* hemistep idle bench: channel disabled, clock running, stops arriving
.include ../cells/hs_channel.spice
.include spad.spice
.include $ROOT/build/logic/hs_logic_routed.spice

* supplies
* The logic's supply is up from the operating point on, with the channel's outputs at 0 V, so the
* logic starts in reset at its settled leakage while the channel ramps.
Vdda vdda 0 PWL(0 0 1n {vdd})
Vddl vddl 0 {vdd}
Vddb vddb 0 PWL(0 0 1n {vdd})

* clock running, EN held low, an avalanche every 20 ns
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vddb 0 sg13g2_buf_4
Ven en_src 0 0
Xenbuf en en_src vddb 0 sg13g2_buf_1
Vgate gate 0 PULSE(0 1 3.3n 50p 50p 1n 20n)
Xspad gate stop vddb 0 spad_front

* channel and routed logic, wired as on the chip
Xdut clk en stop ckg rstb y busy sen last vdda 0 hs_channel
Xlogic ckg rstb y busy sen last done rv raw0 raw1 raw2 code0 code1 code2 code3 code4 code5 code6 code7
+ vddl 0 hs_logic_cells

* output loads
Xld1 ld1 done vddb 0 sg13g2_inv_1
Xld2 ld2 rv vddb 0 sg13g2_inv_1
Xld3 ld3 raw0 vddb 0 sg13g2_inv_1
Xld4 ld4 raw1 vddb 0 sg13g2_inv_1
Xld5 ld5 raw2 vddb 0 sg13g2_inv_1
Xld6 ld6 code0 vddb 0 sg13g2_inv_1
Xld7 ld7 code1 vddb 0 sg13g2_inv_1
Xld8 ld8 code2 vddb 0 sg13g2_inv_1
Xld9 ld9 code3 vddb 0 sg13g2_inv_1
Xld10 ld10 code4 vddb 0 sg13g2_inv_1
Xld11 ld11 code5 vddb 0 sg13g2_inv_1
Xld12 ld12 code6 vddb 0 sg13g2_inv_1
Xld13 ld13 code7 vddb 0 sg13g2_inv_1

* TSPC nodes start at mid-rail, as after a long stop of the clock
.ic v(xdut.xsy.xfall.a)={vdd/2} v(xdut.xsy.xfall.b)={vdd/2} v(xdut.xsy.xfall.qb)={vdd/2}
.ic v(xdut.xsy.xrise.a)={vdd/2} v(xdut.xsy.xrise.b)={vdd/2} v(xdut.xsy.xrise.qb)={vdd/2}
.ic v(xdut.xrx.xen.a)={vdd/2} v(xdut.xrx.xen.b)={vdd/2} v(xdut.xrx.xen.qb)={vdd/2}
.ic v(xdut.xrx.xrst.a)={vdd/2} v(xdut.xrx.xrst.b)={vdd/2} v(xdut.xrx.xrst.qb)={vdd/2}

* The lines' power-up fronts pulse BUSY until about 30 ns at ff and 105 C, which disturbs the
* logic's leakage. The currents are therefore averaged over 60 to 80 ns and 40 to 60 ns, each
* four clock periods and one stop, and the two totals must agree to show that they had settled.
.save i(vdda) i(vddl)
* KLU, as in the channel bench, for about an eighth less CPU time
.options klu
.tran 20p 80n 0 20p
.meas tran channel_avg avg i(vdda) from=60n to=80n
.meas tran logic_avg avg i(vddl) from=60n to=80n
.meas tran channel_early avg i(vdda) from=40n to=60n
.meas tran logic_early avg i(vddl) from=40n to=60n
.meas tran idd_channel_ua param='-channel_avg*1e6'
.meas tran idd_logic_ua param='-logic_avg*1e6'
.meas tran idd_ua param='-(channel_avg+logic_avg)*1e6'
.meas tran idd_drift_pct param='100*abs((channel_avg+logic_avg)/(channel_early+logic_early)-1)'
