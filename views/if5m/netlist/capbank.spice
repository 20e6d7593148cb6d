* capbank, written by midtank build from views/if5m/design.toml
.subckt capbank VSS VG1P VG1N OUT1P OUT1N TOP1P TOP1N DINP DINN DFBP DFBN VG2P VG2N OUT2P OUT2N TOP2P TOP2N DAP DAN CM1 CM2 RT1P RT1N RB1P RB1N RT2P RT2N RB2P RB2N
XC1P VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XC1N VG1N OUT1N sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XCINP TOP1P DINP sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XCINN TOP1N DINN sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XCBP TOP1P DFBP sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XCBN TOP1N DFBN sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XC2P VG2P OUT2P sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XC2N VG2N OUT2N sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=4
XCAP TOP2P DAP sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=8
XCAN TOP2N DAN sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=8
XCS1P CM1 OUT1P sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
XCS1N CM1 OUT1N sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
XCR1P RT1P RB1P sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
XCR1N RT1N RB1N sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
XCS2P CM2 OUT2P sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
XCS2N CM2 OUT2N sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
XCR2P RT2P RB2P sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
XCR2N RT2N RB2N sky130_fd_pr__cap_mim_m3_1 W=4.61 L=4.61 m=2
.ends
