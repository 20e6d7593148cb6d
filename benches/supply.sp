* Resonator supply current: zero input, averaged over 10 periods after eight of start-up (the
* architecture's 40 cut for CI time; resonator note, Bench times)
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

.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1d)=0 v(xdut.p1db)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p2d)={vdd} v(xdut.p2db)=0
.nodeset v(out1p)=0.9 v(out1n)=0.9 v(out2p)=0.9 v(out2n)=0.9
.nodeset v(xdut.vcmi)=1.39 v(xdut.vg1p)=1.39 v(xdut.vg1n)=1.39 v(xdut.vg2p)=1.39 v(xdut.vg2n)=1.39 v(xdut.cm1)=0.69 v(xdut.cm2)=0.69

* KLU for the extracted netlist, as in the ring bench.
.option klu

.control
set num_threads=1
tran 0.05n 900n 0 0.2n
meas tran iavg avg i(vdd) from=400n to=900n
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
