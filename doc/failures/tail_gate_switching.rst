Tail gate switched onto the bias line
=====================================

The first tail switched its current-source gate between vbias (evaluate) and VDDA (reset). At
ss_cold the gate took 0.8 ns to settle onto vbias through the pass gate, which was a third of the
decision time, and each evaluation dumped the gate charge into the bias line. For a 96 um tail that
charge is about 0.1 pC per decision, or 5 uA at the converter's 50 million decisions per second,
against 15 uA in the bias diode.

The fix holds the current-source gate on vbias and clocks a pfet_01v8 switch (32/0.15) between VDDA
and the current source instead. It drops 25 mV at 300 uA at ss_cold and leaves no average charge on
the bias line. The trim benches run their trials back to back near the converter's decision rate,
so a bias that drifted with the decision rate would show in their figures.
