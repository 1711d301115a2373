[fitswing_ddcd_4]
evaluations = 3

[[fitswing_ddcd_4.knob]]
devices = ["M7"]
l = [0.13, 0.25, 0.5, 1.0]
first_step = 1
