# Loop: model against a step with the feedback edge first

The model comparison used to start the model at the step's reference edge as it reached the PFD's input, with vctrl and the top of C1 sampled there, and take the DN charge since the feedback edge as already in vctrl. With the feedback edge first, the DN pulse starts a PFD delay after the feedback edge and runs on past that instant. Every run below is `signoff sim signoff/maklink.toml loop --corner tt` with `MAKLINK_LOOP_CASE="divide=14 band=8 icp=36 vctrl=0.43 step_ps=-100"` (500 ns unless stated) on an export of the revision named, schematic PFD, pump, filter and bias with estimated wire loads. The loop locks in every run (static error −0.90 ps at 500 ns).

1. Start at the reference edge (revision e9e0a62): model_error_pct 43.3 %, worst difference 60.6 ps on an −84.8 ps start. vctrl had risen by 4 mV at the sampled instant and by 20 mV once the pair had cleared.
2. Start at a quiet instant 0.5 ns before the feedback edge of the step, with the model's own DN current from that edge to the reference edge (revision 2bc8356, 450 ns): 35.5 %, worst difference 49.6 ps. Starting 1 or 2 ns before, worked out from that run's stored waveform, gave the same figure.
3. The same start with the corner model's table near lock from `fit.lock_gain` in place of the bench's fit (revision 9620ea9, which also fits the bench's ring with a cubic): 37.2 %, worst difference 50.9 ps. The corner model's gain at the preset was within 0.35 % of the bench's, so the table is not the cause.

What is left comes from the pump. The charge that the settling run puts into vctrl and C1 over each edge pair, taken between quiet instants 0.5 ns before and 0.6 ns after it, exceeds 100 µA times the offset by 7.4, 7.5 and 6.1 fC over the first three pairs after the step, is back to zero by the sixth and then falls 1.4 to 1.9 fC short while the offset is 120 to 140 ps. The transistor loop therefore slows sooner than the model, whose pump gives its DC current for any pulse. Holding the PFD on aligned edges with the pump enabled for eight cycles (32 ns) before the step, in a scratch copy of the bench, left those charges within 0.1 fC, so the pump's start after cp_en is not the cause.

The CI case at ss_cold (N = 14, band 8, code 35, preset 0.33 V, −100 ps, revisions 9620ea9 and c9e59dd) shows the same shape with 3.1, 2.4 and 1.1 fC over the first three pairs against 75 µA times the offset, and then 15 % short. Its response peaks at −93 ps, so the model's 20.3 ps worst difference gives 21.8 %, over the row's 20 %. The same step from 0.32 V, in a scratch run of the settling deck with the bench's earlier quadratic fit, peaked at −180 ps and gave 9.7 %. At ff_hot (code 46) the row holds (see the loop bench notes, "Results"). The same ss_cold case with the pump's replica amplifier compensated by 30 kΩ in place of 10 kΩ in series with its 450 fF (`spice/cp.sp` of revision a8bdb3b, which damps the replica loop's ringing after a step, on a scratch export of c9e59dd) gave 6.4 %, worst difference 6.2 ps. Its first three pairs carried 1.1, 0.7 and 0.3 fC more than 75 µA times the offset, and the later pairs 0.3 fC less. The tt case of the list above, run in the same way with that pump, gave 7.7 %, worst difference 11.5 ps. The misses thus point to the replica loop's ringing. That resistor is now in the design (failure note "Replica loop rang at the low trim codes"), and in the whole run of b7e8b2a the ss_cold case gives 6.7 % and every corner holds model_agreement (2.7 to 6.7 %).
