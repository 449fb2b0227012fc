# Controller: a stale done flag held the next window for ever

With the retry through BIAS added, `cnt_clk_stops_in_calibration` no longer set cal_fail,
not even in 140 periods. cnt_clk had stopped while a window was open, so the counter's enable
stayed high in the cnt_clk domain and the done flag stayed high in clk_ref. The window's
close timed out as before, but the first window after the retry waited in SETTLE for that
flag to fall, and it never did. Before the retry this could not happen, since the first
time-out went straight to FAILED.

SETTLE now counts 8 more cycles (DONE_TIMEOUT) and then reports a time-out. A window that opens
normally opens on the same cycle as before, and the cold-start lock times of the logic bench
did not move.
