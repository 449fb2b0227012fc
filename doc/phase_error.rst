Static phase error, predicted and simulated
===========================================

The loop settles where the pump's net charge a reference cycle is zero, so its static phase
error can be predicted from the pump bench alone. The pump bench drives the pump with the
transistor PFD from aligned reference and feedback edges and measures the net charge a cycle
into vctrl at 0.24 and 0.46 V (``net_charge_0p24_ps`` and ``net_charge_0p46_ps``, the charge over
Icp). That figure holds every term of the budget in the pump notes at once: the turn-on and
turn-off skew of the two paths, the current mismatch over the overlap, the leakage over a
period, and the charge that the tail nodes and the DN copy give up while the current steers.
We take it at the lock vctrl of the loop bench's settling run (a straight line through the two
points, extended past them where the loop locks outside 0.24 to 0.46 V) and add the PFD
bench's input skew (``up_dn_skew_ps``). A negative figure means the feedback edge comes first.

``make phase-error`` reads the pump, PFD and loop benches' run folders that a whole
``signoff run`` leaves in ``build/signoff/maklink/spec`` and writes the table below
(``maklink/phase_error.py``). Beside the prediction it prints the separate terms, worked out
from the pump bench's DC currents, its single-pulse timing runs and its leakage, at the lock
vctrl. The separate terms leave out the steering charge, which is why they do not add up to
the net charge.

.. include:: phase_error_table.rst

The table comes from the whole ``signoff run`` of ``.ci/run`` on a clean clone of revision
57337ee (schematic benches, the loop's static error from its settling run with a behavioural
VCO and divider). The prediction and the loop bench agree within 0.45 ps at every corner, as
they did within 0.6 ps in the run of revision 5493435, before the pump was resized. A
difference over 2 ps gets a failure note. The first comparison, in the CI run of revision
cd4c8f7, differed by 1.9 to 4.6 ps, and the cause was the settling deck, which left out the
1 fF wire load on ref_in that the top level has (failure note "Loop bench: the settling run
left out the wire load on ref_in").

The loop bench and the prediction use nominal devices. The spur bench takes the same sum on
each of its eight mismatch seeds at vctrl 0.24 and 0.46 V, from the feedback offset that
cancels a whole period's net charge with the seed's PFD, pump and bias, and prints the worst
case as ``static_error_seeds_ps`` for the row ``static_error_seeds`` (±10 ps at every corner).
The method and the figures at every corner are in the spur bench notes, section "Static error
over the seeds".

