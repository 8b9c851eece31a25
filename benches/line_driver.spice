.subckt line_driver line supply window enable
Bdrive drive 0 V = v(supply) * v(window) * v(enable)
Rsource drive line 1k
.ends line_driver
