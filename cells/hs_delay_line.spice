* hs_delay_line: 50 hs_delay_cell stages with a terminated far end and a dummy at each end

.include hs_delay_cell.spice

.subckt hs_delay_line START FAR DIR DIRB VDD VSS

* The dummies hold A and DIR at VDD, and B and DIRB at VSS. The forward inverter drives B
* to its own tie and the reverse one is off, and they load neither the line nor DIR and DIRB.

* dummy
XD0 VDD VSS VDD VSS VDD VSS hs_delay_cell

* line, one instance per cell so that every cell gets its own mismatch draw
X1 START n1 DIR DIRB VDD VSS hs_delay_cell
X2 n1 n2 DIR DIRB VDD VSS hs_delay_cell
X3 n2 n3 DIR DIRB VDD VSS hs_delay_cell
X4 n3 n4 DIR DIRB VDD VSS hs_delay_cell
X5 n4 n5 DIR DIRB VDD VSS hs_delay_cell
X6 n5 n6 DIR DIRB VDD VSS hs_delay_cell
X7 n6 n7 DIR DIRB VDD VSS hs_delay_cell
X8 n7 n8 DIR DIRB VDD VSS hs_delay_cell
X9 n8 n9 DIR DIRB VDD VSS hs_delay_cell
X10 n9 n10 DIR DIRB VDD VSS hs_delay_cell
X11 n10 n11 DIR DIRB VDD VSS hs_delay_cell
X12 n11 n12 DIR DIRB VDD VSS hs_delay_cell
X13 n12 n13 DIR DIRB VDD VSS hs_delay_cell
X14 n13 n14 DIR DIRB VDD VSS hs_delay_cell
X15 n14 n15 DIR DIRB VDD VSS hs_delay_cell
X16 n15 n16 DIR DIRB VDD VSS hs_delay_cell
X17 n16 n17 DIR DIRB VDD VSS hs_delay_cell
X18 n17 n18 DIR DIRB VDD VSS hs_delay_cell
X19 n18 n19 DIR DIRB VDD VSS hs_delay_cell
X20 n19 n20 DIR DIRB VDD VSS hs_delay_cell
X21 n20 n21 DIR DIRB VDD VSS hs_delay_cell
X22 n21 n22 DIR DIRB VDD VSS hs_delay_cell
X23 n22 n23 DIR DIRB VDD VSS hs_delay_cell
X24 n23 n24 DIR DIRB VDD VSS hs_delay_cell
X25 n24 n25 DIR DIRB VDD VSS hs_delay_cell
X26 n25 n26 DIR DIRB VDD VSS hs_delay_cell
X27 n26 n27 DIR DIRB VDD VSS hs_delay_cell
X28 n27 n28 DIR DIRB VDD VSS hs_delay_cell
X29 n28 n29 DIR DIRB VDD VSS hs_delay_cell
X30 n29 n30 DIR DIRB VDD VSS hs_delay_cell
X31 n30 n31 DIR DIRB VDD VSS hs_delay_cell
X32 n31 n32 DIR DIRB VDD VSS hs_delay_cell
X33 n32 n33 DIR DIRB VDD VSS hs_delay_cell
X34 n33 n34 DIR DIRB VDD VSS hs_delay_cell
X35 n34 n35 DIR DIRB VDD VSS hs_delay_cell
X36 n35 n36 DIR DIRB VDD VSS hs_delay_cell
X37 n36 n37 DIR DIRB VDD VSS hs_delay_cell
X38 n37 n38 DIR DIRB VDD VSS hs_delay_cell
X39 n38 n39 DIR DIRB VDD VSS hs_delay_cell
X40 n39 n40 DIR DIRB VDD VSS hs_delay_cell
X41 n40 n41 DIR DIRB VDD VSS hs_delay_cell
X42 n41 n42 DIR DIRB VDD VSS hs_delay_cell
X43 n42 n43 DIR DIRB VDD VSS hs_delay_cell
X44 n43 n44 DIR DIRB VDD VSS hs_delay_cell
X45 n44 n45 DIR DIRB VDD VSS hs_delay_cell
X46 n45 n46 DIR DIRB VDD VSS hs_delay_cell
X47 n46 n47 DIR DIRB VDD VSS hs_delay_cell
X48 n47 n48 DIR DIRB VDD VSS hs_delay_cell
X49 n48 n49 DIR DIRB VDD VSS hs_delay_cell
X50 n49 FAR DIR DIRB VDD VSS hs_delay_cell

* far end
* The end cell drives FAR back to its rest level (low, node 50 is even) while DIR is low,
* so the returning front starts from rest even after a front has reached FAR.
X51 FAR VDD DIR DIRB VDD VSS hs_delay_cell

* dummy
XD52 VDD VSS VDD VSS VDD VSS hs_delay_cell

.ends hs_delay_line
