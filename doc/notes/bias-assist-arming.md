# Gate-line assist followed the bias overshoot

The IREF boost and its stop threshold are both derived from NG. Right after the kick NG stays above its final value for several microseconds, so the boost was too strong and the threshold too high, and the mirror gate line was pulled past its operating point. IR overshot by 40% to 60% at tt and ff_hot and took about 100 us to recover through the reference diode (the line's time constant is about 37 us at tt).

The boost is now armed only after a delay (a VBP unit charging 0.15 pF on TMR, about 10 us), latched off once the line carries 3/4 of its current, and the sense path is cut at the same time.

The sense device was first a two-unit stack (L = 20 um). Its response lagged the line by more than a microsecond, which added tens of millivolts of overshoot. A single 10 um device tracks the line fast enough.
