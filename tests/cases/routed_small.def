# Small layout for tests/test_routed.py: two fill cells on no signal net, out[7] a second pin of out[4]
VERSION 5.8 ;
DESIGN hs_logic ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 18 ;
    - _001_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - sequencer\.state\[1\]\$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 0 0 ) N ;
    - _002_ sg13g2_nand2_1 + PLACED ( 0 0 ) N ;
    - _003_ sg13g2_buf_1 + PLACED ( 0 0 ) N ;
    - _004_ sg13g2_tielo + PLACED ( 0 0 ) N ;
    - _005_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _006_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _007_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _008_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _009_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _010_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _011_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _012_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _013_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _014_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - _015_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - FILLER_0_0 sg13g2_fill_2 + PLACED ( 0 0 ) N ;
    - FILLER_0_1 sg13g2_fill_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
NETS 20 ;
    - _000_ ( _001_ Y ) ( sequencer\.state\[1\]\$_DFF_PN0_ CLK ) + USE SIGNAL ;
    - in\[0\] ( PIN in[0] ) ( _001_ A ) + USE SIGNAL ;
    - in\[2\] ( PIN in[2] ) ( sequencer\.state\[1\]\$_DFF_PN0_ D ) + USE SIGNAL ;
    - sequencer\.state\[1\] ( sequencer\.state\[1\]\$_DFF_PN0_ Q ) ( _002_ B ) + USE SIGNAL ;
    - in\[1\] ( PIN in[1] ) ( sequencer\.state\[1\]\$_DFF_PN0_ RESET_B ) + USE SIGNAL ;
    - in\[3\] ( PIN in[3] ) ( _002_ A ) + USE SIGNAL ;
    - out\[0\] ( PIN out[0] ) ( _002_ Y ) ( _003_ A ) + USE SIGNAL ;
    - out\[1\] ( PIN out[1] ) ( _003_ X ) + USE SIGNAL ;
    - out\[2\] ( PIN out[2] ) ( _004_ L_LO ) ( _005_ A ) ( _006_ A ) ( _007_ A ) ( _008_ A ) ( _009_ A ) ( _010_ A ) ( _011_ A ) ( _012_ A ) ( _013_ A ) ( _014_ A ) ( _015_ A ) + USE SIGNAL ;
    - out\[3\] ( PIN out[3] ) ( _005_ Y ) + USE SIGNAL ;
    - out\[4\] ( PIN out[7] ) ( PIN out[4] ) ( _006_ Y ) + USE SIGNAL ;
    - out\[5\] ( PIN out[5] ) ( _007_ Y ) + USE SIGNAL ;
    - out\[6\] ( PIN out[6] ) ( _008_ Y ) + USE SIGNAL ;
    - out\[8\] ( PIN out[8] ) ( _009_ Y ) + USE SIGNAL ;
    - out\[9\] ( PIN out[9] ) ( _010_ Y ) + USE SIGNAL ;
    - out\[10\] ( PIN out[10] ) ( _011_ Y ) + USE SIGNAL ;
    - out\[11\] ( PIN out[11] ) ( _012_ Y ) + USE SIGNAL ;
    - out\[12\] ( PIN out[12] ) ( _013_ Y ) + USE SIGNAL ;
    - out\[13\] ( PIN out[13] ) ( _014_ Y ) + USE SIGNAL ;
    - out\[14\] ( PIN out[14] ) ( _015_ Y ) + USE SIGNAL ;
END NETS
END DESIGN
