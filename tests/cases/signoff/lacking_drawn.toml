# A cell without its drawn flag

[[cell]]
name = "dotgen_ncdff_1"
style = "nc2mos"
drive = 1
reset = false
bits = 1
release = 1
drawn = true

[[cell]]
name = "dotgen_dgdffn_1"
style = "double"
drive = 1
reset = false
bits = 1
release = 1
