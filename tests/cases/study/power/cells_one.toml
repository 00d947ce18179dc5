# one gated cell drawn
[[cell]]
name = "dotgen_ncdff_1"
style = "nc2mos"
drive = 1
reset = false
bits = 1
release = 1
drawn = true

[[cell]]
name = "dotgen_ncdff_2"
style = "nc2mos"
drive = 2
reset = false
bits = 1
release = 2
drawn = false
