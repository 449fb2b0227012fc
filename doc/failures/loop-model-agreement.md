# Loop: model against the settling run on the phase step

model_agreement compares the model, started from the settling run's first full reference cycle, with that run's phase error at every reference edge (`signoff sim signoff/maklink.toml loop --corner X`, model against schematic settling run).

1. Pump whose cp_en pulled bp to vdd, reset pair at 3 ns and step at 7 ns: model_error_pct 52.9 % at tt, 32.9 % at ss_hot and 26.9 % at ff_hot. At ss_cold the model's own DC deck of the pump at code 36 stopped with "no such vector", so that corner gave no figure; the model part now uses the model bench's decks (codes 20, 40 and 63, with a tap forced), which converge at every corner.
2. Pump that leaves bp settled while cp_en is low, same timing: 48.1 % at tt, 52.3 % at ss_cold and 30.4 % at ss_hot. At tt the transistor run's phase error went from +118 ps to -360 ps before it came back, where the model went to -187 ps. The pump's net charge a cycle, worked out from vctrl and the top of C1 between quiet points 2 ns after each reference edge, was -2.3 fC for a DN pulse 75 ps longer than UP and rose only slowly (+13 fC at 318 ps, +32 fC at 263 ps ten cycles later), so the pump was still coming up from power-up through the first 40 ns of the response while the model takes a settled pump.
3. The settling run now holds cp_en low for about 60 ns from power-up, resets the PFD with the pair at about 59 ns and applies the step at 63 ns, with the run 50 ns longer. In the whole `signoff run` on a clean clone this gave 9.2 % at tt, 5.7 % at ss_cold, 3.8 % at ss_hot, 3.3 % at ff_cold and 4.7 % at ff_hot, within the 20 % of the row.
