# written by tests/cases/unit_sizings.py from views/if5m/design.toml: the unit capacitor 0.7 times the sized one

[ota]
pair = { w = 5.0, l = 0.25, fingers = 8 }
tail = { w = 5.0, l = 1.0, fingers = 14 }
source = { w = 5.0, l = 0.5, fingers = 7 }
pcascode = { w = 5.0, l = 0.3, fingers = 4 }
ncascode = { w = 5.0, l = 0.5, fingers = 2 }
sink = { w = 5.0, l = 1.0, fingers = 3 }

[bias]
reference = { w = 5.0, l = 1.0, fingers = 1 }
mirror = { w = 5.0, l = 1.0, fingers = 1 }
vbp_mirror = { w = 5.0, l = 1.0, fingers = 4 }
pdiode = { w = 5.0, l = 0.5, fingers = 3 }
pdiode_cascode = { w = 5.0, l = 0.3, fingers = 4 }
pmirror = { w = 5.0, l = 0.5, fingers = 1 }
pcascode_diode = { w = 5.0, l = 3.0, fingers = 1 }
ncascode_diode = { w = 1.5, l = 3.0, fingers = 1 }
pair_replica = { w = 5.0, l = 0.25, fingers = 2 }
tail_replica = { w = 5.0, l = 1.0, fingers = 8 }
vcmi_decap = { w = 5.0, l = 4.0, fingers = 12 }

[switches]
# fingers of the nfet_01v8_lvt (5 um by 0.15 um) and the pfet_01v8_lvt (5 um by 0.35 um), and the worst on-resistance sizing allowed
top = { n = 1, p = 3, ron_kohm = 0.622 }
vcm = { n = 2, p = 1, ron_kohm = 0.622 }
input = { n = 3, p = 4, ron_kohm = 0.622 }
output = { n = 3, p = 4, ron_kohm = 0.622 }
cmfb = { n = 1, p = 1, ron_kohm = 16.522 }

[capbank]
unit_ff = 128.31  # nominal, cap_mim_m3_1
split = 4  # sub-units a unit
side = 3.82  # um, each sub-unit
map = [
  "--    --    --    --    --    --    --    --    --    --",
  "--    cb+   cin-  cs1+  c1-   c1+   cs1-  cin+  cb-   --",
  "--    c1-   cin+  ca-   cb+   cb-   ca+   cin-  c1+   --",
  "--    cs2+  c2-   c2+   ca-   ca+   c2-   c2+   cs2-  --",
  "--    ca-   cr2+  ca-   cr1+  cr1-  ca+   cr2-  ca+   --",
  "--    ca+   cr2-  ca+   cr1-  cr1+  ca-   cr2+  ca-   --",
  "--    cs2-  c2+   c2-   ca+   ca-   c2+   c2-   cs2+  --",
  "--    c1+   cin-  ca+   cb-   cb+   ca-   cin+  c1-   --",
  "--    cb-   cin+  cs1-  c1+   c1-   cs1+  cin-  cb+   --",
  "--    --    --    --    --    --    --    --    --    --",
]

[requirements]
coefficients = { a1 = "2", a2 = "1", b = "1" }
units = { c1 = 1, cin = 1, cb = 1, c2 = 1, ca = 2 }
cmfb_ff = { sense = 91.65, refresh = 91.65 }  # each, a side
gain_min_db = 55.8
gm_min_us = 887
switch_volts = { top = [1.27, 1.53], vcm = [0.90, 0.90], input = [0.70, 1.10], output = [0.70, 1.10], cmfb = [0.64, 1.10] }

[predicted]
noise_nv_rthz = 247.9  # ss_85C, low capacitor corner
# settling at the 400 mV step, with the capacitors at the MIM corner that signoff pairs with each process
tt_27C = { f0_error_pct = -0.158, q = 760.9, settle1_pct = 5.51e-03, settle2_pct = 2.30e-04, ron_top_kohm = 0.410, ron_vcm_kohm = 0.278, ron_input_kohm = 0.356, ron_output_kohm = 0.356, ron_cmfb_kohm = 1.354 }
ss_85C = { f0_error_pct = -0.152, q = 787.7, settle1_pct = 3.94e-02, settle2_pct = 3.15e-03, ron_top_kohm = 0.515, ron_vcm_kohm = 0.409, ron_input_kohm = 0.455, ron_output_kohm = 0.455, ron_cmfb_kohm = 1.743 }
ss_-40C = { f0_error_pct = -0.130, q = 931.1, settle1_pct = 5.36e-03, settle2_pct = 2.02e-04, ron_top_kohm = 0.442, ron_vcm_kohm = 0.419, ron_input_kohm = 0.559, ron_output_kohm = 0.559, ron_cmfb_kohm = 2.159 }
ff_-40C = { f0_error_pct = -0.172, q = 702.6, settle1_pct = 3.98e-04, settle2_pct = 7.22e-06, ron_top_kohm = 0.311, ron_vcm_kohm = 0.180, ron_input_kohm = 0.267, ron_output_kohm = 0.267, ron_cmfb_kohm = 1.013 }
ff_85C = { f0_error_pct = -0.201, q = 597.5, settle1_pct = 6.71e-03, settle2_pct = 3.38e-04, ron_top_kohm = 0.391, ron_vcm_kohm = 0.224, ron_input_kohm = 0.252, ron_output_kohm = 0.252, ron_cmfb_kohm = 0.905 }

[drawn]
# the loop with the drawn parasitics and each integrator's incomplete transfer: settling at the 400 mV
# step from minus half of it, and the part of each transfer missing at the phase end and arriving late
tt_27C = { f0_error_pct = -1.387, q = -275.8, settle1_pct = 9.24e-01, settle2_pct = 5.04e-01, missing1_pct = 1.166, late1_pct = 0.515, missing2_pct = 0.594, late2_pct = 0.274 }
ss_85C = { f0_error_pct = -2.435, q = -112.3, settle1_pct = 1.75e+00, settle2_pct = 1.02e+00, missing1_pct = 2.218, late1_pct = 0.953, missing2_pct = 1.202, late2_pct = 0.536 }
ss_-40C = { f0_error_pct = -0.930, q = -458.6, settle1_pct = 5.87e-01, settle2_pct = 2.80e-01, missing1_pct = 0.739, late1_pct = 0.316, missing2_pct = 0.328, late2_pct = 0.145 }
ff_-40C = { f0_error_pct = -0.795, q = -3246.7, settle1_pct = 4.14e-01, settle2_pct = 2.12e-01, missing1_pct = 0.521, late1_pct = 0.237, missing2_pct = 0.251, late2_pct = 0.119 }
ff_85C = { f0_error_pct = -2.067, q = -167.1, settle1_pct = 1.40e+00, settle2_pct = 8.62e-01, missing1_pct = 1.760, late1_pct = 0.798, missing2_pct = 1.019, late2_pct = 0.485 }
