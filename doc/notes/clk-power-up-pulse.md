# CLK pulse while the supply ramps

## Symptom

With CLK the ungated phase (commit ff949e9), `signoff sim signoff/koho_tick.toml entoggle --corner tt` counted 2 short pulses. The record starts with a 1 us supply ramp and EN low. At 0.49 us, with the supply near 0.6 V, CLK rose with the supply and fell again 0.19 us later. The low time up to the first real CLK rise at 12.5 us then counted as a second short pulse.

## Cause

The Schmitt trigger's output (CMP) lags the supply while it ramps, because its stacked devices are long and weak at low supply. While CMP is low the phase inverter reads phase B, and CLK followed the phase. The earlier logic gated CLK with a latch held in reset until the bias ran, which hid the lag.

## Fix

CLK is now the phase gated by keep (EN or the hold latch) or ready. Both are low while EN is low before the bias runs: the hold latch is open and takes EN while C1 is held, and the ready latch is cleared by BGOOD. A running phase B keeps one of them high to its end. On the same bench CLK then stayed below 0.072 V during the ramp and the row was met. The logic testbench checks the case on kt_ctrl alone (EN low with CMP held low at power-up, power_up_cmp_low), which an ungated CLK fails.
