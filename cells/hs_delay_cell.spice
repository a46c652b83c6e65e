* hs_delay_cell: bidirectional delay stage between A and B

.subckt hs_delay_cell A B DIR DIRB VDD VSS

* The enables sit at the rails and the data devices drive the output. With the enables next
* to the output, the doubler's error of period 2 tau was several times larger, even with
* DIR and DIRB driven as perfect complements.

* forward, A to B while DIR is high
XPF2 pf DIRB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ enable, wide so that the data device sets tau
XPF1 B A pf VDD sg13_lv_pmos w=1.0u l=0.19u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ L balances rise against fall
XNF1 B A nf VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ area sets the fall-edge sigma(tau)
XNF2 nf DIR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.4 um raised the fall-edge sigma(tau)

* reverse, B to A while DIRB is high
XPR2 pr DIR VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR1 A B pr VDD sg13_lv_pmos w=1.0u l=0.19u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNR1 A B nr VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNR2 nr DIRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire, estimate
CB B VSS 0.5f
CDIR DIR VSS 0.5f
CDIRB DIRB VSS 0.5f

.ends hs_delay_cell
