* ----------------------------------------------------------------------------
* domino_row3.spice  three domino cells in a row
* ----------------------------------------------------------------------------
* ports
*   IN                 cell 1's IN
*   OUT                cell 3's OUT
*   TB1 TB2 TB3        each cell's TB
*   VIN PHI PHIB PRE   shared by the three cells
*   FREEZE FREEZEB     shared by the three cells
*   VDD VSS            shared by the three cells
.subckt domino_row3 IN OUT TB1 TB2 TB3 VIN PHI PHIB PRE FREEZE FREEZEB VDD VSS
* Cell k's OUT drives cell k+1's IN. The subcircuit domino_cell is in design/domino_cell.spice.
X1 IN  n1  TB1 VIN PHI PHIB PRE FREEZE FREEZEB VDD VSS domino_cell
X2 n1  n2  TB2 VIN PHI PHIB PRE FREEZE FREEZEB VDD VSS domino_cell
X3 n2  OUT TB3 VIN PHI PHIB PRE FREEZE FREEZEB VDD VSS domino_cell
.ends domino_row3
