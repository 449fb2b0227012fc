# duty row as the sign-off limits give it, beside another row

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20

[[spec]]
name = "duty_cycle"
figure = "dcc.duty_pct"
min = 47.5
max = 52.5
