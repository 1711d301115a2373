[fitswing_ddcd_4]
evaluations = 4

[[fitswing_ddcd_4.knob]]
devices = ["M7"]
w = { min = 0.30, max = 0.515 }
