* OTA open-loop differential AC with the integrator load
.param cload = 600f

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibias vdd ibias 10u

* BIAS AND OTA
Xbias vdd 0 ibias vbp vcp vcn vcmi bias
Xdut vdda 0 inp inn outp outn cmfb ibias vbp vcp vcn ota

* INPUT WITH DC SERVO
* The servo holds the output differential at zero through a 1e9 s low-pass, so the
* open-loop operating point survives offsets and the loop is open at every AC frequency.
Vac vac 0 dc 0 ac 1
Eservo sense 0 outp outn 1
Rservo sense servo 1e9
Cservo servo 0 1
Ep inp 0 value={v(vcmi) + 0.5*v(vac) - 0.5*v(servo)}
En inn 0 value={v(vcmi) - 0.5*v(vac) + 0.5*v(servo)}

* BENCH COMMON-MODE LOOP
Ecm cmfb 0 value={v(ibias) + 4*((v(outp)+v(outn))/2 - 0.9)}

Clp outp 0 {cload}
Cln outn 0 {cload}

.control
set num_threads=1
op
let idd_ua = -i(vdda)*1e6
let bias_ua = -i(vdd)*1e6
let outcm = (v(outp)+v(outn))/2
let tail_vds_mv = 1000*v(xdut.tail)
print idd_ua bias_ua tail_vds_mv
echo "op: output common mode $&outcm V, VCMI $&v(vcmi) V"
ac dec 40 100 10g
let gd = v(outp)-v(outn)
meas ac gain_db find vdb(gd) at=100
meas ac unity when vdb(gd)=0
meas ac phase_rad find vp(gd) when vdb(gd)=0
let ugf_mhz = unity/1e6
let pm_deg = 180 + phase_rad*180/pi
print ugf_mhz pm_deg
.endc
.end
