* Resonator ring: a one-period differential kick, then 14 sampled periods of zero input
* Integrator 2's output is sampled once a period while it holds the value it reached at the end of p1,
* and benches/ring_post.py fits the samples with midtank.measure.ring_fit.
.param kick=0.1
.param cout=150f

* SUPPLIES, BIAS AND CLOCK
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vcm vcm 0 0.9
* CLK is high, and p1 active, from 12.5 ns to 37.5 ns of each period, so every whole period falls in p2,
* where integrator 2 holds its output.
Vclk clk 0 pulse(0 {vdd} 12.45n 100p 100p 24.9n 50n)

* KICK
* Eight periods of start-up, then the input is +-kick/2 from 400 ns to 450 ns, which Cin samples in the
* p1 of period 8.
Vinp inp 0 pwl(0 0.9 400n 0.9 400.1n {0.9 + kick/2} 450n {0.9 + kick/2} 450.1n 0.9)
Vinn inn 0 pwl(0 0.9 400n 0.9 400.1n {0.9 - kick/2} 450n {0.9 - kick/2} 450.1n 0.9)

Xdut vdd 0 clk ibias vcm inp inn out1p out1n out2p out2n resonator

* QUANTIZER LOAD
Cl1p out1p 0 {cout}
Cl1n out1n 0 {cout}
Cl2p out2p 0 {cout}
Cl2n out2n 0 {cout}

* START-UP GUESS: clock generator with CLK low, outputs at VCM, virtual grounds at VCMI, CMFB nodes at VBN
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1d)=0 v(xdut.p1db)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p2d)={vdd} v(xdut.p2db)=0
.nodeset v(out1p)=0.9 v(out1n)=0.9 v(out2p)=0.9 v(out2n)=0.9
.nodeset v(xdut.vcmi)=1.39 v(xdut.vg1p)=1.39 v(xdut.vg1n)=1.39 v(xdut.vg2p)=1.39 v(xdut.vg2n)=1.39 v(xdut.cm1)=0.69 v(xdut.cm2)=0.69

* interp writes the transient only at whole periods, interpolated between time points; integrator 2
* holds its output there, so each value is the sample itself.
.option interp
* A tolerance of 1e-4 is needed for the charge that the switches inject: at the default 1e-3 the f0 error
* of the same run moved by 0.6 percentage point with the largest time step, and at 1e-4 it stays within
* 0.02 point from a largest step of 0.05 ns to none (resonator note, Benches).
.option reltol=1e-4
* KLU solves the extracted netlist, some 10,000 resistors, in 7.7 CPU minutes at tt, where the default
* solver had not finished after 14; on the schematic both give the same f0 error within 0.001 point.
.option klu

.control
set num_threads=1
set wr_singlescale
* The kick reaches integrator 2 in the sample at 500 ns; 14 samples from there (resonator note, Bench
* times: cut from 20 for CI time).
let tstop = 500n + 13 * 50n
tran 50n $&tstop
let ring = v(out2p) - v(out2n)
let one = v(out1p) - v(out1n)
wrdata ring.data ring one
.endc
.end
