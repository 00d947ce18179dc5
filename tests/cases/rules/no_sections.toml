# Rule table with only the kit and grid
kit = "ihp-sg13g2"
grid = 0.005
