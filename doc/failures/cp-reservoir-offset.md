# Precharge reservoir settled above bp

The first reservoir on bpo's side was 2 pF fed from bp through 10 kOhm. The pump bench at every corner measured the second cycle behind the PFD and met the row, but a scratch run of the same deck at tt and vctrl 0.24 V for twelve cycles showed the net charge still moving from cycle to cycle: -0.144, -0.175, -0.193 and -0.206 fC at the first, fourth, seventh and twelfth measured cycles. bpr, measured before each pulse, rose from 0.47 mV to 1.40 mV above bp over the same cycles. Every DN edge dumps bpo's precharge (about 2.5 fF from vdd down to bp) into bpr, and on average that charge has to leave through the resistor, so bpr settles above bp by the precharge current times the resistance and approaches it with the RC time constant of 20 ns, five reference cycles. The bench's short run saw only part of the offset, and the DN copy would have run about 1.5 % low once settled. rbpr is now 2.5 kOhm, which cuts the offset and the time constant by four. In a seven-cycle scratch run of the same deck the net charge then settled at -0.151 fC by the fifth cycle, with bpr 0.39 mV above bp, while the bench's second cycle reads -0.131 fC, so the bench figure at tt is about 0.2 ps short of the settled one. The replica loop keeps 47.8° or more of phase margin at all five corners at vctrl 0.2 and 0.5 V with it (scratch AC runs, loop broken at the amplifier input).
