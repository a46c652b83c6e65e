* hemistep logic power bench, one logic run of the channel command bench
* The run deck written by hemistep.channel adds the models, the cells, the logic's netlist and
* the sources ckg, rstb, y and busy, which replay one channel run at the logic's pins, and fills
* in the run's length and the folder that wrdata writes to.

* supplies, vddl measured
Vddl vddl 0 PWL(0 0 1n {vdd})
Vddo vddo 0 PWL(0 0 1n {vdd})

* device under test
* Its inputs are the channel's own waveforms, edges and all, taken where the channel run loaded
* them with the logic's pins, so the charge of those pins and their wiring is counted there.
Xlogic ckg rstb y busy sen last done rv raw0 raw1 raw2 code0 code1 code2 code3 code4 code5 code6 code7
+ vddl 0 hs_logic_cells

* loads off the measured supply
* SEN and LAST each drive one nand2 input in the pulse former, the other input high while armed.
Xlsen lsen sen vddo vddo 0 sg13g2_nand2_1
Xllast llast last vddo vddo 0 sg13g2_nand2_1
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
* KLU, as in the channel run
.options klu
.tran 20p $TSTOP 0 50p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata $RUN/logic.txt v(sen) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vddl)
.endc
