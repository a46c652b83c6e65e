* hemistep channel bench, one run of the channel command bench
* The run deck written by hemistep.channel adds the models, the cells, the EN and avalanche
* sources (ven, vgate) and the parameter tstop, and fills in the run's length, its tail after DONE
* and the folder that wrdata writes to.
.include ../cells/hs_channel.spice
.include spad.spice
.include $ROOT/build/logic/hs_logic_routed.spice

* supplies
Vdda vdda 0 PWL(0 0 1n {vdd})
Vddb vddb 0 PWL(0 0 1n {vdd})

* reference clock through a clock buffer
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vddb 0 sg13g2_buf_4
Xenbuf en en_src vddb 0 sg13g2_buf_1

* stop from the SPAD front end
Xspad gate stop vddb 0 spad_front

* device under test
Xdut clk en stop ckg rstb y busy sen last vdda 0 hs_channel

* logic boundary
* The logic's routed input pins and wiring load the channel's nets, and the bridges read those nets
* directly. SEN and LAST reach the channel through buffers off vdda, because the logic's run on
* transistors counts its own output drivers.
Xpins ckg rstb y busy vddb 0 hs_logic_pins
* The first node of a d_cosim vector is its most significant bit.
Ain [busy y rstb ckg] [dbusy dy drstb dckg] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

Alogic [dbusy dy drstb dckg] [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 draw2 draw1 draw0 drv ddone dlast dsen] hs_logic
.model hs_logic d_cosim(simulation="$ROOT/build/logic/hs_logic.so" delay=1p)

Aout [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 draw2 draw1 draw0 drv ddone dlast dsen]
+ [code7 code6 code5 code4 code3 code2 code1 code0 raw2 raw1 raw0 rv done last_l sen_l] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p)
Xbsen sen sen_l vddb 0 sg13g2_buf_1
Xblast last last_l vddb 0 sg13g2_buf_1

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

.save v(clk) v(en) v(stop) v(ckg) v(rstb) v(y) v(busy) v(sen) v(done) v(rv) v(raw0) v(raw1) v(raw2)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdda)
* A 100 ps step cap moved a code by at most 1 LSB on three stops, as much as moving EN by 20 ns
* does, and saves about a sixth of the CPU time against 50 ps.
* KLU takes the same time points as the default solver in about a tenth less CPU time.
.options klu
.tran 20p {tstop} 0 100p uic

* The run ends TAIL periods after DONE (hemistep.channel.run_end), which covers the re-arm, the armed
* periods after it and the start of any conversion that follows with no stop.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(done) > 0.5
run
let halted = time[length(time) - 1]
if halted lt $TSTOP
  delete all
  let finish = halted + $TAIL
  stop when time > $&finish
  resume
end
wrdata $RUN/channel.txt v(clk) v(en) v(stop) v(ckg) v(rstb) v(y) v(busy) v(sen) v(done) v(rv) v(raw0) v(raw1) v(raw2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdda)
.endc
