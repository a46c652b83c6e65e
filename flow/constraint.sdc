# hs_logic: in[3:0] = {BUSY, Y, RSTB, CKG}, out[14:0] = {CODE[7:0], RAW[2:0], RAW_VALID, DONE, LAST, SEN}

current_design hs_logic

create_clock -name ckg -period 5.0 [get_ports {in[0]}]

# The flow repairs against the derate that sign-off times with.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Y and RSTB
# Both come from flip-flops of the channel on CKG, so their delays count from the
# rising CKG edge at our pin. The channel bench holds its measured delays to these.
set_input_delay -clock ckg -max 0.6 [get_ports {in[1] in[2]}]
set_input_delay -clock ckg -min 0.03 [get_ports {in[1] in[2]}]

# BUSY is TA or TB of the doublers and asynchronous to CKG. One flip-flop samples it
# and its output is used half a period later.
set_false_path -from [get_ports {in[3]}]

# SEN and LAST
# The channel reads them while CKG is low, so they settle before the falling edge.
set_output_delay -clock ckg -clock_fall -max 0.3 [get_ports {out[0] out[1]}]
set_output_delay -clock ckg -min 0.0 -add_delay [get_ports {out[0] out[1]}]

# CODE, RAW, RAW_VALID and DONE, sampled by the readout on the next rising edge
set_output_delay -clock ckg 0.0 [get_ports {out[2] out[3] out[4] out[5] out[6] out[7] out[8] out[9] out[10] out[11] out[12] out[13] out[14]}]
