* OTA static noise: integrator 1 held with 1 GOhm across each integrating capacitor

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibias vdd ibias 10u
Vocm vocm 0 0.9

Xbias vdd 0 ibias vbp vcp vcn vcmi bias
Xdut vdda 0 inp inn outp outn cmfb ibias vbp vcp vcn ota

* INPUT
Vin vin 0 dc 0 ac 1
Eip drp vocm vin 0 0.5
Ein drn vocm vin 0 -0.5
Cinp drp inp 200f
Cinn drn inn 200f

* INTEGRATING CAPACITORS
* The resistors return each output to the opposite input shifted by VCMI - VCM, so the
* inputs sit at VCMI as in the resonator. They are noiseless and carry no signal at 5 MHz.
C1p inp outn 200f
C1n inn outp 200f
Eshp shp outn vcmi vocm 1
Eshn shn outp vcmi vocm 1
R1p shp inp 1e9 noisy=0
R1n shn inn 1e9 noisy=0

* FEEDBACK AND LOAD CAPACITORS
Cbp inp 0 280f
Cbn inn 0 280f
Clp outp 0 430f
Cln outn 0 430f

* BENCH COMMON-MODE LOOP
Ecm cmfb 0 value={v(ibias) + 4*((v(outp)+v(outn))/2 - v(vocm))}

.control
set num_threads=1
op
print v(inp) v(inn) v(outp) v(outn)
* Each device: |vds| and |vdsat| in mV; the test fails the bench when a device is not saturated.
let vds = 1000*abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xdut.m1 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xdut.m2 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xdut.m0 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xdut.m3 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xdut.m4 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xdut.m5 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xdut.m6 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xdut.m7 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xdut.m8 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xdut.m9 $&vds $&vdsat"
let vds = 1000*abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xdut.m10 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmb0.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xbias.mb0 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmb1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xbias.mb1 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmb2.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xbias.mb2 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xbias.mp0 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xbias.mp1 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xbias.mp4 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xbias.mp2 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xbias.mp3 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xbias.mn3 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xbias.mn4 $&vds $&vdsat"
let vds = 1000*abs(@m.xbias.xmn5.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xbias.mn5 $&vds $&vdsat"
noise v(outp,outn) Vin lin 1 5e6 5e6
setplot noise1
let vin_nv_rthz = 1e9*inoise_spectrum
print vin_nv_rthz
.endc
.end
