Ideal-element switched-capacitor LDI resonator ring bench
.param gain = 300
.param c1 = 1p
.param c2 = 1p
.param cin = 1p
.param ca = 1.41421p
.param cb = 1.41421p
.param kick = 0.1

* CLOCKS
* Edges cross 0.9 V: p2 rises at 0.5 ns and falls at 24.5 ns, p1 rises at 25.5 ns and falls at 49.5 ns,
* and the delayed copies follow each edge by 0.4 ns. Each whole period then falls in the gap after p1,
* where integrator 2 holds the output that is sampled.
Vp1 p1 0 PULSE(0 1.8 25.45n 0.1n 0.1n 23.9n 50n)
Vp2 p2 0 PULSE(0 1.8 0.45n 0.1n 0.1n 23.9n 50n)
Vp1d p1d 0 PULSE(0 1.8 25.85n 0.1n 0.1n 23.9n 50n)
Vp2d p2d 0 PULSE(0 1.8 0.85n 0.1n 0.1n 23.9n 50n)
.model swm sw vt=0.9 vh=0 ron=10 roff=1e12

* KICK
* One period of input from 12.5 ns to 62.5 ns, covering the first p1 window, then zero.
Vinp inp 0 PWL(0 0 12.45n 0 12.55n {kick/2} 62.45n {kick/2} 62.55n 0)
Einn inn 0 inp 0 -1

* INTEGRATOR 1
Eo1p out1p 0 vg1n vg1p {gain/2}
Eo1n out1n 0 vg1p vg1n {gain/2}
C1p vg1p out1p {c1}
C1n vg1n out1n {c1}

* input branch
Sinp1 inp xinp p1d 0 swm
Sinp2 xinp 0 p2d 0 swm
Sinp3 yinp 0 p1 0 swm
Sinp4 yinp vg1p p2 0 swm
Cinp xinp yinp {cin}
Sinn1 inn xinn p1d 0 swm
Sinn2 xinn 0 p2d 0 swm
Sinn3 yinn 0 p1 0 swm
Sinn4 yinn vg1n p2 0 swm
Cinn xinn yinn {cin}

* feedback branch
* Crossed: the positive side of integrator 2 feeds the negative side of integrator 1, which closes the loop
* as negative feedback.
Sbp1 out2n xbp p1d 0 swm
Sbp2 xbp 0 p2d 0 swm
Sbp3 ybp 0 p1 0 swm
Sbp4 ybp vg1p p2 0 swm
Cbp xbp ybp {cb}
Sbn1 out2p xbn p1d 0 swm
Sbn2 xbn 0 p2d 0 swm
Sbn3 ybn 0 p1 0 swm
Sbn4 ybn vg1n p2 0 swm
Cbn xbn ybn {cb}

* INTEGRATOR 2
Eo2p out2p 0 vg2n vg2p {gain/2}
Eo2n out2n 0 vg2p vg2n {gain/2}
C2p vg2p out2p {c2}
C2n vg2n out2n {c2}

* coupling branch
Sap1 out1p xap p2d 0 swm
Sap2 xap 0 p1d 0 swm
Sap3 yap 0 p2 0 swm
Sap4 yap vg2p p1 0 swm
Cap xap yap {ca}
San1 out1n xan p2d 0 swm
San2 xan 0 p1d 0 swm
San3 yan 0 p2 0 swm
San4 yan vg2n p1 0 swm
Can xan yan {ca}

.option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 method=gear maxord=2
* interp writes the transient only at whole periods, interpolated between time points; integrator 2 holds
* its output from the end of p1 to the start of p2, so the value there is the sample itself.
.option interp

.control
set num_threads=1
* The kick first shows at integrator 2 in the sample at 100 ns, so 122 periods leave 120 of ringing.
let periods = 122
let tstop = periods * 50n
tran 50n $&tstop 0 0.05n
let ring = v(out2p) - v(out2n)
wrdata ring.data ring
.endc
.end
