* hemistep loop delays of the clock receiver, pulse former and synchronizer
.include ../cells/hs_clock_rx.spice
.include ../cells/hs_pulse_former.spice
.include ../cells/hs_sync.spice

VDD vdd 0 PWL(0 0 1n {vdd})

* clock, enable and stop enable through kit cells, as in the channel bench
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclkbuf clk clk_src vdd 0 sg13g2_buf_4
Ven en_src 0 PWL(0 0 2n 0 2.05n {vdd})
Xenbuf en en_src vdd 0 sg13g2_buf_1
Vsen sen_src 0 PWL(0 0 12n 0 12.05n {vdd})
Xsenbuf sen sen_src vdd 0 sg13g2_buf_1
Vlast last_src 0 0
Xlastbuf last last_src vdd 0 sg13g2_buf_1

* stop 0.3 of a period after the clock edge at 21 ns
Vstop stop_src 0 PWL(0 0 22.5n 0 22.55n {vdd} 24n {vdd} 24.05n 0)
Xstopbuf stop stop_src vdd 0 sg13g2_buf_1

* the doublers' outputs, TA from after AIN rises until after Y, TB from after BIN rises
Vta ta_src 0 PWL(0 0 23.5n 0 23.55n {vdd} 29n {vdd} 29.05n 0)
Xtabuf ta ta_src vdd 0 sg13g2_buf_2
Vtb tb_src 0 PWL(0 0 26.8n 0 26.85n {vdd} 31n {vdd} 31.05n 0)
Xtbbuf tb tb_src vdd 0 sg13g2_buf_2

* blocks under test
Xrx clk en ckg rstb vdd 0 hs_clock_rx
Xpf stop sen last rstb ckg y ta tb x r ain bin sclr busy vdd 0 hs_pulse_former
Xsy x ckg sclr y vdd 0 hs_sync

* the doublers' input stages as loads on AIN and BIN
XNA ain_l ain 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPA ain_l ain vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB bin_l bin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPB bin_l bin vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire, estimate, as in hs_channel, and the routed logic's pins on CKG, Y and BUSY
Cain ain 0 3f
Cbin bin 0 3f
Cx x 0 4f
Cr r 0 4f
Cta ta 0 6f
Ctb tb 0 6f
Cy y 0 9f
Cckg ckg 0 18.5f
Cbusy busy 0 3f

.control
set num_threads=1
save v(vdd) v(clk) v(ckg) v(stop) v(x) v(y) v(r) v(ain) v(bin) v(ta) v(tb)
tran 10p 34n
meas tran vsup find v(vdd) at=20n
let half = vsup / 2

* each delay at half the supply
meas tran clock_s trig v(clk) val=$&half rise=1 td=25n targ v(ckg) val=$&half rise=1 td=25n
meas tran stop_to_x_s trig v(stop) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran clock_to_y_s trig v(ckg) val=$&half rise=1 td=25.5n targ v(y) val=$&half rise=1
meas tran x_to_r_s trig v(x) val=$&half rise=1 targ v(r) val=$&half rise=1
meas tran y_to_r_s trig v(y) val=$&half rise=1 targ v(r) val=$&half fall=1
meas tran ain_rise_s trig v(r) val=$&half rise=1 targ v(ain) val=$&half rise=1
meas tran ain_fall_s trig v(r) val=$&half fall=1 targ v(ain) val=$&half fall=1
meas tran bin_rise_s trig v(r) val=$&half fall=1 targ v(bin) val=$&half rise=1
meas tran bin_fall_s trig v(ta) val=$&half fall=1 targ v(bin) val=$&half fall=1
meas tran tb_to_x_s trig v(tb) val=$&half fall=1 targ v(x) val=$&half fall=1

echo "clock_s = $&clock_s"
echo "stop_to_x_s = $&stop_to_x_s"
echo "clock_to_y_s = $&clock_to_y_s"
echo "x_to_r_s = $&x_to_r_s"
echo "y_to_r_s = $&y_to_r_s"
echo "ain_rise_s = $&ain_rise_s"
echo "ain_fall_s = $&ain_fall_s"
echo "bin_rise_s = $&bin_rise_s"
echo "bin_fall_s = $&bin_fall_s"
echo "tb_to_x_s = $&tb_to_x_s"
.endc
