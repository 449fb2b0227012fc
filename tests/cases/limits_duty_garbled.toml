# duty row cut off mid-line

[[spec]]
name = "duty_cycle"
figure = "dcc.duty_pct"
min = 48
max =
