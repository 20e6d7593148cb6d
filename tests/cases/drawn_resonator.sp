Resonator ring bench with transconductors of finite gm and the drawn switches and plate nets
* The topology of the resonator top cell (shared top plates of Cin and Cb, driven plates on the delayed
* phases) with ideal elements in place of the devices: each OTA is a transconductor with an output
* resistance and capacitance, each switch a resistor, and each plate net and virtual ground carries a
* capacitance to ground. VCM and VCMI are the ground. The values are those of the first layout at tt in
* the loop model (midtank.predict.drawn_loop with views/if5m/parasitics.toml): the drawn capacitors, each
* node's wiring in the differential half circuit with the junctions on it, the OTA's input and the on
* switch's gate on each virtual ground, and each switch's worst on-resistance with the wire in series.
.param gm = 1.4m
.param gain = 1938
.param cota = 16.4f
.param cload1 = 497f
.param cload2 = 491f
.param cvg1 = 283f
.param cvg2 = 332f
.param ctop1 = 173f
.param ctop2 = 170f
.param cdin = 173f
.param cdfb = 190f
.param cda = 170f
.param c1 = 190.6f
.param c2 = 190.6f
.param cin = 190.6f
.param cb = 190.6f
.param ca = 381.2f
.param rground = 582
.param rreset = 500
.param rvcm = 341
.param rsignal = 484
.param kick = 0.1

* CLOCKS
* Edges cross 0.9 V: p2 rises at 0.5 ns and falls at 24.5 ns, p1 rises at 25.5 ns and falls at 49.5 ns,
* and the delayed copies follow each edge by 0.4 ns.
Vp1 p1 0 PULSE(0 1.8 25.45n 0.1n 0.1n 23.9n 50n)
Vp2 p2 0 PULSE(0 1.8 0.45n 0.1n 0.1n 23.9n 50n)
Vp1d p1d 0 PULSE(0 1.8 25.85n 0.1n 0.1n 23.9n 50n)
Vp2d p2d 0 PULSE(0 1.8 0.85n 0.1n 0.1n 23.9n 50n)
.model swground sw vt=0.9 vh=0 ron={rground} roff=1e12
.model swreset sw vt=0.9 vh=0 ron={rreset} roff=1e12
.model swvcm sw vt=0.9 vh=0 ron={rvcm} roff=1e12
.model swsig sw vt=0.9 vh=0 ron={rsignal} roff=1e12

* KICK
Vinp inp 0 PWL(0 0 12.45n 0 12.55n {kick/2} 62.45n {kick/2} 62.55n 0)
Einn inn 0 inp 0 -1

* OTAS
* The current into OUTP is gm/2 (VGN - VGP), so the half circuit is an inverting transconductor of gm.
Gota1p out1p 0 vg1p vg1n {gm/2}
Gota1n out1n 0 vg1n vg1p {gm/2}
Gota2p out2p 0 vg2p vg2n {gm/2}
Gota2n out2n 0 vg2n vg2p {gm/2}
Ro1p out1p 0 {gain/gm}
Ro1n out1n 0 {gain/gm}
Ro2p out2p 0 {gain/gm}
Ro2n out2n 0 {gain/gm}
Co1p out1p 0 {cota + cload1}
Co1n out1n 0 {cota + cload1}
Co2p out2p 0 {cota + cload2}
Co2n out2n 0 {cota + cload2}
Cvg1p vg1p 0 {cvg1}
Cvg1n vg1n 0 {cvg1}
Cvg2p vg2p 0 {cvg2}
Cvg2n vg2n 0 {cvg2}

* INTEGRATOR 1
C1p vg1p out1p {c1}
C1n vg1n out1n {c1}
St1rp top1p 0 p1 0 swreset
St1gp top1p vg1p p2 0 swground
St1rn top1n 0 p1 0 swreset
St1gn top1n vg1n p2 0 swground
Ct1p top1p 0 {ctop1}
Ct1n top1n 0 {ctop1}
Sinp inp dinp p1d 0 swsig
Sdinp dinp 0 p2d 0 swvcm
Sinn inn dinn p1d 0 swsig
Sdinn dinn 0 p2d 0 swvcm
Cdinp dinp 0 {cdin}
Cdinn dinn 0 {cdin}
Cinp top1p dinp {cin}
Cinn top1n dinn {cin}
* the feedback is crossed, which makes the loop's feedback negative
Sfbp out2n dfbp p1d 0 swsig
Sdfbp dfbp 0 p2d 0 swvcm
Sfbn out2p dfbn p1d 0 swsig
Sdfbn dfbn 0 p2d 0 swvcm
Cdfbp dfbp 0 {cdfb}
Cdfbn dfbn 0 {cdfb}
Cbp top1p dfbp {cb}
Cbn top1n dfbn {cb}

* INTEGRATOR 2
C2p vg2p out2p {c2}
C2n vg2n out2n {c2}
St2rp top2p 0 p2 0 swreset
St2gp top2p vg2p p1 0 swground
St2rn top2n 0 p2 0 swreset
St2gn top2n vg2n p1 0 swground
Ct2p top2p 0 {ctop2}
Ct2n top2n 0 {ctop2}
Sap out1p dap p2d 0 swsig
Sdap dap 0 p1d 0 swvcm
San out1n dan p2d 0 swsig
Sdan dan 0 p1d 0 swvcm
Cdap dap 0 {cda}
Cdan dan 0 {cda}
Cap top2p dap {ca}
Can top2n dan {ca}

.option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 method=gear maxord=2
* interp writes the transient every half period: at whole periods integrator 1 ends its hold, and half a
* period later integrator 2 ends its own.
.option interp

.control
set num_threads=1
let periods = 40
let tstop = periods * 50n
tran 25n $&tstop 0 0.05n
let ring1 = v(out1p) - v(out1n)
let ring2 = v(out2p) - v(out2n)
wrdata ring.data ring1 ring2
.endc
.end
