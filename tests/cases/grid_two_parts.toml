[fitswing_ddcd_4]
evaluations = 4

[[fitswing_ddcd_4.knob]]
devices = ["M7"]
l = [0.13, 0.5]
w = { min = 0.30, max = 0.50 }
