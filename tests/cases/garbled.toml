[ota]
pair = { w = 5.25, l = 0.5, fingers = 4 
