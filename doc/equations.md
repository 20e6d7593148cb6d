# Design equations

midtank sizes the resonator from hand equations, so a sizing takes seconds and no trial runs a transient. The equations live in `midtank.design`, the specification in specs/if5m.toml (`midtank.spec`), and `midtank size specs/if5m.toml` applies both with the OTA model of the OTA design note. Each equation has a test against a hand calculation, and the loop and settling equations are also held against ngspice runs of ideal-element circuits.

## Specification

specs/if5m.toml gives every value with its unit ("20 MHz", "150 fF"), and `midtank.spec` refuses a missing field, an unknown unit or a unit of the wrong kind, naming the field. The equations of this release hold for f0 = fs/4 only, so any other ratio is refused. The limits equal those of the locked sign-off limits, which tests/test_spec.py checks, so the two can't drift. Besides the limits the file holds the design margins, the share of each limit that sizing may use:

| Margin | Value | Use |
|---|---|---|
| q_criterion | 2.31 | Q target = 2.31 x sqrt(3) f0/BW = 20.0 |
| f0_error | 0.5 | sizing keeps the finite-gain f0 shift within 0.5% |
| noise | 0.85 | sizing keeps the noise within 255 nV/rtHz |
| settle_error | 0.7 | sizing keeps each integrator's settling error within 0.07% |

It also holds the 150 fF load on each output and the 400 mV differential settle step of the resonator note.

## Criterion

The Advanced Delta-Sigma lecture, section NLCOTD: High-Q Resonator, asks for Q >> sqrt(3) f0/BW for a small loss of SQNR. With f0 = 5 MHz and BW = 1 MHz that is 8.66, and the Q row of 20 is 2.31 times it.

## Capacitor ratios

a1 a2 = 2 puts the poles at z = +-j. `design.ratios` lists every unit choice (Ca/C2 and Cb/C1 in lowest terms, Cin = b C1 with b = 1) whose product is exactly 2, fewest units first. A relative error e in the product moves f0 by 2e/pi, 0.64 e, so one extra unit in a Cb of N units moves f0 by about 64/N percent. The swing ratio at fs/4 is |V2|/|V1| = a1/sqrt(2), and the first sizing keeps it within a factor sqrt(2) of one.

## Finite gain

Integrator i with DC gain A has the pole p_i = (1 + (1 + P_i)/A)/(1 + (1 + S_i)/A) and the gain factor g_i = 1/(1 + (1 + S_i)/A), where S_i is every capacitance on its virtual ground in the integration phase over C_i and P_i the part of it that the virtual ground keeps through the hold (its wiring and the OTA's input). The sampling capacitors and the top-plate net are reset to VCMI every period and lose their charge at -x/A, while the virtual ground's own capacitance keeps it, so only S_i - P_i leaks. The architecture's pole, (1 + 1/A) over the same denominator, takes P_i = 0 and overstates the leak. On the resonator with ideal elements and the drawn capacitances (second simulation below, gm of 20 mS so that nothing is missing) ngspice reads f0 -0.2661% and Q 524.6, the pole with P_i gives the same to the digits shown, and the pole without it -0.2133% and 337.1.

`design.resonance` takes the loop's poles from its state matrix (section Settling in the loop) and Q = theta/(2 ln(1/r)) from the radius of the upper pole, negative for a ring that grows. With every transfer complete the matrix gives the roots of z^2 - (p1 + p2 - g1 g2 a1 a2) z + p1 p2 = 0 (tests/test_design.py). The hand check b = 1, a1 = a2 = sqrt(2), A = 300 without parasitics gives f0 0.82% low and Q = 123.

## Settling

An integrator in its integration phase is solved from its nodal equations: the sampling capacitors behind the series resistance of their two switches, the virtual ground with its parasitic and C1, the output with the 150 fF load, the common-mode sense capacitor and the OTA's own capacitance, and the next stage's sampling capacitor behind its own two switches. The OTA is its pair gm with the folding-node pole as a second pole. The closed-loop time constant of the single-pole case is C_Leff/(beta gm) with C_Leff = C_L + Cs_next + C_i (1 - beta). The OTA slews while the differential input exceeds I_tail/gm, at the differential source current over C_Leff, and settles linearly after. The error follows the midtank architecture, section Settling error definition: |v(t_end) - v_final| / |v_final - v_start|, where v_start is the output before any charge moves. With a 400 mV step, 22 ns are available (half a period less 1 ns of non-overlap and 2 ns of edges).

The equation was held against an ideal transconductor in ngspice (tests/cases/one_integrator.sp, 0.9 mS, 480 fF sampled, 200 fF integrating): 0.1% settling takes 17.39 ns by the equation and 17.33 ns in ngspice without a switch resistance, and 80.0 ns in both with 20 kOhm in series. That 80 ns is 3.6 times the 22 ns an integrator has, which is why the switch sizes have a floor set by settling (design review, row 3). With 280 fF of the next stage behind 8 kOhm the equation gives the output and the far plate of that capacitor within 5% of ngspice at 20 ns and 40 ns (tests/test_design.py). The far plate lags the output, so sizing holds both to the settling share, while the prediction of the settle bench is the output's.

At 7.6 time constants in 22 ns the error is steep in every added delay. With the earlier pair of 20 um at 0.5 um and a 51 fF sense capacitor, 1 kOhm in each switch path took integrator 1 at ss 85 C from 0.035% to 0.14% (a one-off run of `design.settling` on the model's figures). The switches therefore take a real part of the budget, and the pair was made faster (OTA design note, section Hand sizing).

### Mended after the first resonator runs

The first settle bench on the resonator schematic (step 4b, with the design of step 4a: two sub-units a unit, 183.3 fF sense capacitors) read integrator 1 at 0.14% at ss_hot, seven times the 0.019% the equation predicted, and over the 0.1% row. We took the difference apart with one-off ngspice runs:

- The equation itself holds: a static integrator of the same OTA with ideal capacitors of the resonator's values, switch resistances and next-stage capacitor settled a 1 mV step with a time constant of 2.57 ns against 2.50 ns from the equation at ss 85 C.
- In the resonator the tail settled with 3.56 ns, the same for a 10 mV and a 450 mV transfer, so the difference is linear, and the pair's gm in the running resonator (1.246 mS) equals the static bench's.
- Two causes were found and are now in the equation. First, signoff's ss_hot corner pairs the slow devices with the high MIM corner, 2.23 against 2.0 fF/um2, so every array capacitor is 11.5% larger there, which the equation had at nominal. Settling is now taken at that corner (`design.MIM_HIGH`) at every sizing corner, and each prediction at the MIM corner that signoff pairs with its process (high with ss, low with ff). Second, a switch that is on adds its gate capacitance to the nodes it joins: the top-plate switch adds all of its own to the virtual ground (50 fF for one nfet and three pfet fingers) and the output switch half of its own to the output. Replacing the top-plate switches alone by ideal ones halved the bench's error.
- With both, the equation predicts 0.083% for that design at ss_hot against 0.14% measured, and, for the tail_halved copy of the present design, 0.44% and 1.26% at tt and ss_hot against 0.42% and 1.31% measured (tests/report).

The switch bound now depends on the switch sizes through their gate capacitance, so sizing finds the bound again with the gate capacitance of the sizes it last chose, letting a size only grow, until the sizes hold. The split of the unit capacitor is the fewest sub-units at which the OTA with its sense capacitors stays within half the settling share and some switch sizes meet the share. At the former share of half the row, 0.05%, no split left room for the switches: at two and four sub-units the switches grew until their own gate capacitance alone missed the share. At 0.7 of the row (0.07%) four sub-units a unit and 91.6 fF sense capacitors pass, and the settle bench reads integrator 1 at 0.03% to 0.05% on the schematic (resonator note, Results).

The run `midtank size specs/if5m.toml` with the OTA of designs/hand.toml writes build/if5m/design.toml, committed as views/if5m/design.toml:

| Result | Value |
|---|---|
| coefficients | a1 = 2, a2 = 1, b = 1 (units C1 1, Cin 1, Cb 1, C2 1, Ca 2), swing 1.41 |
| unit capacitor | 183.3 fF nominal, four sub-units a unit |
| common-mode capacitors | sense and refresh 91.6 fF each, a side |
| noise at ss 85 C, low capacitor corner | 248 nV/rtHz: Cin, Cb and Ca 110 nV/rtHz each, OTA1 124, OTA2 99 |
| least OTA gain | 55.0 dB (the OTA has 63.6 dB to 67.5 dB) |
| least pair gm, ideal switches, high MIM corner | 887 uS (the OTA has 1235 uS to 1635 uS) |
| switch bound | 0.622 kOhm for the signal kinds, 16.5 kOhm for the refresh switches |
| switches (nfet + pfet fingers) | top 1 + 3, vcm 2 + 1, input 3 + 4, output 3 + 4, cmfb 1 + 1 |
| predicted f0 error with the OTA's gain | -0.12% to -0.18% |
| predicted Q | 495 to 769 |
| predicted settling error, drawn switches, high MIM corner at ss, low at ff | 0.039% (integrator 1, ss 85 C) and 0.0032% (integrator 2) at worst |

The two OTAs carry about half the noise power, so the budget is set by the OTA's load as much as by the sampling capacitors. The faster pair of the OTA design note lowered the OTA noise, so the unit fell from 204.5 fF to 183.3 fF. These figures come from the run `midtank size specs/if5m.toml` on the commit of step 4b.

## Settling in the loop

An integrator that has not settled at the end of its phase passes only part of its charge to the next stage then. `design.transfer` follows the nodal equations of the integration phase and then of the hold, and splits a unit transfer into these parts (`design.Transfer`):

- missing, the part not yet at the output at the end of the phase, and missing_next, the part not yet on the next stage's capacitor, which is the sample the next integrator takes;
- late, the part that reaches the output in the hold, where the OTA goes on working on the charge held by the virtual ground's capacitance and C1;
- lost, missing less late, which stays on the sampling capacitors and the top-plate net behind the opened top switch and is reset to VCMI in the next phase.

The next stage's capacitor also starts each sampling phase empty, because it has just been discharged into its own integrator, and must charge to the output's value x at the start of the phase. behind is the part of x it still lacks at the end, disturbance the output's own deviation then, and shift the change of the held output that the disturbance leaves. The sample counts the charge of the capacitor's top-plate net as well, because that net joins the capacitor's top plate on the next stage's virtual ground.

The loop is a state matrix over one period on (x1, x2, v1), each integrator's output after its hold and the sample of integrator 1 that integrator 2 took (`design.loop_matrix`). Each integrator's step is (p - 1) x + g a v. Of it, 1 - missing_next reaches the next stage, and 1 - missing + late stays at the output, next to (1 - behind) x and (1 + shift) x of the output's own value. The upper pole pair gives f0 and Q.

Hand checks (tests/test_design.py):

- With infinite gain and every missing part of integrator 1 arriving late (missing = late = e), the characteristic polynomial is (1 + 2e) w^2 - 2e w + 1 in w = 1/z. Its z roots have the product 1 + 2e, so e = 1% puts the poles at a radius of sqrt(1.02) and Q at -78.8.
- With every missing part lost (late = 0) the poles stay on the unit circle, and f0 is low by 0.64 e, a gain error.
- A late part just under the damping of finite gain leaves a decaying ring, and one just over it a growing one.
- With ideal switches the late part is what the virtual ground's island holds: late/missing = (Cp + C1)/(Cp + C1 + Cs). Behind a switch much slower than the OTA the missing part is exp(-t/(R Cs)) and all of it is lost. An empty next capacitor behind R lacks exp(-t/(R C)) of the output's value.

The loop is taken at the available time of the settling equation, 22 ns, with the rest of the period as the hold.

## Drawn parasitics

`midtank parasitics NETLIST` reads the netlist that signoff extracted with wire resistance and writes views/if5m/parasitics.toml. For each virtual ground, top plate, driven plate, output and common-mode node it gives the wiring capacitance to VSS and to every other net, summed over the net's pieces, the wire resistance between each switch and each other terminal group on the net (switches, MIM plates, OTA gates and drains) from the net's resistor network, the diffusion area, perimeter and width of every transistor terminal on it, and the parasitic across each integrating capacitor. `midtank size` and `midtank.predict` read it when it exists, and a report test holds it against the fresh extraction of every CI run within 10% a net (tests/report/test_parasitics.py).

`midtank.predict.drawn_loop` turns the view into the loop model (`design.Loop`) at one corner:

- Each node is taken in the differential half circuit, the mean of the P and N sides. A coupling to a net that carries the opposite signal in the phase that matters counts twice, once more than in the net's total, because that net moves the other way. The crossed feedback joins OUT2P to DFBN, so DFBN carries OUT2P's signal while it samples. The coupling between the two plates of a MIM capacitor is part of that capacitor, and the coupling between two nets that a switch joins in the phase is internal to the node.
- Every transistor terminal on the node adds its junction at the node's voltage (VCMI on the virtual grounds and top plates, VCM elsewhere), from its drawn area, perimeter and width and the kit's junction parameters of its model (`midtank.kits.junction`, zero-bias capacitance, grading and built-in voltage of the bottom, sidewall and gate-edge sidewall, read from the model cards under PDK_ROOT).
- The OTA's input counts the pair's Cgd times the pair's gain to the folding node, gm_pair/(gm + gmb) of the PMOS cascode, 98.8 fF at tt against 66.1 fF of Cgg alone. A one-off AC run of the OTA bench at tt on the schematic gave 95.4 fF a side at 10 MHz to 30 MHz.
- The array's capacitors take their drawn value from the view's across table (190.6 fF for a unit of 183.3 fF nominal, the plates' met4 included).
- The wire resistance of each switch path is in series with the switch's worst on-resistance, and each top-plate net sits between the sampling capacitors and its switch.

Ahead of a layout the model keeps its estimate, 10 fF of wiring on each virtual ground and nothing else, and sizing uses only that estimate. With a view, `midtank size` writes the loop with the drawn parasitics at the five sizing corners as the [drawn] table of the design file, beside the estimate's [predicted] table.

## Ring fit

The ring bench fits its samples with `midtank.measure.recursion_fit`. Integrator 1's output, sampled once a period in the p1 where it holds, and integrator 2's, in the following p2, are the state x(n) of the loop, and after the kick the loop is the recursion x(n+1) = A x(n) + c, where c takes the offsets. Least squares gives each row of A with its constant from the ten samples of each output. The pole pair of A, r e^(+-j theta) with r^2 = det A, gives f0 = theta fs/(2 pi) and Q = theta/(2 ln(1/r)), so a ring that grows (r > 1) gives its f0 and a negative Q. The fit fails with fewer than six samples of each output (three unknowns a row leave two degrees of freedom), with outputs that do not ring (a rank below three, or real poles), and with a decay smaller than three standard errors of ln r, which come from the covariance of each row through ln r = ln(det A)/2. Synthetic resonators with Q = 20 and 300 and a growing ring come back within 1%, also with 3 mV offsets, and the recursion and the long form below agree within 0.1% of Q on the same ring (tests/test_measure.py). On the resonator the two agree on the same samples and differ in Q where the long form takes a longer record (resonator note, Ring fit, short form and long form).

`midtank.measure.ring_fit` is the long form, for rings of 12 samples or more: it fits x(n) = c + A r^n cos(theta n + phi) to one output sampled once a period, with the constant c for the offset. It starts from a linear prediction on the first differences, which removes the offset, refines by nonlinear least squares, and drops the samples whose envelope is not above 20 times the rms residual until the kept set stops changing. It fails with fewer than 12 samples, with r >= 1, with a decay smaller than three standard errors of ln r, or when it does not converge, never with a made-up Q. Asked for a growing ring (`growing=True`), it takes r > 1 when ln r is resolved and gives a negative Q (tests/test_measure.py, a ring growing 0.36% a sample). Synthetic rings with Q = 20, 123 and 1000 come back within 1%, also with a 3 mV offset, where a fit without the constant read a true Q of 20 as 41 (design review row 5).

## Second simulation

tests/cases/ideal_resonator.sp is the resonator of ideal elements: VCVS amplifiers of gain A, switches of 10 Ohm, ideal capacitors, b = 1 and a1 = a2 = sqrt(2), kicked for one period and left to ring for 120. The ring fit of its output against `design.resonance` (tests/test_ideal_resonator.py):

| Case | f0 error, ngspice | f0 error, equation | Q, ngspice | Q, equation |
|---|---|---|---|---|
| A = 300 | -0.8223% | -0.8220% | 122.90 | 122.90 |
| A = 3000 | -0.0833% | -0.0830% | 1230.7 | 1230.7 |
| A = 300, one more unit in a Cb of 10 | +5.4522% | +5.4526% | 126.04 | 126.04 |

tests/cases/drawn_resonator.sp has the topology of the resonator top cell (Cin and Cb on one top plate, driven plates on the delayed phases) with transconductors of finite gm, an output resistance for a gain of 1938 and an output capacitance, and resistive switches. Its capacitances and resistances are those of the first layout's loop model at tt: 283 fF and 332 fF on the virtual grounds, 173 fF and 170 fF on the top-plate nets, 170 fF to 190 fF on the driven plates, about 495 fF on each output, and each switch's worst on-resistance with its wire (582 Ohm from a top plate to its virtual ground, 500 Ohm to VCMI, 341 Ohm to VCM and 484 Ohm from an output). tests/test_drawn_resonator.py finds the gm at which integrator 1 leaves 0.1%, 1% and 5% of its transfer missing, runs the ring for 40 periods and fits it as a two-state recursion from the fourth period:

| Missing | gm | f0 error, ngspice | f0 error, model | Q, ngspice | Q, model |
|---|---|---|---|---|---|
| 0.1% | 2.192 mS | -0.3612% | -0.3629% | 708.1 | 711.7 |
| 1% | 1.402 mS | -1.2533% | -1.2650% | -349.1 | -345.0 |
| 5% | 0.889 mS | -5.2549% | -5.2878% | -47.2 | -47.4 |

The bands are 0.05 point of f0 and 10% of Q, of the same sign. At 1% the model splits integrator 1's transfer into 0.44% late and 0.56% lost. Taken as all late, as 10 Ohm switches would make it, the same case would read Q -72.8 against -349.1 in ngspice, so the check fails on a wrong split (design review, row R5b-3). Two terms were found by this check and are now in the model: the next stage's capacitor starting empty (without it a first set of values, 180 fF on each virtual ground and 60 fF on each top plate, read Q -70 in the model against -247 in ngspice at 1.9% missing), and the top-plate net's charge in the sample (without it Q was 11% off at 1%). Each figure is from a run of tests/test_drawn_resonator.py on the commit of step 5b-2.
