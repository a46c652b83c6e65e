module hs_logic (in,
    out);
 input [3:0] in;
 output [14:0] out;

 wire _000_;
 wire \sequencer.state[1] ;

 sg13g2_inv_1 _001_ (.Y(_000_),
    .A(in[0]));
 sg13g2_dfrbpq_1 \sequencer.state[1]$_DFF_PN0_  (.CLK(_000_),
    .D(in[2]),
    .Q(\sequencer.state[1] ),
    .RESET_B(in[1]));
 sg13g2_nand2_1 _002_ (.A(in[3]),
    .B(\sequencer.state[1] ),
    .Y(out[0]));
 sg13g2_buf_1 _003_ (.A(out[0]),
    .X(out[1]));
 sg13g2_tielo _004_ (.L_LO(out[2]));
 sg13g2_inv_1 _005_ (.A(out[2]),
    .Y(out[3]));
 sg13g2_inv_1 _006_ (.A(out[2]),
    .Y(out[4]));
 sg13g2_inv_1 _007_ (.A(out[2]),
    .Y(out[5]));
 sg13g2_inv_1 _008_ (.A(out[2]),
    .Y(out[6]));
 sg13g2_inv_1 _009_ (.A(out[2]),
    .Y(out[8]));
 sg13g2_inv_1 _010_ (.A(out[2]),
    .Y(out[9]));
 sg13g2_inv_1 _011_ (.A(out[2]),
    .Y(out[10]));
 sg13g2_inv_1 _012_ (.A(out[2]),
    .Y(out[11]));
 sg13g2_inv_1 _013_ (.A(out[2]),
    .Y(out[12]));
 sg13g2_inv_1 _014_ (.A(out[2]),
    .Y(out[13]));
 sg13g2_inv_1 _015_ (.A(out[2]),
    .Y(out[14]));
 assign out[7] = out[4];
endmodule
