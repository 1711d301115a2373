[fitswing_ddcd_4]
evaluations = 4
[[fitswing_ddcd_4.knob]
devices = ["M7"]
