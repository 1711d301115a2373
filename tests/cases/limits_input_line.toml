kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25

[[spec]]
name = "snr"
figure = "link.snr"
min = 1
at = {temp = [25], line_um = [-1]}

[[spec]]
name = "a_cap"
figure = "input.a_cap_ff"
max = 12
at = {temp = [25], line_um = [0]}
