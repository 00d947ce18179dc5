# A cell list cut off in the middle of an entry

[[cell]]
name = "dotgen_ncdff_1"
style = "nc2mos
drive = 1
[[cell
