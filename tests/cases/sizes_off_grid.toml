[fitswing_rxen_1]
family = "rxen"
drive = 1
[fitswing_rxen_1.devices]
MNA = { w = 0.742, l = 0.13, nf = 1 }
MNEN = { w = 0.74, l = 0.13, nf = 1 }
MPA = { w = 0.88, l = 0.13, nf = 1 }
MPEN = { w = 0.88, l = 0.13, nf = 1 }
