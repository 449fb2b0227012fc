# CI: the planted faults' reruns ran one corner at a time

The clean-clone CI of 931f947 passed but took 32.2 minutes, of which the five faults took 488 s after the spec check. The times of the run folders show that signoff reruns a fault's row at one corner after another, and only prepares the next corner's folder while the present one runs. The model bench under `fault_pump_swapped_outputs` took 88 to 117 s a corner there, so that fault alone ended 8.1 minutes after the spec check. The start-up fault reran all seven start-up cases at each corner, 42 to 84 s a corner.

Fix: the model bench makes no gain runs when the pump's sign is reversed, because no N has a lock point (it takes each case's margin from the force-tap table, −111.5° at tt), and it runs its decks four at a time. Under the fault on a copy at tt it took 43 s. The latched start became a bench of its own (`startup_latch`, about 15 s a corner), and the start-up fault is aimed at it. In the clean-clone CI of b7e8b2a the faults took 209 s (see the bench run time notes, "The whole run of b7e8b2a").
