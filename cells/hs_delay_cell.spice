* hs_delay_cell: bidirectional delay stage between A and B

.subckt hs_delay_cell A B DIR DIRB VDD VSS

* The enables sit at the rails and the data devices drive the output. With the enables next
* to the output, the doubler's error of period 2 tau was several times larger, even with
* DIR and DIRB driven as perfect complements.

* Every width is three quarters of the first cell's and the data devices are longer, which
* makes tau about 30 % longer and a doubling about 30 % cheaper. The enables keep their ratio to
* the data devices, so rise and fall stay balanced. The drawn cell adds about 2 fF of wiring to
* each line node, and the line holds its span with 50 cells.

* forward, A to B while DIR is high
XPF2 pf DIRB VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 ad=0.2312p as=0.2312p pd=2.04u ps=2.04u $ enable, wide so that the data device sets tau
XPF1 B A pf VDD sg13_lv_pmos w=0.75u l=0.24u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ L balances rise against fall
XNF1 B A nf VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ area sets the fall-edge sigma(tau)
XNF2 nf DIR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ 1.5 times the data width, narrower raised the fall-edge sigma(tau)

* reverse, B to A while DIRB is high
XPR2 pr DIR VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 ad=0.2312p as=0.2312p pd=2.04u ps=2.04u
XPR1 A B pr VDD sg13_lv_pmos w=0.75u l=0.24u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNR1 A B nr VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNR2 nr DIRB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

.ends hs_delay_cell
