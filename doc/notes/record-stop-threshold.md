# Record stopped on the middle of the last edge

## Symptom

With the records cut at the CLK rising edge that ends the last measured period, mismatch sample 4 at tt failed with "5 clock periods began, 6 rising edges are needed" (`signoff sim signoff/koho_tick.toml mc --corner tt --samples 30`), although the record held six rising edges.

## Cause

The run stopped at the first time point above half the supply (0.602 V). The measurement takes its threshold from the middle of the recorded swing, which came out a few millivolts higher, so the last edge never crossed it.

## Fix

A record now stops at the first point above 80% of the supply on a rising edge and below 20% on a falling one, so the last edge is whole for the measurement. All 30 samples gave a value in the next run.
