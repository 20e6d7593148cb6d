* Resonator settling: the first transfer of each integrator after a step, clocked and held
* Three runs of the same stimulus. Run 0 is clocked throughout. Run 1 holds the p2 of period 4,
* integrator 1's first integration after the step, and run 2 the p1 of period 5, integrator 2's; each
* held phase lasts 250 ns, ten half periods. benches/settle_post.py takes the settling error of each
* integrator as |v(end) - v(final)| / |v(final) - v(start)| (architecture, Settling error definition).
* The three run one after the other in one ngspice process.
.param hold=0
.param cout=150f
.csparam high={0.95*vdd}
.csparam low={0.05*vdd}

* SUPPLIES, BIAS AND CLOCK
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vcm vcm 0 0.9
* CLK is high, and p1 active, from 12.5 ns to 37.5 ns of each period. The held runs keep CLK low from
* 250 ns or high from 275 ns, half a phase after its last edge, so no edge moves.
Vclkr clkr 0 pulse(0 {vdd} 12.45n 100p 100p 24.9n 50n)
Bclk clk 0 v = {hold} == 1 ? (time < 250e-9 ? v(clkr) : 0) : ({hold} == 2 ? (time < 275e-9 ? v(clkr) : {vdd}) : v(clkr))

* STIMULUS
* Two periods of start-up. The inputs of periods 2 and 3 (+112.5 mV and -112.5 mV differential) bring
* integrator 1 to -225 mV and integrator 2 to -225 mV; the step of period 4 (+225 mV) then moves
* integrator 1 by +450 mV, to +225 mV, and integrator 2 in the next p1 by a1 times that, to +225 mV.
* Both transfers are 450 mV, and no output leaves +-225 mV differential.
Vinp inp 0 pwl(0 0.9 100n 0.9 100.1n 0.95625 150n 0.95625 150.1n 0.84375 200n 0.84375 200.1n 1.0125 250n 1.0125 250.1n 0.9)
Vinn inn 0 pwl(0 0.9 100n 0.9 100.1n 0.84375 150n 0.84375 150.1n 0.95625 200n 0.95625 200.1n 0.7875 250n 0.7875 250.1n 0.9)

Xdut vdd 0 clk ibias vcm inp inn out1p out1n out2p out2n resonator

* QUANTIZER LOAD
Cl1p out1p 0 {cout}
Cl1n out1n 0 {cout}
Cl2p out2p 0 {cout}
Cl2n out2n 0 {cout}

* The tolerances hold the numerical floor of the deck well under the errors it compares (resonator note,
* Settle bench).
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
* KLU for the extracted netlist, as in the ring bench.
.option klu
* 1 aF from every node to ground. Without it, at these tolerances, the transient's Newton steps fail to
* converge for some orders of the extracted netlist's cards, which change from one extraction of the same
* layout to the next, and the deck does not end within its time limit; with it every order tried ran, and the
* settle figures moved by at most 0.06% of themselves (resonator note, Benches).
.option cshunt=1e-18

.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1d)=0 v(xdut.p1db)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p2d)={vdd} v(xdut.p2db)=0
* START-UP STATE: benches/corner_run.py puts in the state of the corner that signoff runs
.include startup/tt.spice

.control
set num_threads=1
* twelve digits, so a 1 uV difference on a 450 mV transfer keeps its own digits
set numdgt=12
* RUN 0, CLOCKED
alterparam hold=0
reset
tran 0.05n 300n 0 0.2n
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
* Each phase ends where the first of its top-plate lines, P2 or its complement P2B (P1, P1B), leaves
* its rail by 5% of VDD, before either edge couples into the virtual ground. Each phase starts at the
* CLK edge that begins it, while the output still holds.
meas tran start1 find d1 at=237.45n
meas tran fall1 when v(xdut.p2)=$&high fall=1 from=250n
meas tran rise1 when v(xdut.p2b)=$&low rise=1 from=250n
compose edges1 values $&fall1 $&rise1
let tend1 = vecmin(edges1)
meas tran end1 find d1 at=$&tend1
meas tran start2 find d2 at=262.45n
meas tran fall2 when v(xdut.p1)=$&high fall=1 from=275n
meas tran rise2 when v(xdut.p1b)=$&low rise=1 from=275n
compose edges2 values $&fall2 $&rise2
let tend2 = vecmin(edges2)
meas tran end2 find d2 at=$&tend2
echo "phase ends at $&tend1 s and $&tend2 s"
print start1 > settle.values
print end1 >> settle.values
print start2 >> settle.values
print end2 >> settle.values
.include startup/check.sp
* RUN 1, INTEGRATOR 1 HELD
alterparam hold=1
reset
tran 0.05n 490n 0 0.2n
let d1 = v(out1p) - v(out1n)
meas tran final1 find d1 at=487.45n
print final1 >> settle.values
* RUN 2, INTEGRATOR 2 HELD
alterparam hold=2
reset
tran 0.05n 515n 0 0.2n
let d2 = v(out2p) - v(out2n)
meas tran final2 find d2 at=512.45n
print final2 >> settle.values
.endc
.end
