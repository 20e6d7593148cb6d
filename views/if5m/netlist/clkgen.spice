* clkgen, written by midtank build from views/if5m/design.toml
.subckt clkgen VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB
XNP1 P1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.57 L=0.15 m=2
XPP1 P1 A1 VDD VDD sky130_fd_pr__pfet_01v8 W=4.76 L=0.15 m=3
XNP1B P1B B1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.72 L=0.15 m=5
XPP1B P1B B1 VDD VDD sky130_fd_pr__pfet_01v8 W=5.31 L=0.15 m=7
XNP1D P1D AD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.98 L=0.15 m=3
XPP1D P1D AD1 VDD VDD sky130_fd_pr__pfet_01v8 W=5.96 L=0.15 m=3
XNP1DB P1DB BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.38 L=0.15 m=5
XPP1DB P1DB BD1 VDD VDD sky130_fd_pr__pfet_01v8 W=5.64 L=0.15 m=6
XNB1 B1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.1 L=0.15 m=3
XPB1 B1 A1 VDD VDD sky130_fd_pr__pfet_01v8 W=4.65 L=0.15 m=4
XNBD1 BD1 AD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.82 L=0.15 m=3
XPBD1 BD1 AD1 VDD VDD sky130_fd_pr__pfet_01v8 W=5.64 L=0.15 m=3
XNA1 A1 E1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.05 L=0.15 m=2
XPA1 A1 E1 VDD VDD sky130_fd_pr__pfet_01v8 W=4.11 L=0.15 m=2
XNO11 O11 E1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPO11 O11 E1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.8 L=0.35 m=1
XPO1C VDD O11 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 m=1
XNO12 E1D O11 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPO12 E1D O11 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XNAD1A AD1 E1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.17 L=0.15 m=2
XNAD1B AD1 E1D VSS VSS sky130_fd_pr__nfet_01v8 W=2.17 L=0.15 m=2
XPAD1A AD1S E1 VDD VDD sky130_fd_pr__pfet_01v8 W=5.8 L=0.15 m=3
XPAD1B AD1 E1D AD1S VDD sky130_fd_pr__pfet_01v8 W=5.8 L=0.15 m=3
XNF21 F21 P2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPF21 F21 P2D VDD VDD sky130_fd_pr__pfet_01v8 W=0.68 L=0.35 m=1
XPF2C VDD F21 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 m=1
XNF22 F2 F21 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPF22 F2 F21 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XNE1A E1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.15 m=1
XNE1B E1 F2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.15 m=1
XPE1A E1S CLKB VDD VDD sky130_fd_pr__pfet_01v8 W=4.27 L=0.15 m=3
XPE1B E1 F2 E1S VDD sky130_fd_pr__pfet_01v8 W=4.27 L=0.15 m=3
XNP2 P2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.57 L=0.15 m=2
XPP2 P2 A2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.76 L=0.15 m=3
XNP2B P2B B2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.72 L=0.15 m=5
XPP2B P2B B2 VDD VDD sky130_fd_pr__pfet_01v8 W=5.31 L=0.15 m=7
XNP2D P2D AD2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.68 L=0.15 m=3
XPP2D P2D AD2 VDD VDD sky130_fd_pr__pfet_01v8 W=5.36 L=0.15 m=3
XNP2DB P2DB BD2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.95 L=0.15 m=3
XPP2DB P2DB BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=5.93 L=0.15 m=4
XNB2 B2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.1 L=0.15 m=3
XPB2 B2 A2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.65 L=0.15 m=4
XNBD2 BD2 AD2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.96 L=0.15 m=2
XPBD2 BD2 AD2 VDD VDD sky130_fd_pr__pfet_01v8 W=5.93 L=0.15 m=2
XNA2 A2 E2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.05 L=0.15 m=2
XPA2 A2 E2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.11 L=0.15 m=2
XNO21 O21 E2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPO21 O21 E2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.8 L=0.35 m=1
XPO2C VDD O21 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 m=1
XNO22 E2D O21 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPO22 E2D O21 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XNAD2A AD2 E2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.49 L=0.15 m=1
XNAD2B AD2 E2D VSS VSS sky130_fd_pr__nfet_01v8 W=3.49 L=0.15 m=1
XPAD2A AD2S E2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.66 L=0.15 m=3
XPAD2B AD2 E2D AD2S VDD sky130_fd_pr__pfet_01v8 W=4.66 L=0.15 m=3
XNF11 F11 P1D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPF11 F11 P1D VDD VDD sky130_fd_pr__pfet_01v8 W=0.68 L=0.35 m=1
XPF1C VDD F11 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 m=1
XNF12 F1 F11 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XPF12 F1 F11 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XNE2A E2 CLKD VSS VSS sky130_fd_pr__nfet_01v8 W=2.85 L=0.15 m=1
XNE2B E2 F1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.85 L=0.15 m=1
XPE2A E2S CLKD VDD VDD sky130_fd_pr__pfet_01v8 W=5.71 L=0.15 m=2
XPE2B E2 F1 E2S VDD sky130_fd_pr__pfet_01v8 W=5.71 L=0.15 m=2
XNCLKB CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2.63 L=0.15 m=1
XPCLKB CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=5.26 L=0.15 m=1
XNCLKD CLKD VDD CLK VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=1
XPCLKD CLKD VSS CLK VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 m=1
.ends
