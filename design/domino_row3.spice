* domino_row3: three domino_cell in a row, cell k's OUT driving cell k+1's IN: the tiling test of the
* leaf as chain63 will place it (layout/domino_row3.tcl). Subcircuit domino_cell: design/domino_cell.spice.
.subckt domino_row3 IN OUT TB1 TB2 TB3 VIN PHI PHIB PRE FREEZE VDD VSS
X1 IN  n1  TB1 VIN PHI PHIB PRE FREEZE VDD VSS domino_cell
X2 n1  n2  TB2 VIN PHI PHIB PRE FREEZE VDD VSS domino_cell
X3 n2  OUT TB3 VIN PHI PHIB PRE FREEZE VDD VSS domino_cell
.ends domino_row3
