* One integrator in its integration phase: ideal transconductor, switch resistance as a resistor
.param gm = 0.9m
.param rswitch = 20k
.param cs = 480f
.param cint = 200f
.param cp = 70f
.param cout = 450f
.param vstep = 0.2

* The sampling capacitor holds its charge at the start; its bottom plate is grounded.
Cs top 0 {cs} ic={vstep*cint/cs}
Rsw top vg {rswitch}
Cp vg 0 {cp} ic=0
Cint vg out {cint} ic=0
Gota out 0 vg 0 {gm}
Cout out 0 {cout} ic=0

.control
set num_threads=1
tran 5p 400n uic
wrdata integrator.txt v(out)
.endc
.end
