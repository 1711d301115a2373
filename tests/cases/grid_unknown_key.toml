[fitswing_ddcd_4]
evaluations = 4
steps = 3

[[fitswing_ddcd_4.knob]]
devices = ["M7"]
l = [0.13, 0.5]
