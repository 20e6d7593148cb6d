* Resonator ring: the start-up state, a one-period differential kick, then ten sampled periods of zero input
* Each integrator's output is sampled once a period while its integrator holds, and benches/ring_post.py fits
* the two as a two-state recursion with a constant (midtank.measure.recursion_fit).
.param kick=0.1
.param cout=150f

* SUPPLIES, BIAS AND CLOCK
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vcm vcm 0 0.9
* CLK is high, and p1 active, from 12.5 ns to 37.5 ns of each period: integrator 1 holds in p1 (mid-phase at
* 25 ns) and integrator 2 in p2 (at whole periods).
Vclk clk 0 pulse(0 {vdd} 12.45n 100p 100p 24.9n 50n)

* KICK
* Two periods of start-up, then the input is +-kick/2 from 100 ns to 150 ns, which Cin samples in the p1 of
* period 2.
Vinp inp 0 pwl(0 0.9 100n 0.9 100.1n {0.9 + kick/2} 150n {0.9 + kick/2} 150.1n 0.9)
Vinn inn 0 pwl(0 0.9 100n 0.9 100.1n {0.9 - kick/2} 150n {0.9 - kick/2} 150.1n 0.9)

Xdut vdd 0 clk ibias vcm inp inn out1p out1n out2p out2n resonator

* QUANTIZER LOAD
Cl1p out1p 0 {cout}
Cl1n out1n 0 {cout}
Cl2p out2p 0 {cout}
Cl2n out2n 0 {cout}

* START-UP STATE
* The clock generator starts with CLK low; every floating plate and both outputs of each integrator are held
* at rest during the operating point and released at t = 0. A plain deck has no corner of its own, so it
* takes the typical values, and the start-up check below fails a run whose state still moves.
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1d)=0 v(xdut.p1db)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p2d)={vdd} v(xdut.p2db)=0
.include startup/tt.spice

* interp writes the transient at every half period, interpolated between time points, where one of the two
* integrators holds.
.option interp
* A tolerance of 1e-4 is needed for the charge that the switches inject: at the default 1e-3 the f0 error
* moved by 0.6 percentage point with the largest time step (resonator note, Benches).
.option reltol=1e-4
* KLU solves the extracted netlist several times faster than the default solver.
.option klu

.control
set num_threads=1
set wr_singlescale
set numdgt=9
* The kick reaches integrator 1 in the p1 at 175 ns and integrator 2 at 200 ns; ten samples of each from there.
* A largest step of 0.5 ns holds f0 within 0.005 point and Q within 1% of a 0.05 ns step after extraction;
* without one ngspice steps up to 13 ns across the phase edges (resonator note, Benches).
tran 25n 650n 0 0.5n
let one = v(out1p) - v(out1n)
let two = v(out2p) - v(out2n)
wrdata ring.data one two

.include startup/check.sp
.endc
.end
