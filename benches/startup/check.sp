* START-UP CHECK, after the first transient of every resonator bench
* Each common-mode node at both ends of the last start-up period (50 ns and 100 ns, both in p2) and each
* differential output at two of its holds (integrator 1 at 25 ns and 75 ns, integrator 2 at 50 ns and 100 ns),
* for the bench's post script.
let startup_one = v(out1p) - v(out1n)
let startup_two = v(out2p) - v(out2n)
let startup_out1 = (v(out1p) + v(out1n)) / 2
let startup_out2 = (v(out2p) + v(out2n)) / 2
let startup_vg1 = (v(xdut.vg1p) + v(xdut.vg1n)) / 2
let startup_vg2 = (v(xdut.vg2p) + v(xdut.vg2n)) / 2
let startup_cm1 = v(xdut.cm1)
let startup_cm2 = v(xdut.cm2)
let startup_vcmi = v(xdut.vcmi)
meas tran out1_cm_start find startup_out1 at=50n
meas tran out1_cm_end find startup_out1 at=100n
meas tran out2_cm_start find startup_out2 at=50n
meas tran out2_cm_end find startup_out2 at=100n
meas tran vg1_cm_start find startup_vg1 at=50n
meas tran vg1_cm_end find startup_vg1 at=100n
meas tran vg2_cm_start find startup_vg2 at=50n
meas tran vg2_cm_end find startup_vg2 at=100n
meas tran cm1_start find startup_cm1 at=50n
meas tran cm1_end find startup_cm1 at=100n
meas tran cm2_start find startup_cm2 at=50n
meas tran cm2_end find startup_cm2 at=100n
meas tran vcmi_start find startup_vcmi at=50n
meas tran vcmi_end find startup_vcmi at=100n
meas tran one_start find startup_one at=25n
meas tran one_end find startup_one at=75n
meas tran two_start find startup_two at=50n
meas tran two_end find startup_two at=100n
print out1_cm_start out1_cm_end out2_cm_start out2_cm_end vg1_cm_start vg1_cm_end vg2_cm_start vg2_cm_end > startup.values
print cm1_start cm1_end cm2_start cm2_end vcmi_start vcmi_end one_start one_end two_start two_end >> startup.values
