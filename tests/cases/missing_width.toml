[ota]
pair = { l = 0.5, fingers = 4 }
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
pcascode_diode = { w = 1.2, l = 1.0, fingers = 1 }
ncascode_diode = { w = 1.5, l = 3.0, fingers = 1 }
pair_replica = { w = 5.0, l = 0.5, fingers = 1 }
tail_replica = { w = 5.0, l = 1.0, fingers = 8 }
