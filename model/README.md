# Real-number model

model/kt_osc.sv models the analog core (bias, mirrors, resistor and capacitor arrays, switches, comparator and Schmitt trigger) as the oscillator's equations, and model/koho_tick.sv joins it to rtl/kt_ctrl.sv, the same control logic that is synthesised for the chip. Each phase starts when the logic releases its capacitor and ends with the CMP edge after

    T_phase = C (V_R ± V_os - V_start) / I_C + t_release + t_d,   V_R = I_R R (1 + v_r_shift),   V_start = I_C r_on + q_release / C

where the sign of V_os is positive in phase A and negative in phase B, so the offset cancels in the period. The charging current also falls slightly with the ramp voltage (ic_slope), and the ramp time is then the integral of C/I_C from V_start to the threshold. Every parameter takes a linear temperature coefficient about temp_ref, and the model reads the temperature from its real input temp_c.

A ramp starts whenever its capacitor is released (RA or RB low) while its input switch is closed (PA or PB high) and RUN is high, and it is cut short when any of them changes. A ramp that is cut starts again from its beginning at the next release. The model does not wait for the bias itself, because the logic holds C1 at ground until the core is enabled and BGOOD is high, and holds C2 at ground while BGOOD is low. A release that the logic gives too early therefore shows up as an early CLK edge in the logic testbench. With RUN low the core holds CMP high.

The model raises BGOOD bias_start after RUN is high with the supply (real input vdd) at vdd_min or above, and drops it bgood_fall after RUN falls or the supply goes below vdd_min. The supply does nothing else in the model. A ramp that runs when BGOOD falls is stopped by the logic, which holds its capacitor, so a dip in phase B keeps CLK high until a whole phase B has run after BGOOD returns. Each CMP edge comes at the end of a whole ramp, so the model cannot give a swap that the comparator had already begun when BGOOD fell, nor a phase B that starts before BGOOD. The logic testbench drives kt_ctrl directly for those cases.

## Parameters

You pass the parameter file with `+params=FILE`. It holds one `name = value` per line in SI units, and `#` starts a comment. An unknown name or an unreadable line stops the simulation. Without a file the model keeps its tt defaults, which the logic testbench uses.

| parameter | meaning | block run of the model bench |
|---|---|---|
| r_base, r_seg0 to r_seg2, tc_r | shorted string and the three coarse segments | mirror run, V(R)/I_R at each coarse code |
| c_base, c_lsb, tc_c | capacitor node at fine code 0 and one fine step | node run, charge over swing of each ramp, and a ramp at a second fine code |
| i_r, tc_i_r | resistor current | mirror run |
| ratio, tc_ratio, ic_slope | I_C/I_R at 0 V on the ramp, and its change per volt | mirror run, charge outputs held at 0 V to 0.4 V |
| v_r_shift, tc_v_r_shift | resistor node at the decisions against I_R R | node run against mirror run |
| r_on, tc_r_on | reset switch, through the residue it leaves | node run, residue over charging current |
| q_release, tc_q_release | charge that the reset switch leaves on the node as it opens | node run, start of the straight ramp less the residue, times C |
| v_os, tc_v_os | comparator offset at the crossing, in volts | node run, half the difference of the two decision delays times the ramp slope |
| t_d, tc_t_d | comparator, Schmitt trigger and their loads | node run, mean decision delay from the crossing to CMP at half the supply |
| t_release | logic delay from a CMP edge to the release of the next capacitor | logic run, synthesised logic at transistor level |
| bias_start, vdd_min | bias start time and the supply below which the bias stops | defaults only |
| bgood_fall | BGOOD fall after RUN falls or the supply is lost | default only, see below |

The default bgood_fall of 0.6 ns is the BGOOD fall delay of kt_bias on transistors. When RUN falls, one inverter on EN turns on the minimum NMOS that pulls the detector node DET low, and two inverters drive BGOOD. A transient of kt_bias alone at tt (1.2 V, 27 °C), with RUN driven through 2 kΩ by a 2 ns edge and BGOOD loaded by the kit's a21o enable gate and 2 fF, gave 0.58 ns from RUN to BGOOD at half the supply with a 0.2 ns step. That run is a scratch deck and is not part of the sign-off benches. The delay matters to the logic testbench only because it must be longer than the 0.1 ns at which the testbench samples RDY after RUN falls, so that a ready latch fed from BGOOD alone is caught.

## Model bench

`signoff sim signoff/koho_tick.toml model --corner CORNER` runs the block runs at the corner's temperature and 20 °C away from it, writes kt_osc.params into its run folder, runs the model in Icarus and runs the whole oscillator at the same trim code. `--at code=K` sets the code (default 53). The figure model.period_err_pct is held to the specification's 0.5%. The block runs use the same leaf cells as the oscillator but wire them themselves, so a wiring slip in cells/koho_tick.sp reaches only the transistor period (tests/faults/koho_tick_carray2_bits_crossed.patch). A slip inside a leaf cell that the block runs measure moves both periods alike. With the reset switches drawn ten times too wide, for example, both grow by about 2.4% at tt and the error stays at 0.09%.

| corner | model period (us) | transistor period (us) | error (%) | ngspice analysis (CPU minutes) |
|---|---|---|---|---|
| tt | 30.568 | 30.515 | 0.174 | 1.25 |
| ss_cold | 37.323 | 37.275 | 0.128 | 1.40 |
| ff_hot | 24.581 | 24.537 | 0.179 | 1.20 |

The model periods come from the model and the transistor periods from the whole oscillator with the comparator, the Schmitt trigger and the mirror bank extracted and the other blocks as schematics. Both come from the model bench in the clean-clone CI run of commit f43d1c0 (build/signoff/koho_tick/spec/model/CORNER/command.log), and the analysis time from scripts/cost_table.py on the same run. The oscillator run measures its fourth whole period from the settled start.
