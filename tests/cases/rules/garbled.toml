# Rule table with a broken table header
kit = "ihp-sg13g2"
grid = 0.005

[rules
Gat_a = 0.13
