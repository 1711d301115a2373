[fitswing_ddcd_4]
evaluations = 4

[[fitswing_ddcd_4.knob]]
devices = ["M7", "M14"]
l = [0.13, 0.5]
