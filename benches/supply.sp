* Resonator supply current: zero input from the start-up state, averaged over the ten periods after two of start-up
* IBIAS is drawn from the same supply source, so the figure is the VDD current plus IBIAS.
.param cout=150f

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vcm vcm 0 0.9
Vclk clk 0 pulse(0 {vdd} 12.45n 100p 100p 24.9n 50n)
Vinp inp 0 0.9
Vinn inn 0 0.9

Xdut vdd 0 clk ibias vcm inp inn out1p out1n out2p out2n resonator

* QUANTIZER LOAD
Cl1p out1p 0 {cout}
Cl1n out1n 0 {cout}
Cl2p out2p 0 {cout}
Cl2n out2n 0 {cout}

* START-UP STATE, as in the ring bench
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1d)=0 v(xdut.p1db)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p2d)={vdd} v(xdut.p2db)=0
.include startup/tt.spice

* At the default tolerance of 1e-3 the common mode drifts by about 5 mV a period on the schematic and the
* average moves by 1 to 3 uA; 1e-4 holds both (resonator note, Start-up state).
.option reltol=1e-4
.option klu

.control
set num_threads=1
tran 0.05n 600n 0 0.2n
meas tran iavg avg i(vdd) from=100n to=600n
let idd_ua = -iavg * 1e6
print idd_ua
.include startup/check.sp
.endc
.end
