* ota, written by midtank build from views/if5m/design.toml
.subckt ota VDD VSS INP INN OUTP OUTN CMFB VBN VBP VCP VCN
XM1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 m=8
XM2 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 m=8
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=14
XM3 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=7
XM4 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=7
XM5 OUTN VCP XN VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 m=4
XM6 OUTP VCP XP VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 m=4
XM7 OUTN VCN YN VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=2
XM8 OUTP VCN YP VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=2
XM9 YN CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=3
XM10 YP CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=3
.ends
