# Loop: no feedback edge in the pre-run at ss_cold

The transistor run first simulates the loop with the reference held, to find when the divider's
first feedback edge comes, and places the reference edge from it. At ss_cold that pre-run
stopped at 3 ns without a feedback edge, and the bench failed instead of printing its figures,
because one divider period at 4.5 GHz and N = 18 is already 4 ns and the counter starts from
any state. The pre-run now lasts 6 ns, a whole period after start-up.
