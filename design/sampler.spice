* ----------------------------------------------------------------------------
* sampler.spice  bootstrapped sampler of adc6's held inputs
* ----------------------------------------------------------------------------
* VINP VINN  differential input
* INP INN    held inputs of chains P and N, on Csp and Csn
* INRA INRB  halves of the replica's Cs_r, on VINP and VINN while tracking
* SAMP       high while tracking
* SAMPB      complement of SAMP
* SHRT       high shorts INRA to INRB
* VDD        supply
* VSS        ground, substrate and the guard ring
.subckt sampler VINP VINN INP INN INRA INRB SAMP SAMPB SHRT VDD VSS
* sampling switches (design/bootsw.spice, and design/bootsw_r.spice for the halves of Cs_r)
XSp   VINP  INP   SAMP  SAMPB VDD VSS bootsw
XSra  VINP  INRA  SAMP  SAMPB VDD VSS bootsw_r
XSrb  VINN  INRB  SAMP  SAMPB VDD VSS bootsw_r
XSn   VINN  INN   SAMP  SAMPB VDD VSS bootsw
* sampling capacitors, bottom plates on VSS
XCsp  INP   VSS   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCra  INRA  VSS   sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCrb  INRB  VSS   sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCsn  INN   VSS   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* short of Cs_r's halves, drawn as four 5 um fingers
* An nfet alone: the shorted node settles near Vcm (0.65 V), where a pfet has little overdrive, and no
* complement of SHRT is at hand. At 20 um the halves settle within 0.6 mV by the start edge at ss, 1.62 V, 85 C.
XMs   INRA  SHRT  INRB  VSS   sky130_fd_pr__nfet_01v8 W=20 L=0.15
* the replica chain's own VIN junctions on INRB: one off nfet a leaf of the replica, Mn's width
XMd1   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd2   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd3   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd4   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd5   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd6   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd7   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd8   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd9   VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd10  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd11  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd12  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd13  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd14  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd15  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd16  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd17  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd18  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd19  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd20  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd21  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
XMd22  VSS   VSS   INRB  VSS   sky130_fd_pr__nfet_01v8 W=0.83 L=0.15
.ends sampler
