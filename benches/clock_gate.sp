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

* EN rises at phase k/16 and falls at phase 7k/16 (mod 1) of window k
Ven en_src 0 PWL(0 0
+ 21n 0 21.05n {vdd} 36n {vdd} 36.05n 0
+ 51.3125n 0 51.3625n {vdd} 68.1875n {vdd} 68.2375n 0
+ 81.625n 0 81.675n {vdd} 100.375n {vdd} 100.425n 0
+ 111.938n 0 111.987n {vdd} 127.562n {vdd} 127.612n 0
+ 142.25n 0 142.3n {vdd} 159.75n {vdd} 159.8n 0
+ 172.562n 0 172.613n {vdd} 186.938n {vdd} 186.988n 0
+ 202.875n 0 202.925n {vdd} 219.125n {vdd} 219.175n 0
+ 233.188n 0 233.238n {vdd} 246.312n {vdd} 246.363n 0
+ 263.5n 0 263.55n {vdd} 278.5n {vdd} 278.55n 0
+ 293.812n 0 293.863n {vdd} 310.688n {vdd} 310.738n 0
+ 324.125n 0 324.175n {vdd} 337.875n {vdd} 337.925n 0
+ 354.438n 0 354.488n {vdd} 370.062n {vdd} 370.113n 0
+ 384.75n 0 384.8n {vdd} 397.25n {vdd} 397.3n 0
+ 415.062n 0 415.113n {vdd} 429.438n {vdd} 429.488n 0
+ 445.375n 0 445.425n {vdd} 456.625n {vdd} 456.675n 0
+ 475.688n 0 475.738n {vdd} 488.812n {vdd} 488.863n 0)
Xenbuf en en_src vdd vss sg13g2_buf_1

Xdut clk en ckg rstb vdd_rx vss hs_clock_rx

* loads, the channel's clock pins and the routed logic's pins
Cckg ckg vss 30f $ TSPC and flip-flop clock pins and wire, estimate
Crstb rstb vss 10f $ clear gates in the pulse former and wire, estimate
Xpins ckg rstb vss vss vdd vss hs_logic_pins

* Gear integration at reltol = 1e-4, because with trapezoidal integration (and with gear at
* reltol = 1e-3) runs stopped on a time step too small at the CLK falling edge 158.5 ns in.
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(en) v(ckg) v(rstb) i(vrx)
tran 20p 501n

* idle current over three whole periods with EN low and CLK running
meas tran idd_off avg i(vrx) from=6n to=21n
let idd_off_na = -idd_off * 1e9
echo "idd_off_na = $&idd_off_na"

set wr_singlescale
set wr_vecnames
wrdata clock_gate.txt v(vdd) v(en) v(ckg) v(rstb)
.endc
