* Ideal-element stand-in for the resonator top cell, with its ports and phase nets, written for the
* numerical floor of benches/settle.sp (resonator note, Benches). Never signed off.
* Gain-of-1e4 OTAs, 10 Ohm switches and exact capacitors settle fully within picoseconds, so any
* settling error the deck reads from this cell is its own numerical floor.
.subckt resonator VDD VSS CLK IBIAS VCM INP INN OUT1P OUT1N OUT2P OUT2N
.param ideal_gain=1e4 ideal_c1=183.3f ideal_cin=183.3f ideal_cb=183.3f ideal_c2=183.3f ideal_ca=366.6f

* PHASES FROM CLK
* p1 while CLK is high, p2 while it is low; the top-plate switches (p1, p2) open before the driven-plate
* switches (p1d, p2d), and both phases of each kind are apart, on the 100 ps edges of the bench's CLK.
Bp1 P1 VSS v = v(CLK) > 1.3 ? 1.8 : 0
Bp1b P1B VSS v = 1.8 - v(P1)
Bp1d P1D VSS v = v(CLK) > 1.0 ? 1.8 : 0
Bp1db P1DB VSS v = 1.8 - v(P1D)
Bp2 P2 VSS v = v(CLK) < 0.5 ? 1.8 : 0
Bp2b P2B VSS v = 1.8 - v(P2)
Bp2d P2D VSS v = v(CLK) < 0.8 ? 1.8 : 0
Bp2db P2DB VSS v = 1.8 - v(P2D)
.model swm sw vt=0.9 vh=0 ron=10 roff=1e12
Vcmi VCMI VSS 1.4
* the reference current flows into a resistor of about the diode's voltage
Rbias IBIAS VSS 70k

* INTEGRATOR 1
Eo1p OUT1P VCM VG1N VG1P {ideal_gain/2}
Eo1n OUT1N VCM VG1P VG1N {ideal_gain/2}
C1p VG1P OUT1P {ideal_c1}
C1n VG1N OUT1N {ideal_c1}
Sinp INP DINP P1D VSS swm
Sdinp DINP VCM P2D VSS swm
Sinn INN DINN P1D VSS swm
Sdinn DINN VCM P2D VSS swm
Sfbp OUT2N DFBP P1D VSS swm
Sdfbp DFBP VCM P2D VSS swm
Sfbn OUT2P DFBN P1D VSS swm
Sdfbn DFBN VCM P2D VSS swm
St1rp TOP1P VCMI P1 VSS swm
St1gp TOP1P VG1P P2 VSS swm
St1rn TOP1N VCMI P1 VSS swm
St1gn TOP1N VG1N P2 VSS swm
Cinp TOP1P DINP {ideal_cin}
Cinn TOP1N DINN {ideal_cin}
Cbp TOP1P DFBP {ideal_cb}
Cbn TOP1N DFBN {ideal_cb}

* INTEGRATOR 2
Eo2p OUT2P VCM VG2N VG2P {ideal_gain/2}
Eo2n OUT2N VCM VG2P VG2N {ideal_gain/2}
C2p VG2P OUT2P {ideal_c2}
C2n VG2N OUT2N {ideal_c2}
Sap OUT1P DAP P2D VSS swm
Sdap DAP VCM P1D VSS swm
San OUT1N DAN P2D VSS swm
Sdan DAN VCM P1D VSS swm
St2rp TOP2P VCMI P2 VSS swm
St2gp TOP2P VG2P P1 VSS swm
St2rn TOP2N VCMI P2 VSS swm
St2gn TOP2N VG2N P1 VSS swm
Cap TOP2P DAP {ideal_ca}
Can TOP2N DAN {ideal_ca}
.ends resonator
