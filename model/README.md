# Real-number model

model/kt_osc.sv models the analog core (bias, mirrors, resistor and capacitor arrays, switches, comparator and Schmitt trigger) as the oscillator's equations, and model/koho_tick.sv joins it to rtl/kt_ctrl.sv, the same control logic that is synthesised for the chip. Each phase starts when the logic releases its capacitor and ends with the CMP edge after

    T_phase = C (V_R ± V_os - V_start) / I_C + t_release + t_d,   V_R = I_R R (1 + v_r_shift),   V_start = I_C r_on + q_release / C

where the sign of V_os is positive in phase A and negative in phase B, so the offset cancels in the period. The charging current also falls slightly with the ramp voltage (ic_slope), and the ramp time is then the integral of C/I_C from V_start to the threshold. Every parameter takes a linear temperature coefficient about temp_ref, and the model reads the temperature from its real input temp_c. The supply (real input vdd) only starts and stops the bias.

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

## Model bench

`signoff sim signoff/koho_tick.toml model --corner CORNER` runs the block runs at the corner's temperature and 20 °C away from it, writes kt_osc.params into its run folder, runs the model in Icarus and runs the whole oscillator at the same trim code. `--at code=K` sets the code (default 53). The figure model.period_err_pct is held to the specification's 0.5%. The block runs use the same leaf cells as the oscillator but wire them themselves, so a wiring slip in cells/koho_tick.sp reaches only the transistor period (tests/faults/koho_tick_carray2_bits_crossed.patch). A slip inside a leaf cell that the block runs measure moves both periods alike. With the reset switches drawn ten times too wide, for example, both grow by about 2.4% at tt and the error stays at 0.09%.

| corner | model period (us) | transistor period (us) | error (%) | wall time (s) |
|---|---|---|---|---|
| tt | 30.566 | 30.528 | 0.125 | 416 |
| ss_cold | 37.321 | 37.291 | 0.080 | 466 |
| ff_hot | 24.579 | 24.541 | 0.157 | 380 |

The model periods come from the model and the transistor periods from the whole oscillator with the comparator, the Schmitt trigger and the mirror bank extracted and the other blocks as schematics. Both come from `signoff sim signoff/koho_tick.toml model --corner CORNER`, made with the bench and model of commit bfbf191, two runs at a time on a shared 8-core machine. The oscillator run takes about two thirds of the wall time.
