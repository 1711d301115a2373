[fitswing_ddcd_4]
evaluations = 4
