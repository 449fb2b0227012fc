# Ring supply regulator: the reference when start falls

The controller raises start in BIAS at every calibration, so also after a change of N, when no
supply ramp closes the power-on switch of the reference filter. While start is high the tenfold
copy charges the filter, and when start falls the filter keeps what the copy gave it. Two things
leave that value off the one that the running ring needs:

- The start pull-up on b1 runs from vdd (failure note "Start-up bench: the start pull-up on b1
  runs from vring"). The antiphase latch's PMOS then carries current from b1 back into vring,
  and the held ring draws less than the running one, so vring sits above regulation while start
  is high. The reference runs from vring and moves with it (0.2 to 0.4 V/V).
- The copy does not finish in 64 ns. Through the reference's own dependence on vring, the
  charge path and the amplifier form a slow loop.

After the release the filter's 5 us and the same dependence on vring carry the offset away over
several microseconds, which the loop follows, but the band search and the gain measurement run
inside that time.

Scratch transients (schematic, band 1, vctrl 0.5 V, 2 ps steps, start from a PWL edge through
two kit INVx2, the power-on resistor cut to 1 kOhm in the scratch copy so that only start
charges the filter, as in a calibration without a supply ramp). The offset is vref less the
unfiltered reference, averaged over 76 to 84 ns, 20 ns after start fell at 64 ns.

| variant | tt | ss_cold (scratch corner: SS models, -40 C, 0.665 V) | ff_hot |
|---|---|---|---|
| netlist as it is | -0.25 mV | -0.71 mV | +1.48 mV |
| 24-fin sink on vring while start is high | -1.69 mV | -1.65 mV | -2.07 mV |
| b1 pulled up by a 48-fin NMOS follower from vdd | -0.71 mV | -0.99 mV | +0.24 mV |

With the feedback divider's 1.67 and the ring's 15 to 31 MHz/mV on vring, +1.48 mV at ff_hot is
about 40 to 75 MHz, 1 to 2 % of the ring's frequency, at the start of the band search.

Neither change helped at every corner, so the netlist is unchanged. This is open: the band
search and gain measurement after a calibration without a supply ramp see a ring that drifts by
up to about 2 % over microseconds. The figures above come from scratch runs only, no bench runs
this case, and no run here follows the drift to its end. A fix needs the copy to settle inside
start and the start path to leave vring at its running level, or a filter that the controller
holds in its charged state only until the copy has settled.
