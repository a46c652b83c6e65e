* hemistep powerup bench, the clock receiver in the worst state that the supply may leave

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

* The EN flip-flop has no reset, so it can come up set, and the reset flip-flop behind it released.
* The operating point holds both there with the CLK pin high, so CKG is already high. The first
* falling CLK edge must end that pulse and clear RSTB.
.ic v(xdut.enl)={vdd} v(xdut.xen.qb)=0 v(rstb)={vdd} v(xdut.xrst.qb)=0 v(xdut.xrst.b)={vdd}

.save v(clk) v(ckg) v(rstb)
.tran 20p 26n 0 20p

* end of the pulse and of RSTB after the first falling CLK edge
.meas tran ckg_start find v(ckg) at=0
.meas tran rstb_start find v(rstb) at=0
.meas tran start_share param='min(ckg_start,rstb_start)/vdd'
.meas tran clk_fall when v(clk)={vdd/2} fall=1
.meas tran ckg_fall when v(ckg)={vdd/2} fall=1
.meas tran rstb_fall when v(rstb)={vdd/2} fall=1
.meas tran ckg_end_ns param='(ckg_fall-clk_fall)*1e9'
.meas tran rstb_clear_ns param='(rstb_fall-clk_fall)*1e9'

* highest CKG and RSTB over the four periods from 6 ns
.meas tran ckg_after max v(ckg) from=6n to=26n
.meas tran rstb_after max v(rstb) from=6n to=26n
.meas tran ckg_after_mv param='ckg_after*1e3'
.meas tran rstb_after_mv param='rstb_after*1e3'
