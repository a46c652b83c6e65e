* hs_doubler: pulse-width doubler on one hs_delay_line

.include hs_delay_line.spice

.subckt hs_doubler IN OUT VDD VSS

* direction driver
* DIR and DIRB each carry the enable gates of the whole line. When IN falls and the front
* must turn round, the drivers turn off and a transmission gate shorts the two nets for about
* 140 ps at tt, so they cross mid-rail together and are driven on from about mid-rail. When IN
* rises the window is shorter than the gate delays and eq stays under 0.3 V. Sharing at that
* edge as well saved more energy but raised the error of period 2 tau at the sf and fs corners
* to 21 to 30 ps.
XNA a IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the kit gate that drives IN
XPA a IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* window delay
XN1 a1 a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, sets the window with XN2
XP1 a1 a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN2 ad a1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP2 ad a1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* n1 = nand(a, ad), n2 = nor(a, ad)
XN3 n1 a x1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN4 x1 ad VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP3 n1 a VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP4 n1 ad VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN5 n2 a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN6 n2 ad VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP5 n2 a x2 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP6 x2 ad VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* driver gates
* DIR's gates take an inverter where DIRB's take a pass gate of the same strength, so the
* four drivers turn on together at the end of the window.
XN7 pdir n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP7 pdir n2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN8 ndir n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP8 ndir n1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN9 n1 VDD pdirb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP9 n1 VSS pdirb VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN10 n2 VDD ndirb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP10 n2 VSS ndirb VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* drivers
XND DIR ndir VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPD DIR pdir VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNDB DIRB ndirb VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPDB DIRB pdirb VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* equalizer, eq = nor(ndir, n2) and eqb = nand(n1, pdir)
XN11 eq ndir VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN12 eq n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP11 eq ndir x3 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP12 x3 n2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN13 eqb n1 x4 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN14 x4 pdir VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP13 eqb n1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP14 eqb pdir VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNE DIR eq DIRB VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XPE DIR eqb DIRB VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* launch
* A forward half cell with its input tied low pulls START high while DIR is high.
* The NMOS pair never conducts and stays to give START the load of a line node.
XPL2 pl DIRB VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 ad=0.2312p as=0.2312p pd=2.04u ps=2.04u
XPL1 START VSS pl VDD sg13_lv_pmos w=0.75u l=0.24u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNL1 START VSS nl VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNL2 nl DIR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* line
XLINE START FAR DIR DIRB VDD VSS hs_delay_line

* output buffer
XNO1 o START VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ small, START should look like a line node
XPO1 o START VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNO2 OUT o VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two kit gate inputs and wire
XPO2 OUT o VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire, estimate
CDIR DIR VSS 5f
CDIRB DIRB VSS 5f
CSTART START VSS 0.5f

.ends hs_doubler
