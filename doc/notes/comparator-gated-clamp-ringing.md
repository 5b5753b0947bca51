# Comparator clamp gated by its own output rings at ff_hot

## Symptom

With the gate of the upper clamp XMCH tied to OUT instead of VSS, kt_cmp reached 140 ns (rising) and 54 ns (falling) at tt. At ff_hot the falling case switched Y about 100 ns before the ramp crossed the reference, so the delay came out negative.

## Cause

The clamp's well is tied to MIRROR, so its gate-to-well capacitance couples OUT into MIRROR. When OUT fell by 1.3 V at ff_hot, MIRROR was driven to -0.37 V, XM4 turned off, and OUT rang through two more transitions before the first stage settled. Most of the speed at tt came from this coupling, not from releasing the clamp.

## Fix

The clamp gate is back at VSS, and the coupling is a separate device (XMFF) sized to about 1 fF. An explicit 2 fF capacitor, the smallest cap_cmim, still made OUT cross VDD/2 three times at tt and ss_cold, and 1 fF gives a single clean edge at every corner. If you change the size of XMFF, check OUT for extra crossings at all three corners, because the delay bench times only the first edge of Y.
