[ota]
pair = { l = 0.5, fingers = 4 }
tail = { w = 4.2, l = 1.0, fingers = 4 }
source = { w = 5.0, l = 0.5, fingers = 6 }
pcascode = { w = 5.0, l = 0.3, fingers = 4 }
ncascode = { w = 3.5, l = 0.5, fingers = 2 }
sink = { w = 2.8, l = 1.0, fingers = 2 }

[bias]
reference = { w = 1.4, l = 1.0, fingers = 1 }
mirror = { w = 1.4, l = 1.0, fingers = 1 }
pdiode = { w = 3.0, l = 0.5, fingers = 1 }
pmirror = { w = 3.0, l = 0.5, fingers = 1 }
pcascode_diode = { w = 1.2, l = 1.0, fingers = 1 }
ncascode_diode = { w = 1.0, l = 3.0, fingers = 1 }
pair_replica = { w = 3.5, l = 0.5, fingers = 1 }
tail_replica = { w = 4.2, l = 1.0, fingers = 6 }
