* hemistep idle bench: channel disabled, clock running, stops arriving
.include ../cells/hs_channel.spice
.include spad.spice
.include $ROOT/build/logic/hs_logic_cells.spice

* supplies
Vdda vdda 0 PWL(0 0 1n {vdd})
Vddb vddb 0 PWL(0 0 1n {vdd})

* clock running, EN held low, an avalanche every 20 ns
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vddb 0 sg13g2_buf_4
Ven en_src 0 0
Xenbuf en en_src vddb 0 sg13g2_buf_1
Vgate gate 0 PULSE(0 1 3.3n 50p 50p 1n 20n)
Xspad gate stop vddb 0 spad_front

* device under test
Xdut clk en stop ckg rstb y busy sen last vdda 0 hs_channel

* synthesized logic on vdda, held in reset by RSTB, with Vlogic as an ammeter for its share
Vlogic vdda vddl 0
Xbckg ckg_l ckg vddl 0 sg13g2_buf_4
Xbrst rstb_l rstb vddl 0 sg13g2_buf_1
Xby y_l y vddl 0 sg13g2_buf_1
Xbbusy busy_l busy vddl 0 sg13g2_buf_1
Xlogic ckg_l rstb_l y_l busy_l sen_l last_l done rv raw0 raw1 raw2 code0 code1 code2 code3 code4 code5 code6
+ code7 vddl 0 hs_logic_cells
Xbsen sen sen_l vdda 0 sg13g2_buf_1
Xblast last last_l vdda 0 sg13g2_buf_1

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

.save i(vdda) i(vlogic)
.tran 20p 60n 0 20p
.meas tran idd_avg avg i(vdda) from=40n to=60n
.meas tran idd_ua param='-idd_avg*1e6'
.meas tran logic_avg avg i(vlogic) from=40n to=60n
.meas tran idd_logic_ua param='logic_avg*1e6'
