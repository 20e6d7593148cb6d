* tgate_output, written by midtank build from views/if5m/design.toml
.subckt tgate_output VDD VSS A B G GB
XMN A G B VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 m=3
XMP A GB B VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=4
.ends
