* resonator, written by midtank build from views/if5m/design.toml
.subckt resonator VDD VSS CLK IBIAS VCM INP INN OUT1P OUT1N OUT2P OUT2N
Xbias VDD VSS IBIAS VBP VCP VCN VCMI bias
Xota1 VDD VSS VG1N VG1P OUT1P OUT1N CM1 IBIAS VBP VCP VCN ota
Xota2 VDD VSS VG2N VG2P OUT2P OUT2N CM2 IBIAS VBP VCP VCN ota
Xclk VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB clkgen
Xcap VSS VG1P VG1N OUT1P OUT1N TOP1P TOP1N DINP DINN DFBP DFBN VG2P VG2N OUT2P OUT2N TOP2P TOP2N DAP DAN CM1 CM2 RT1P RT1N RB1P RB1N RT2P RT2N RB2P RB2N capbank
XST1RP VDD VSS TOP1P VCMI P1 P1B tgate_top
XST1GP VDD VSS TOP1P VG1P P2 P2B tgate_top
XSINP VDD VSS INP DINP P1D P1DB tgate_input
XSDINP VDD VSS DINP VCM P2D P2DB tgate_vcm
XSFBP VDD VSS OUT2N DFBP P1D P1DB tgate_output
XSDFBP VDD VSS DFBP VCM P2D P2DB tgate_vcm
XST2RP VDD VSS TOP2P VCMI P2 P2B tgate_top
XST2GP VDD VSS TOP2P VG2P P1 P1B tgate_top
XSAP VDD VSS OUT1P DAP P2D P2DB tgate_output
XSDAP VDD VSS DAP VCM P1D P1DB tgate_vcm
XSR1TP VDD VSS RT1P CM1 P1 P1B tgate_cmfb
XSR1BP VDD VSS RB1P OUT1P P1 P1B tgate_cmfb
XSR1VP VDD VSS RT1P IBIAS P2 P2B tgate_cmfb
XSR1MP VDD VSS RB1P VCM P2 P2B tgate_cmfb
XSR2TP VDD VSS RT2P CM2 P2 P2B tgate_cmfb
XSR2BP VDD VSS RB2P OUT2P P2 P2B tgate_cmfb
XSR2VP VDD VSS RT2P IBIAS P1 P1B tgate_cmfb
XSR2MP VDD VSS RB2P VCM P1 P1B tgate_cmfb
XST1RN VDD VSS TOP1N VCMI P1 P1B tgate_top
XST1GN VDD VSS TOP1N VG1N P2 P2B tgate_top
XSINN VDD VSS INN DINN P1D P1DB tgate_input
XSDINN VDD VSS DINN VCM P2D P2DB tgate_vcm
XSFBN VDD VSS OUT2P DFBN P1D P1DB tgate_output
XSDFBN VDD VSS DFBN VCM P2D P2DB tgate_vcm
XST2RN VDD VSS TOP2N VCMI P2 P2B tgate_top
XST2GN VDD VSS TOP2N VG2N P1 P1B tgate_top
XSAN VDD VSS OUT1N DAN P2D P2DB tgate_output
XSDAN VDD VSS DAN VCM P1D P1DB tgate_vcm
XSR1TN VDD VSS RT1N CM1 P1 P1B tgate_cmfb
XSR1BN VDD VSS RB1N OUT1N P1 P1B tgate_cmfb
XSR1VN VDD VSS RT1N IBIAS P2 P2B tgate_cmfb
XSR1MN VDD VSS RB1N VCM P2 P2B tgate_cmfb
XSR2TN VDD VSS RT2N CM2 P2 P2B tgate_cmfb
XSR2BN VDD VSS RB2N OUT2N P2 P2B tgate_cmfb
XSR2VN VDD VSS RT2N IBIAS P1 P1B tgate_cmfb
XSR2MN VDD VSS RB2N VCM P1 P1B tgate_cmfb
.ends
