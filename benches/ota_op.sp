* OTA and bias operating point, every device's drain-source voltage against its saturation voltage

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibias vdd ibias 10u

Xbias vdd 0 ibias vbp vcp vcn vcmi bias
Xdut vdda 0 inp inn outp outn cmfb ibias vbp vcp vcn ota

* DC SERVO AND BENCH COMMON-MODE LOOP
Eservo sense 0 outp outn 1
Rservo sense servo 1e9
Cservo servo 0 1
Ep inp 0 value={v(vcmi) - 0.5*v(servo)}
En inn 0 value={v(vcmi) + 0.5*v(servo)}
Ecm cmfb 0 value={v(ibias) + 4*((v(outp)+v(outn))/2 - 0.9)}

.control
set num_threads=1
op
* Columns are |vds|, |vdsat| and their difference in mV. Diode-connected devices are left out,
* because vds = vgs keeps them saturated.
let vds = 1000*abs(@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm0 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm1 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm2 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm7 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm8 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm9 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm10 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xbias.xmb1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xbias.xmb1 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xbias.xmb2.msky130_fd_pr__nfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xbias.xmb2 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm3 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm4 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm5 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xdut.xm6 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xbias.xmp0 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xbias.xmp4 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xbias.xmp2 $&vds $&vdsat $&margin"
let vds = 1000*abs(@m.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds])
let vdsat = 1000*abs(@m.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vds - vdsat
echo "margin xbias.xmp3 $&vds $&vdsat $&margin"
let gm_pair = 1e6*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let id_pair = 1e6*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_pcascode = 1e6*@m.xdut.xm5.msky130_fd_pr__pfet_01v8[gm]
let gm_ncascode = 1e6*@m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm]
echo "pair: gm $&gm_pair uS at $&id_pair uA; cascodes: gm $&gm_pcascode uS (PMOS), $&gm_ncascode uS (NMOS)"
echo "bias: VBP $&v(vbp) VCP $&v(vcp) VCN $&v(vcn) VCMI $&v(vcmi) VBN $&v(ibias)"
.endc
.end
