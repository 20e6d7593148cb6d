* bias, written by midtank build from views/if5m/design.toml
.subckt bias VDD VSS IBIAS VBP VCP VCN VCMI
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=1
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=4
XMB2 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=1
XMP0 PA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=3
XMP4 VBP VCP PA VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 m=4
XMP1 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=3 m=1
XMP2 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=1
XMP3 VCMI VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=1
XMN3 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 m=1
XMN4 VCMI VCMI REP VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 m=2
XMN5 REP REP VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=8
XMC VSS VCMI VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 m=12
.ends
