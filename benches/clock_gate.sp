* hemistep clock_gate bench, EN toggled at 16 phases of the clock period

.include ../cells/hs_clock_rx.spice
.include $ROOT/build/logic/hs_logic_routed.spice

* supplies, the receiver on its own source for the idle current
Vvdd vdd 0 PWL(0 0 0.5n {vdd})
Vrx vdd_rx vdd 0
Vvss vss 0 0

* 200 MHz clock through a kit buffer
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vdd vss sg13g2_buf_2

* EN rises at phase k/16 and falls at phase 7k/16 (mod 1) of window k, one to two periods later,
* and windows start 3 1/16 periods apart, so EN is low for one to two periods between them
Ven en_src 0 PWL(0 0
+ 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0
+ 36.3125n 0 36.3625n {vdd} 43.1875n {vdd} 43.2375n 0
+ 51.625n 0 51.675n {vdd} 60.375n {vdd} 60.425n 0
+ 66.9375n 0 66.9875n {vdd} 72.5625n {vdd} 72.6125n 0
+ 82.25n 0 82.3n {vdd} 89.75n {vdd} 89.8n 0
+ 97.5625n 0 97.6125n {vdd} 106.938n {vdd} 106.987n 0
+ 112.875n 0 112.925n {vdd} 119.125n {vdd} 119.175n 0
+ 128.188n 0 128.238n {vdd} 136.312n {vdd} 136.363n 0
+ 143.5n 0 143.55n {vdd} 148.5n {vdd} 148.55n 0
+ 158.812n 0 158.863n {vdd} 165.688n {vdd} 165.738n 0
+ 174.125n 0 174.175n {vdd} 182.875n {vdd} 182.925n 0
+ 189.438n 0 189.488n {vdd} 195.062n {vdd} 195.113n 0
+ 204.75n 0 204.8n {vdd} 212.25n {vdd} 212.3n 0
+ 220.062n 0 220.113n {vdd} 229.438n {vdd} 229.488n 0
+ 235.375n 0 235.425n {vdd} 241.625n {vdd} 241.675n 0
+ 250.688n 0 250.738n {vdd} 258.812n {vdd} 258.863n 0)
Xenbuf en en_src vdd vss sg13g2_buf_1

Xdut clk en ckg rstb vdd_rx vss hs_clock_rx

* loads, the channel's clock pins and the routed logic's pins
Cckg ckg vss 30f $ TSPC and flip-flop clock pins and wire, estimate
Crstb rstb vss 10f $ clear gates in the pulse former and wire, estimate
Xpins ckg rstb vss vss vdd vss hs_logic_pins

* Gear integration at reltol = 1e-4, because with trapezoidal integration (and with gear at
* reltol = 1e-3) runs stopped on a time step too small at a CLK falling edge.
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(en) v(ckg) v(rstb) i(vrx)
tran 20p 266n

* idle current over three whole periods with EN low and CLK running
meas tran idd_off avg i(vrx) from=6n to=21n
let idd_off_na = -idd_off * 1e9
echo "idd_off_na = $&idd_off_na"

set wr_singlescale
set wr_vecnames
wrdata clock_gate.txt v(vdd) v(en) v(ckg) v(rstb)
.endc
