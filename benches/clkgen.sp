* Clock generator timing at the switches, with the switch loads and conductance replicas
* Each phase line carries 30 fF of routing to its switches, as the driver sizing assumes.
.param cwire=30f
.csparam gstep={vdd/18}
.csparam gstop={vdd*(1 + 1/36)}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vcp vcn vcmi bias

* CLOCK GENERATOR
Vclk clk 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Xdut vddc 0 clk p1 p1b p2 p2b p1d p1db p2d p2db clkgen
* HSPICE mode solves every point of the sweep below from scratch, and without a guess for every net
* of the clock generator each point needs gmin stepping, up to a second a point at ff_cold. The guess
* is the state with CLK low.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0
.nodeset v(xdut.clkb)={vdd} v(xdut.clkd)=0
.nodeset v(xdut.e1)=0 v(xdut.e1s)={vdd} v(xdut.a1)={vdd} v(xdut.b1)=0 v(xdut.o11)={vdd} v(xdut.e1d)=0
.nodeset v(xdut.ad1)={vdd} v(xdut.ad1s)={vdd} v(xdut.bd1)=0 v(xdut.f11)={vdd} v(xdut.f1)=0
.nodeset v(xdut.e2)={vdd} v(xdut.e2s)={vdd} v(xdut.a2)=0 v(xdut.b2)={vdd} v(xdut.o21)=0 v(xdut.e2d)={vdd}
.nodeset v(xdut.ad2)=0 v(xdut.ad2s)={vdd} v(xdut.bd2)={vdd} v(xdut.f21)=0 v(xdut.f2)={vdd}

* NODE VOLTAGES OF THE LOADS
Etvcmi tvcmi 0 vcmi 0 1
Etvbn tvbn 0 ibias 0 1
Vtvcm tvcm 0 0.9

* LOADS ON P1 AND P2
* Half of the cmfb switches sit at VCM or an output, the other half at VBN or the CMFB node.
Xl1t1 vdd 0 tvcmi tvcmi p1 p1b tgate_top
Xl1t2 vdd 0 tvcmi tvcmi p1 p1b tgate_top
Xl1t3 vdd 0 tvcmi tvcmi p1 p1b tgate_top
Xl1t4 vdd 0 tvcmi tvcmi p1 p1b tgate_top
Xl1c1 vdd 0 tvcm tvcm p1 p1b tgate_cmfb
Xl1c2 vdd 0 tvcm tvcm p1 p1b tgate_cmfb
Xl1c3 vdd 0 tvcm tvcm p1 p1b tgate_cmfb
Xl1c4 vdd 0 tvcm tvcm p1 p1b tgate_cmfb
Xl1c5 vdd 0 tvbn tvbn p1 p1b tgate_cmfb
Xl1c6 vdd 0 tvbn tvbn p1 p1b tgate_cmfb
Xl1c7 vdd 0 tvbn tvbn p1 p1b tgate_cmfb
Xl1c8 vdd 0 tvbn tvbn p1 p1b tgate_cmfb

Xl2t1 vdd 0 tvcmi tvcmi p2 p2b tgate_top
Xl2t2 vdd 0 tvcmi tvcmi p2 p2b tgate_top
Xl2t3 vdd 0 tvcmi tvcmi p2 p2b tgate_top
Xl2t4 vdd 0 tvcmi tvcmi p2 p2b tgate_top
Xl2c1 vdd 0 tvcm tvcm p2 p2b tgate_cmfb
Xl2c2 vdd 0 tvcm tvcm p2 p2b tgate_cmfb
Xl2c3 vdd 0 tvcm tvcm p2 p2b tgate_cmfb
Xl2c4 vdd 0 tvcm tvcm p2 p2b tgate_cmfb
Xl2c5 vdd 0 tvbn tvbn p2 p2b tgate_cmfb
Xl2c6 vdd 0 tvbn tvbn p2 p2b tgate_cmfb
Xl2c7 vdd 0 tvbn tvbn p2 p2b tgate_cmfb
Xl2c8 vdd 0 tvbn tvbn p2 p2b tgate_cmfb

* LOADS ON P1D AND P2D
Xl1i1 vdd 0 tvcm tvcm p1d p1db tgate_input
Xl1i2 vdd 0 tvcm tvcm p1d p1db tgate_input
Xl1o1 vdd 0 tvcm tvcm p1d p1db tgate_output
Xl1o2 vdd 0 tvcm tvcm p1d p1db tgate_output
Xl1v1 vdd 0 tvcm tvcm p1d p1db tgate_vcm
Xl1v2 vdd 0 tvcm tvcm p1d p1db tgate_vcm

Xl2v1 vdd 0 tvcm tvcm p2d p2db tgate_vcm
Xl2v2 vdd 0 tvcm tvcm p2d p2db tgate_vcm
Xl2v3 vdd 0 tvcm tvcm p2d p2db tgate_vcm
Xl2v4 vdd 0 tvcm tvcm p2d p2db tgate_vcm
Xl2o1 vdd 0 tvcm tvcm p2d p2db tgate_output
Xl2o2 vdd 0 tvcm tvcm p2d p2db tgate_output

* ROUTING TO THE SWITCHES
Cw1 p1 0 {cwire}
Cw2 p1b 0 {cwire}
Cw3 p2 0 {cwire}
Cw4 p2b 0 {cwire}
Cw5 p1d 0 {cwire}
Cw6 p1db 0 {cwire}
Cw7 p2d 0 {cwire}
Cw8 p2db 0 {cwire}

* CONDUCTANCE REPLICAS
* Every replica sits at its node voltage with 5 mV across it, and its gates follow the swept rg and rgb.
* The ammeter vr_KIND_NODE on the low side carries the switch current.
Vrg rg 0 0
Vrgb rgb 0 0

Eavcmi avcmi_x 0 vcmi 0 1
Vavcmi avcmi avcmi_x 2.5m
Ebvcmi bvcmi 0 vcmi 0 1
Vr_top_vcmi btop bvcmi -2.5m
Xrtop vdd 0 avcmi btop rg rgb tgate_top

Eavbn avbn_x 0 ibias 0 1
Vavbn avbn avbn_x 2.5m
Ebvbn bvbn 0 ibias 0 1
Vr_cmfb_vbn bcmfbvbn bvbn -2.5m
Xrcmfbvbn vdd 0 avbn bcmfbvbn rg rgb tgate_cmfb

Va0p7 a0p7 0 0.7025
Va0p9 a0p9 0 0.9025
Va1p1 a1p1 0 1.1025

Vr_cmfb_0p7 bcmfb0p7 0 0.6975
Vr_cmfb_0p9 bcmfb0p9 0 0.8975
Vr_cmfb_1p1 bcmfb1p1 0 1.0975
Xrcmfb0p7 vdd 0 a0p7 bcmfb0p7 rg rgb tgate_cmfb
Xrcmfb0p9 vdd 0 a0p9 bcmfb0p9 rg rgb tgate_cmfb
Xrcmfb1p1 vdd 0 a1p1 bcmfb1p1 rg rgb tgate_cmfb

Vr_vcm_0p7 bvcm0p7 0 0.6975
Vr_vcm_0p9 bvcm0p9 0 0.8975
Vr_vcm_1p1 bvcm1p1 0 1.0975
Xrvcm0p7 vdd 0 a0p7 bvcm0p7 rg rgb tgate_vcm
Xrvcm0p9 vdd 0 a0p9 bvcm0p9 rg rgb tgate_vcm
Xrvcm1p1 vdd 0 a1p1 bvcm1p1 rg rgb tgate_vcm

Vr_input_0p7 binput0p7 0 0.6975
Vr_input_0p9 binput0p9 0 0.8975
Vr_input_1p1 binput1p1 0 1.0975
Xrinput0p7 vdd 0 a0p7 binput0p7 rg rgb tgate_input
Xrinput0p9 vdd 0 a0p9 binput0p9 rg rgb tgate_input
Xrinput1p1 vdd 0 a1p1 binput1p1 rg rgb tgate_input

Vr_output_0p7 boutput0p7 0 0.6975
Vr_output_0p9 boutput0p9 0 0.8975
Vr_output_1p1 boutput1p1 0 1.0975
Xroutput0p7 vdd 0 a0p7 boutput0p7 rg rgb tgate_output
Xroutput0p9 vdd 0 a0p9 boutput0p9 rg rgb tgate_output
Xroutput1p1 vdd 0 a1p1 boutput1p1 rg rgb tgate_output

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Conductance tables, G inner and GB outer, in 0.1 V steps at 1.8 V. The grid is coarse because every
* point costs a full operating point; the fast edges at the switches keep the error under 2 ps.
dc vrg 0 $&gstop $&gstep vrgb 0 $&gstop $&gstep
wrdata clkgen_dc.data v(rg) v(rgb) i(vr_top_vcmi) i(vr_cmfb_vbn) i(vr_cmfb_0p7) i(vr_cmfb_0p9) i(vr_cmfb_1p1) i(vr_vcm_0p7) i(vr_vcm_0p9) i(vr_vcm_1p1) i(vr_input_0p7) i(vr_input_0p9) i(vr_input_1p1) i(vr_output_0p7) i(vr_output_0p9) i(vr_output_1p1)

* half a period of start-up, one measured period and the edges that close it
tran 10p 78n 0 10p
let idd = -1e6*i(vddc)
meas tran idd_ua avg idd from=25n to=75n
wrdata clkgen_tran.data v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p1db) v(p2d) v(p2db)
.endc
.end
