[[spec]]
name = "snr"
figure = "link.snr"
min = 1

[[spec]]
name = "swing"
figure = "link.swing_frac"
max = 0.70

[[spec]]
name = "rx_idle_current"
figure = "rx.idle_ua"
max = 0.1
