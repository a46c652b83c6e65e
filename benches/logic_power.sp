* hemistep logic power bench, one logic run of the channel command bench
* The run deck written by hemistep.channel adds the models, the cells, the synthesized netlist and
* the sources ckg_src, rstb_src, y_src and busy_src, which replay one channel run, and fills in
* $TSTOP and the folder that wrdata writes to.

* supplies, vddl measured
Vddl vddl 0 PWL(0 0 1n {vdd})
Vddo vddo 0 PWL(0 0 1n {vdd})

* channel signals through kit buffers on the measured supply
* CKG stands for the logic's clock root, so it takes the smallest kit buffer whose edges at
* the netlist's clock pins stay under 150 ps (buf_1: 145 ps rising, 107 ps falling, 10 to 90 %, tt).
Xbckg ckg ckg_src vddl 0 sg13g2_buf_1
Xbrst rstb rstb_src vddl 0 sg13g2_buf_1
Xby y y_src vddl 0 sg13g2_buf_1
Xbbusy busy busy_src vddl 0 sg13g2_buf_1

* device under test
Xlogic ckg rstb y busy sen last done rv raw0 raw1 raw2 code0 code1 code2 code3 code4 code5 code6 code7
+ vddl 0 hs_logic_cells

* output loads
Xld0 ld0 sen vddo 0 sg13g2_inv_1
Xld1 ld1 last vddo 0 sg13g2_inv_1
Xld2 ld2 done vddo 0 sg13g2_inv_1
Xld3 ld3 rv vddo 0 sg13g2_inv_1
Xld4 ld4 raw0 vddo 0 sg13g2_inv_1
Xld5 ld5 raw1 vddo 0 sg13g2_inv_1
Xld6 ld6 raw2 vddo 0 sg13g2_inv_1
Xld7 ld7 code0 vddo 0 sg13g2_inv_1
Xld8 ld8 code1 vddo 0 sg13g2_inv_1
Xld9 ld9 code2 vddo 0 sg13g2_inv_1
Xld10 ld10 code3 vddo 0 sg13g2_inv_1
Xld11 ld11 code4 vddo 0 sg13g2_inv_1
Xld12 ld12 code5 vddo 0 sg13g2_inv_1
Xld13 ld13 code6 vddo 0 sg13g2_inv_1
Xld14 ld14 code7 vddo 0 sg13g2_inv_1

.save v(sen) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vddl)
.tran 20p $TSTOP 0 50p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata $RUN/logic.txt v(sen) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vddl)
.endc
