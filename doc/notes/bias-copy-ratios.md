# Device copies in kt_bias that did not match XMN1

Two ratios came out far from the sizes.

- The IREF sink as one copy of XMN1 gave 12.6 nA against 10 nA, because its drain sits at about 0.65 V while XMN1 sits at 0.16 V, and DIBL raises the current by 26%. Two stacks of two copies give 11.0 nA.
- The threshold sink of the gate-line assist used three devices of twice the width of XMN1. Each one carries 2.2 times a copy, not 2, so the threshold landed at the full line current and the line overshot. Five exact copies give 0.75, 0.75 and 0.77 of the line current at tt, ss_cold and ff_hot.

Where a ratio of bias currents matters, use exact copies of the reference device and check the ratio with replicas in an operating-point run.
