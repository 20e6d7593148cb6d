Design review of the resonator plan
===================================

Each row is a fault found in the plan, the fix taken into the design, and the test or run that covers it. Rows 1 to 11 come from the three reviews of the first plan. Rows R2-1 and R2-2 come from the second review of the plan, rows R3-1 to R3-5 from the review of steps 4a, 4b and 5, rows R5-1 and R5-2 from the build of step 5 itself (R5-2 has no fix of the design yet), rows R5b-1 to R5b-5 from the review of the step 5b repairs, and row R5b-6 from a check of the ring deck's time step. Where the covering test belongs to a later build step, the row names the step and the item stays on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Driven-plate switch opened before the top-plate switch, so its charge injection was signal dependent and moved f0 by about +1.3%.
     - high
     - Top-plate switches open first on p1 and p2, driven-plate switches later on p1d and p2d.
     - Step 4b: the ring bench at 100 mV (row f0_corners at tt) and 200 mV (row f0_kick2) differential kick on the schematic; tests/report/test_predictions.py::test_f0_is_the_same_at_two_kick_amplitudes holds the two f0 errors within 0.1 point (resonator note, Results on the schematic).
   * - 2
     - Noise averaged near the peak and divided by one tone's gain read 0.4 to 0.54 of the true density.
     - high
     - Gain from a noiseless run at the bin centres, division bin by bin, no tone in the noise run, average over f0 +- 500 kHz.
     - Step 6: synthetic resonator at Q = 20 and Q = 1000 recovers a known density within 10% (not built yet).
   * - 3
     - Settling model without switch resistance let the minimiser shrink switches until the RC alone took 70 to 90 ns.
     - high
     - Switch on-resistance at VCMI or VCM per corner enters the settling and sampling equations.
     - Step 3: the settling equation with and without a 20 kOhm switch against one integrator in ngspice, 80.0 ns in both with the switch (tests/test_design.py::test_settling_time_against_one_integrator_in_ngspice). Step 4a: the next stage's sampling capacitor behind its switches, output and far plate within 5% of ngspice at 20 ns and 40 ns (tests/test_design.py::test_next_capacitor_behind_its_switches_against_ngspice). ``midtank size`` picks each switch kind from the tables at VDS near zero over its node voltages at the five sizing corners, with the switches in the settling equation (tests/test_size.py, switch cases). The drawn switches meet the resistance that sizing allowed at tt, ss_hot and ff_cold after extraction (signoff rows tgate_*_ron) and at ss -40 C and ff 85 C (resonator note, section Switches).
   * - 4
     - Slow and cold was not a sizing corner, where the tail went into triode and an NMOS switch to 0.9 V had 63 kOhm.
     - high
     - Five sizing corners, VCMI from a replica of the pair and tail, CMOS switches to VCMI, 50 mV saturation margin on every device.
     - Step 1: the OTA operating-point bench at ss -40 C gives a tail margin of 549 mV and at least 87 mV on every other device (OTA design note, Operating point). Step 2: gm/ID tables at the five sizing corners (tests/test_tables.py), the model's saturation margins at every sizing corner (tests/test_ota.py::test_model_margins_hold_at_every_sizing_corner) and the static noise bench saturated at every sizing corner (tests/test_ota.py::test_static_case_is_saturated_at_every_sizing_corner). Step 4a: the switches are low-threshold devices, because a standard transmission gate of one finger pair has about 40 kOhm near 1 V at ss -40 C; the tgate bench and the clkgen bench ran at ss -40 C on the extracted cells (resonator note, sections Switches and Clock generator). Step 4b: the supply and margin benches of the resonator ran once on the schematic at ss -40 C: 509.8 uA and at least 96.8 mV of saturation margin on every OTA and bias device (resonator note, Slow and cold).
   * - 5
     - Ring fit without a DC term read a true Q of 20 as 41 with a 3 mV offset.
     - high
     - Fit with a constant term over the samples whose envelope is above 20 times the residual.
     - Step 3: synthetic rings with a 3 mV offset recover Q within 1%, and a true Q of 20 does not read 41 (tests/test_measure.py).
   * - 6
     - The planned benches did not fit the CI time once model loading and transient cost were counted.
     - high
     - Ring 120 periods, noise 1000 periods, hd3 at tt only, prediction tests read the sign-off report, stage times printed.
     - Every landing: .ci/run and make check print the time of each stage. Step 5: each resonator bench timed once on the extracted netlist at ss_hot, with KLU, in `.ci/run` on commit 1015084: ring 11.4 minutes for 29 periods, settle 32.9 for its three transients, supply 19.1 for 48 periods (wall time in the CI run, close to CPU time). That run took 8,748 s on eight cores, and CI stopped the run of commit 089fc05 at its limit of 7,200 s. From those runs the ring was cut to 14 sampled periods and the supply average to 10 periods, and signoff ran the settle deck's three transients at once. Each bench has a time limit from these runs (signoff/resonator.toml). .ci/run on a clean clone of commit 5cc25a5 on eight cores took 4,878 s, 2,704 s of them in the spec check and 1,674 s in the faults check. Step 5b-1: every bench starts at rest after two periods and the ring samples ten periods of both outputs; ``make`` prints the CPU time of each stage (row R5b-1). .ci/run on a clean clone of commit dcde8d2 pinned to two cores took 2,023 s and 57.7 CPU minutes, against 3,506 s for commit ab15eef on two cores of the same machine (resonator note, Bench times and CI time).
   * - 7
     - OTA noise counted only the input pair and counted gamma twice, and Ca was referred through its coefficient.
     - medium
     - Full folded-cascode noise expression with gamma from the tables, each source referred through its own transfer at f0.
     - Step 2: the OTA model's noise, with gamma and the flicker slope from the tables, against .noise of the static case within 20% (tests/test_ota.py::test_model_noise_against_the_static_case; 54.8 against 58.5 nV/rtHz at tt). Step 3: each source referred through its own transfer, Ca through sqrt(2)/b (tests/test_design.py::test_each_source_through_its_own_transfer and test_ca_is_referred_through_b_not_a1). Step 6: total against the noise bench (not built yet).
   * - 8
     - The f0 shortcut counted the leak twice: 1.24% low against the exact 0.82% at A = 300.
     - medium
     - Poles solved numerically from the characteristic polynomial.
     - Step 3: hand check at A = 300 gives -0.82% and Q = 123 (tests/test_design.py::test_finite_gain_hand_check), and the ideal-element resonator in ngspice agrees with the solved poles within 0.001 point at A = 300 and A = 3000 (tests/test_ideal_resonator.py).
   * - 9
     - The feedback_cap fault could not be drawn, because 10% of two units snaps back to two and a patched design had no rebuild path.
     - medium
     - Cb of integrator 1 written 3% large by a patch to the copy's netlist writer (review R3-5), rebuilt with ``make views``.
     - Step 4b: the [[fault]] entry feedback_cap (tests/faults/feedback_cap.patch) fails spec:f0 in signoff's faults check in CI, 2.20% to 2.55% against 0.31% to 0.65% clean (resonator note, Planted faults) in step 4b. Step 5: the rows run on the extracted resonator, and the copy keeps the drawn array with the sized Cb, so the fault does not reach what f0_corners simulates; it is not caught, and needs a layout of its own (resonator note, Planted faults).
   * - 10
     - Integrator 2's transfer is near zero every other period, so a stretched phase on a small transfer divides feedthrough by a tiny step.
     - medium
     - Stretch the first integration phase after the step, and fail when the transfer is below 20% of the step.
     - Step 4b: benches/settle.sp holds the first integration phase of each integrator ten times longer in its own run; tests/test_post.py::test_near_zero_transfer_fails and the cases just past 400 mV.
   * - 11
     - The static .noise case had no operating point with capacitors alone on the virtual grounds.
     - medium
     - 1 GOhm across each integrating capacitor, a bench common-mode loop, and a saturation check before .noise.
     - Step 2: benches/ota_noise.sp prints every device's VDS and VDSAT and is failed when one is not saturated (tests/test_ota.py::test_static_case_is_saturated_at_every_sizing_corner, and the parsing cases in tests/test_ota.py). The OTA benches of step 1 hold the operating point with a 1e9 s DC servo and a bench common-mode loop.
   * - R2-1
     - The settle step had no size, so both settling rows could pass on a 10 mV step that never slews the pair, and fail at the 400 mV swing the modulator uses.
     - high
     - The settle step moves each integrator output by at least 400 mV differential at every corner, and the settling equation uses the same step.
     - Step 3: the specification holds the 400 mV step and the settling equation uses it (specs/if5m.toml, tests/test_design.py::test_slewing_adds_its_time). Step 4b: the settle bench moves each integrator by 450 mV to 500 mV at tt, ss_hot and ff_cold (rows settle1_transfer and settle2_transfer, at least 400 mV) on the schematic.
   * - R2-2
     - No output load was given, so settling could be signed off with open outputs and miss by ten times with a 17-level quantizer on OUT1 and OUT2.
     - high
     - 150 fF per side on OUT1 and OUT2 is the specified load. It is part of the 600 fF OTA load of the OTA design note and is to be connected in every resonator bench.
     - Step 1: the OTA bench carries it. Step 3: the specification holds it and the settling equation counts it in C_L (midtank.sizing). Step 4b: every resonator bench loads each side of OUT1 and OUT2 with 150 fF (benches/ring.sp, settle.sp, supply.sp, margins.sp).
   * - R3-1
     - The common-mode sense capacitors sit on each OTA output at all times but were left out of the settling equation, which hid a rise of integrator 1's error at ss_hot from 0.015% to about 0.12% with one unit a side.
     - high
     - The sense capacitors count in C_L of the settling and noise equations, and the refresh capacitors touch an output only in the phase in which that OTA does not integrate. Both are two sub-units of the array, with the fewest sub-units a unit that keeps the OTA within half the settling share.
     - Step 4a: tests/test_size.py::test_sense_capacitors_load_the_output, and the split rule in ``midtank.sizing.choose_split`` (step 4a sized design: two sub-units a unit, 183.3 fF each). The refresh switches sit on the phase in which their OTA holds (``midtank.clkgen.LOADS``). Step 4b: the settle bench on the schematic read integrator 1 at 0.14% at ss_hot with two sub-units a unit; the equation now takes the high MIM corner and the switches' gate capacitance, and the sized design has four sub-units a unit and 91.6 fF sense capacitors (design equations note, Settling; resonator note, Results on the schematic).
   * - R3-2
     - The switch order was timed at the phase lines, while a top-plate switch at VCMI opens only on its rising complement, so a small lag of the complement opened the driven plate first.
     - high
     - Order, non-overlap and active time are timed at the switches from the conductance of each drawn switch kind against both its gate voltages, complements included.
     - Step 4a: benches/clkgen.sp sweeps a replica of each drawn switch kind against both gate voltages and ``midtank.timing`` follows every switch's conductance through the transient (tests/test_timing.py, hand-computed edges within 1 ps). The rows clkgen_nonoverlap, clkgen_order and clkgen_active hold at tt, ss_hot and ff_cold after extraction in ``signoff run``, and at ss -40 C and ff 85 C in one run outside CI (resonator note, section Clock generator). Step 4b: the [[fault]] entry clock_order (tests/faults/clock_order.patch) drives P1D and P2D from their enables without the order delay and fails spec:f0 in signoff's faults check in CI, 1.21% to 2.33%, with a growing ring (resonator note, Planted faults).
   * - R3-3
     - The tables swept VSB only to 0.9 V, while the nfet of a switch to VCMI sits at VSB 1.27 V to 1.53 V.
     - high
     - VSB swept at ten points to 1.8 V, and the tables held against the tgate bench at both ends of each switch's range.
     - Step 4a: ``midtank.tables`` (VSB to 1.8 V), tests/test_tgate.py::test_table_resistance_against_the_bench_at_both_ends (within 20% at tt; the tables read 3% to 10% low, which sizing keeps as a 10% margin), and the tgate bench at ss -40 C and ff 85 C (resonator note, section Switches).
   * - R3-4
     - Integrator 2's settling figure lay below the bench's numerical floor, and a 400 mV step at OUT1 from rest would move OUT2 past the PMOS cascodes' saturation at ss 85 C.
     - high
     - Each integrator's transfer between 400 mV and the OTA's swing at every corner, with OUT1 starting from an offset; each predicted at its transfer; the band only at ten times the floor; a second point from the tail_halved copy.
     - Step 4b: benches/settle.sp starts both outputs at -225 mV, and the post script fails a transfer under 400 mV or past 770 mV (tests/test_post.py). The floor, from the ideal-element cell tests/cases/ideal_resonator_cell.spice, is under 1e-5 % (resonator note, Benches). tests/report/test_predictions.py compares each integrator at its transfer, and the tail_halved copy's integrator 1 at tt and ss_hot is within the band (0.42% and 1.31% against 0.44% and 1.26%).
   * - R3-5
     - One extra unit on a one-unit Cb moved f0 by +94%, which shows nothing about a 1% row, and a second kick in every ring run cost about 13 CPU minutes.
     - medium
     - Cb of integrator 1 3% large by a patch to the copy's writers; the second kick once at tt outside the sampled row.
     - Step 4b: tests/faults/feedback_cap.patch writes Cb's sub-units 1.5% wider and longer (about 3% by the kit's model); the row f0_kick2 runs the 200 mV kick once at tt.
   * - R5-1
     - An input pair whose P+ ring has a gap, or sits on the wrong net, passes DRC and LVS, so nothing held the architecture's guard rings.
     - medium
     - ``midtank.checks.guard`` reads each GDS with KLayout, traces nets from the labels, and fails when an input-pair gate (poly on INP or INN) is not inside a closed P+ tap ring on VSS or a PMOS is not inside a closed N+ ring on VDD in its own n-well; ``make check`` runs it on every drawn cell with transistors.
     - Step 5: tests/test_guard.py (a closed ring passes; a ring with one 0.17 um gap, a ring labelled VDD, an open N+ ring, a missing, garbled or deviceless GDS fail; the drawn OTA passes with its 16 pair fingers). The guard_ring fault (tests/faults/guard_ring.patch) leaves the tap out of the quad's ring in a copy, and signoff's faults check expects ``make guard`` to fail there: in `.ci/run` on commit 1015084 the copy's ``make guard`` failed on the OTA's 16 input-pair gates.
   * - R5-2
     - The resonator met f0 and Q on the schematic but, extracted with wire resistance, misses f0 at tt (-1.48%) and ss_hot (-3.45%) and rings up there: the layout's capacitance on the virtual grounds, top plates, outputs and driven plates slows the OTA's settling, and the wiring resistance takes the last of the damping.
     - high
     - Open for the design: more gm and bandwidth in the OTA, within its supply row (step 5b-4), and a floorplan with less capacitance on the loop's nets and less coupling between their two sides (step 5b-3). The model now predicts the failure: each integrator's incomplete transfer is split into a part that arrives late and a part that is lost, the next stage's capacitor starts each phase empty, and every node carries the drawn wiring of the parasitics view in the differential half circuit, the junctions of its transistors and the OTA's input with its Miller part (design equations note, sections Settling in the loop and Drawn parasitics).
     - Step 5: the rows f0, q, f0_corners, q_corners, settle1 and settle2 after extraction (on signoff/pending with their figures), and the one-off ring runs of the resonator note (section Results after extraction), among them -0.40% and Q 503 at tt with IBIAS at 15 uA. Step 5b-2: the hand checks of the loop's poles and of the transfer's parts (tests/test_design.py); the second simulation, the resonator of ideal elements with finite gm and the drawn capacitances and switch resistances, within 0.033 point of f0 and 1.2% of Q at 0.1%, 1% and 5% missing (tests/test_drawn_resonator.py); and the model with the parasitics view against the extracted figures at tt, ss_hot and ff_cold (tests/report/test_predictions.py; resonator note, section Prediction after extraction), which predicts the growing ring at tt and ss_hot, f0 within 0.3 point at tt and ff_cold and settling within its band at tt and ff_cold, and misses Q at every corner and f0 at ss_hot by 0.32 point, listed with their gaps. Step 5b-3: a VSS shield between the P and N nets in every channel and trunk of the array took the coupling between the two sides of each virtual ground from 28 fF to 47 fF to 7 fF to 19 fF; after extraction f0 is -0.68% at tt, -1.62% at ss_hot and -0.21% at ff_cold and Q -721, -217 and 1589, as the model said before the run within 0.25 point of f0 (resonator note, Compact floorplan). The ring still grows at tt and ss_hot.
   * - R5b-1
     - The CPU budget did not close on two cores: the plan's table added to 120 CPU minutes while it allowed 6 CPU s a period where the repair of the benches reached 10, counted each settle transient at seven periods, and left out the fault copies' own rebuild and extraction.
     - high
     - The table recounted at 5 CPU s a period, with the settle periods and the fault copies, 116 CPU minutes in all; the bench repair to reach 8 CPU s a period and 160 CPU minutes, and the compact floorplan 5.
     - Step 5b-1: the benches start at rest after two periods, the ring samples ten periods (13 a run), the settle transients run 26.1 periods in all and the supply bench 12; each fault names its cheapest row; ``make`` prints the CPU time of each stage. In `.ci/run` on a clean clone of commit dcde8d2 pinned to two cores (``taskset -c 0,1``) the whole run took 2,023 s and 57.7 CPU minutes against the 120 of the architecture, with 3.3 CPU s a period of the extracted ring; the table of the resonator note, section Bench times and CI time, gives each item. The extracted resonator still holds 11,660 resistors, not the 4,000 asked for: one-off runs show the loops of the supply networks set the cost, and contacting the tap rings sparsely, which cut the resistors to 7,157, made the settle deck's time step collapse (same section). Step 5b-3: the extraction of the layout with the shields between the sides holds 539 devices, 4,398 capacitors and 11,858 resistors, 9,298 of them on VDD and VSS, and a period of the ring at tt cost 10.4 CPU s in a one-off run of the ring deck, against 11.0 for the first layout's netlist run beside it on the same day (resonator note, Compact floorplan); the supply networks are drawn as before, and the compact floorplan that was to cut them is not built. One-off rusage runs of the ring deck put 43% of a period in the supply networks and about a fifth in the 72 tap rings of the switch row; with ideal supplies a period would still cost 5.0 CPU s on this machine. Tap contacts at most 1.7 um apart saved 8% of a ring period and cost 6% of a settle run, and at 3.4 um the settle deck's time step collapsed again, so the rings keep full contact rows (resonator note, Compact floorplan). The CI service ran the settle deck past its 20-minute limit on commit 9c0f1f9; the bench time limits are now at least three times the slowest runs of commit 7d8ef81 (resonator note, Bench times and CI time).
   * - R5b-2
     - Two start-up periods with .ic on the plate nets alone do not reach a steady state: the outputs are left where the open-loop OTA puts them, the charges on C1 and the sense capacitors start arbitrary, and the settle figure moved from 0.0340% to 0.0385% between four and eight periods at ss_hot.
     - high
     - .ic on both sides of OUT1 and OUT2 as well, from a converged run at each corner; each bench prints the change of every common-mode node and differential output over its last start-up period and fails past a limit set so the settle figure moves by less than 5%.
     - Step 5b-1: ``midtank startup`` writes the held state of 29 nodes at each corner from a 24-period run, fitted with the ring's own poles (tests/test_startup.py); benches/corner_run.py puts in the state of the corner that signoff names (tests/test_corner_run.py); benches/startup/check.sp and ``midtank.post.check_startup`` fail a common-mode change over 10 mV and, in the settle bench, a differential one over 15 mV, limits that keep the settle figure within about 1% in one-off runs with moved states (tests/test_post.py, a case just past each limit in both senses; resonator note, Start-up state). On the schematic two periods at rest give the eight-period settle values within 0.6%.
   * - R5b-3
     - The check of the settling-in-the-loop model could pass while the model is six times off: with 10 Ohm switches in the ideal-element resonator the whole missing part comes back in the hold, while in the extracted resonator most of it was lost.
     - medium
     - The ideal-element resonator gets the drawn switch resistances and top-plate capacitances, and the model is held against the first layout's extracted figures before any sizing uses it.
     - Step 5b-2: tests/cases/drawn_resonator.sp carries the drawn switch resistances with their wires (500 Ohm to 582 Ohm at the top plates) and the top-plate nets' 170 fF, and the model agrees with it within the bands at 0.1%, 1% and 5% missing; at 1% the same case with every missing part taken as late reads Q -72.8 against -349.1, so the check fails on a wrong split (tests/test_drawn_resonator.py::test_the_check_fails_if_every_missing_part_came_late). The model with the parasitics view is held against the first layout's extracted figures in tests/report/test_predictions.py: at tt it has 1.17% of integrator 1's transfer missing at the phase end (the settle bench reads 1.29% short), 0.51% of it late and 0.66% lost, and the ring growing (Q -276 against -505). The Q gaps and f0 at ss_hot are listed misses, and the one-off runs of the resonator note give the switches' charge injection, which the model does not have, as the part left.
   * - R5b-4
     - The noise short form reads about 20% high in power, because each sampled output carries the OTA's own closed-loop noise, which is not part of the state.
     - medium
     - Each output sampled a second time later in the same hold, and the variance of the difference taken out; tested on a synthetic recursion with white measurement noise.
     - Step 6 (not built yet; resonator:spec:noise on signoff/pending).
   * - R5b-5
     - Putting the spare current into the input pairs alone breaks the phase margin: the folding-node pole stays while the unity-gain frequency rises, to 57 to 60 degrees at ff 85 C and ss -40 C.
     - medium
     - Branch and cascode currents rise with the pair's, so the folding pole stays at least three times the unity-gain frequency at every sizing corner; the budget table carries the phase margin.
     - Step 5b-4 (not built yet).
   * - R5b-6
     - The ring deck named no largest time step; ngspice stepped up to 13 ns across phase edges, reading f0 0.2 point high and Q 30% large after extraction at tt.
     - medium
     - Largest step 0.5 ns.
     - tests/test_decks.py; resonator note, Benches.
