* hemistep powerup bench: the clock receiver just after the supply is up, in its worst state
* The EN flip-flop has no reset, so it can come up enabled, and the reset flip-flop behind it can
* come up with RSTB released. The run starts from an operating point that holds both there, with
* EN low and the CLK pin high, so CKG is already high. The first falling CLK edge loads EN and must
* end that one pulse and clear RSTB, and no CKG pulse or RSTB release may follow while EN stays low.

.include ../cells/hs_clock_rx.spice
.include $ROOT/build/logic/hs_logic_routed.spice

* supply, up from the operating point on
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* 200 MHz clock through a kit buffer, high at the start and falling first at 1 ns
Vclk clk_src 0 PULSE({vdd} 0 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vdd vss sg13g2_buf_2

* EN held low
Ven en_src 0 0
Xenbuf en en_src vdd vss sg13g2_buf_1

Xdut clk en ckg rstb vdd vss hs_clock_rx

* loads, as in the clock_gate bench
Cckg ckg vss 30f $ TSPC and flip-flop clock pins and wire, estimate
Crstb rstb vss 10f $ clear gates in the pulse former and wire, estimate
Xpins ckg rstb vss vss vdd vss hs_logic_pins

* the state that the supply may leave: the EN flip-flop set (Q high and its slave node low), and
* the reset flip-flop released (Q high, its slave node low and its master node high)
.ic v(xdut.enl)={vdd} v(xdut.xen.qb)=0 v(rstb)={vdd} v(xdut.xrst.qb)=0 v(xdut.xrst.b)={vdd}

.save v(clk) v(ckg) v(rstb)
.tran 20p 26n 0 20p

* the one pulse ends, and RSTB falls, after the first falling CLK edge
.meas tran ckg_start find v(ckg) at=0
.meas tran rstb_start find v(rstb) at=0
.meas tran start_share param='min(ckg_start,rstb_start)/vdd'
.meas tran clk_fall when v(clk)={vdd/2} fall=1
.meas tran ckg_fall when v(ckg)={vdd/2} fall=1
.meas tran rstb_fall when v(rstb)={vdd/2} fall=1
.meas tran ckg_end_ns param='(ckg_fall-clk_fall)*1e9'
.meas tran rstb_clear_ns param='(rstb_fall-clk_fall)*1e9'

* nothing after it over the next four periods: the highest CKG and RSTB from 6 to 26 ns
.meas tran ckg_after max v(ckg) from=6n to=26n
.meas tran rstb_after max v(rstb) from=6n to=26n
.meas tran ckg_after_mv param='ckg_after*1e3'
.meas tran rstb_after_mv param='rstb_after*1e3'
