* Resonator start-up state: zero input for 24 periods from the state at rest at the corner, every held node
* written each half period. midtank startup fits each node's samples at whole periods with the ring's own pole
* pair and writes its constant, the node's value at rest, to benches/startup/CORNER.spice.
.param cout=150f

* SUPPLIES, BIAS AND CLOCK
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

* START-UP STATE: the runner puts in the corner's state, so each run of midtank startup starts from the last
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1d)=0 v(xdut.p1db)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p2d)={vdd} v(xdut.p2db)=0
.include startup/tt.spice

.option interp
.option reltol=1e-4
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 25n 1200n 0 0.2n
wrdata startup.data v(out1p) v(out1n) v(out2p) v(out2n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.top1p) v(xdut.top1n) v(xdut.top2p) v(xdut.top2n) v(xdut.dinp) v(xdut.dinn) v(xdut.dfbp) v(xdut.dfbn) v(xdut.dap) v(xdut.dan) v(xdut.cm1) v(xdut.cm2) v(xdut.rt1p) v(xdut.rt1n) v(xdut.rb1p) v(xdut.rb1n) v(xdut.rt2p) v(xdut.rt2n) v(xdut.rb2p) v(xdut.rb2n) v(xdut.vcmi)
.endc
.end
