* domino_cell: one dynamic delay cell of the domino delay line (adc6).
* Topology: the lead paper ("A 10 b 200 MS/s Domino Logic based ADC", section II.B, Fig. 3 cell with the
* diode-connected preset device), with a pre-discharge device (PRE) and a freeze device added.
* Sizes: W and L in um, as the kit's models take them (sky130_fd_pr, combined library).
* Mn and Mp just under twice the least modelled width (0.42 um); reset, diode, pre-discharge and freeze
* devices at the least size. The sizer (boxrip size domino) will own Mn, Mp and Mp's L later.
*
* Ports
*   IN      previous cell's OUT (first cell: PHIB); gates Mn
*   OUT     Mp's drain; drives the next cell's Mn gate. Low in reset, high once the cell has fired
*   TB      thermometer tap through the output inverter: high in reset, low once the cell has fired
*   VIN     held input node (sampling capacitor), shared by every cell of a chain
*   PHI     reset, active high (CLK high); PHIB its complement
*   PRE     pre-discharge of Mp's gate, a short high pulse early in reset
*   FREEZE  high stops further firing (cuts Mp's supply); low during evaluation until STOP
*   VDD VSS supplies; the cell ties its own wells
*
* Internal nodes: G (Mp's gate), ND (between the reset pfet and the diode), FS (between Mfrz and Mp)
.subckt domino_cell IN OUT TB VIN PHI PHIB PRE FREEZE VDD VSS
* delay path
XMn   G   IN     VIN VSS sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMp   OUT G      FS  VDD sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMfrz FS  FREEZE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* reset and preset of Mp's gate
XMrst OUT PHI    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMpr  ND  PHIB   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMdio G   G      ND  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMpre G   PRE    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter (thermometer tap)
XMinvn TB OUT    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMinvp TB OUT    VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends domino_cell
