# Ring supply regulator: charging the reference filter

The reference reaches the amplifier through a filter that keeps its own noise off the rail. It
went through three forms.

- 100 kOhm and 5 pF (318 kHz), bypassed while start is high. The bypass can only pass the
  reference branch's 11 uA, which needs about 120 ns for 0.27 V on 5 pF, and meanwhile the
  amplifier pulls vring towards an empty reference, where the branch starves. After a 1 ns supply
  ramp at tt with start held to 120 ns, vref reached 0.062 V and vring sat at 0.176 V (start-up
  bench, scratch copy; failure note "Start-up bench: the regulator's reference after a supply
  ramp").
- A second bypass driven by the start-up detector, so the filter would charge even if start fell
  early. It opened as soon as the core ran, before the reference had risen, and never charged
  the filter (scratch transient at tt, 1 ns ramp).
- A 200 fF capacitor from vdd into 1 MOhm, which holds a bypass closed for about 200 ns after a
  supply ramp. With the bypass still fed by the branch, vref only crept up at 40 mV/ns while vring
  sagged to 0.31 V.

Fix: the filter is now 2.5 MOhm and 2 pF (32 kHz, so its resistor's own noise is 1.3 nV/sqrt(Hz) at
5 MHz), and a tenfold copy of the reference branch (110 uA into 750 Ohm and a 160-fin diode)
charges it through switches that close while start is high or for 200 ns after a ramp. The
filter's node then follows within about 20 to 40 ns of a ramp, well inside the 64 ns that the
controller holds start. The copy's few mV of mismatch leave vref to settle through the 2.5 MOhm
over 5 us, which the loop follows.
