* ----------------------------------------------------------------------------
* probe.spice  two MOSFETs whose terminals the oxide test drives
* ----------------------------------------------------------------------------
.subckt probe G S D B G2 S2 D2 B2 VSS
XMn    D     G     S     B     sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMp    D2    G2    S2    B2    sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* a repeat of XMn's pairs and a device whose bulk is its source
XMr    D     G     S     B     sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt    VSS   G     VSS   VSS   sky130_fd_pr__nfet_01v8
+ W=0.42 L=0.15
.ends probe
