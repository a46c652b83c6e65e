* hs_pulse_former, STOP accept, X toggle, residue pulse and doubler inputs

.subckt hs_pulse_former STOP SEN LAST RSTB CKG Y TA TB X R AIN BIN SCLR BUSY VDD VSS

* clears, also the synchronizer's
Xsclr SCLR SEN RSTB VDD VSS sg13g2_nand2_1
Xsenr senr SCLR VDD VSS sg13g2_inv_1
Xtie high VDD VSS sg13g2_tiehi

* accept flip-flop, only the first STOP edge after SEN rises
* STOP reaches its clock only while RSTB is high, so a disabled channel draws nothing on an
* avalanche. RSTB, unlike SEN, stays high across a re-arm, so a STOP held high then makes no
* edge. STOP drives the lower NMOS of the gate, so the node inside stays at VSS.
Xstg stopg RSTB STOP VDD VSS sg13g2_and2_1
Xacc acc acc_n stopg high senr VDD VSS sg13g2_dfrbp_1

* toggle on each TB fall
Xtbn tbn TB VDD VSS sg13g2_inv_1
Xtbt tbt tbt_n tbn tbt_n senr VDD VSS sg13g2_dfrbp_1

* X and the residue pulse
Xx X acc tbt VDD VSS sg13g2_xor2_1
Xr R Y X VDD VSS sg13g2_xor2_1

* cycle-9 hold, set on the first falling CKG edge with LAST high and Y low
* The set pulse is CKG low with LAST high and Y low. LAST and Y only move just after a rising CKG
* edge, while CKG holds the pulse low, so it has no runt. The latch is cleared with SEN.
Xyn yn Y VDD VSS sg13g2_inv_1
Xhen hold_en_n LAST yn VDD VSS sg13g2_nand2_1
Xhset hold_set CKG hold_en_n VDD VSS sg13g2_nor2_1
Xhn hold_n hold_set hold VDD VSS sg13g2_nor2_1
Xhold hold SCLR hold_n VDD VSS sg13g2_nor2_1

* doubler inputs
* SEN, RSTB and HOLD are combined ahead of R's gate, because a two-input AND keeps the
* rise and fall delays from R closer than a three-input one (AIN width is R width less 25 ps at tt).
Xgate gate senr hold_n VDD VSS sg13g2_and2_1
Xain AIN R gate VDD VSS sg13g2_and2_1
Xbin BIN R TA VDD VSS sg13g2_nor2b_1
Xbusy BUSY TA TB VDD VSS sg13g2_or2_1
.ends
