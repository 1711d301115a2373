[fitswing_rxen_1
family = "rxen"
drive = 1
