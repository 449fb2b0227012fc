# duty row without its upper bound

[[spec]]
name = "duty_cycle"
figure = "dcc.duty_pct"
min = 48
