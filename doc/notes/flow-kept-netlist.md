# Routed netlist against the simulated one

## Symptom

The transistor benches simulate build/rtl/kt_ctrl.sp, but the routed design of the flow held other cells: port buffers on every input and output, hold buffers, and an upsized phase gate from the floorplan hook. When the flow synthesised the cut-down logic from rtl/kt_ctrl.sv itself, it also mapped T0 to sg13g2_nor2_2, where make rtl writes sg13g2_nor2_1. The flow bench checked only that the delay cells kept their master, so none of this failed.

## Cause

The stock flow buffers ports, resizes gates and repairs timing by default, and its Yosys script maps unconstrained logic with its own ABC settings and drive cells, which differ from the project's synthesis.

## Fix

The flow places build/rtl/kt_ctrl.v, which make rtl writes in the same Yosys run as the JSON netlist behind build/rtl/kt_ctrl.sp (SYNTH_NETLIST_FILES). DONT_BUFFER_PORTS, SKIP_REPAIR_TIE_FANOUT, SKIP_CTS_REPAIR_TIMING and SKIP_INCREMENTAL_REPAIR switch off port buffers, tie repair and the repair steps that can be switched off, and GPL_TIMING_DRIVEN = 0 keeps global placement from removing buffers. The floorplan hook marks every cell and signal net do not touch, which holds the floorplan's timing repair and the resizer's design repair as well.

flow/run_flow.py compares the routed design with build/rtl/kt_ctrl.json at each corner. Every synthesised cell must be present under its own name, on its own master and with the same net on every signal pin, and every other routed cell must be one of these:

| master | why it is allowed |
|---|---|
| sg13g2_fill_1, sg13g2_fill_2 | row filler without transistors (FILL_CELLS) |
| sg13g2_antennanp | antenna diode that the router may add to a net, a load without logic |

The platform has no tap or end-cap cell, and the decap cells are left out of FILL_CELLS, so neither is allowed. The bench also fails when the JSON netlist or build/rtl/kt_ctrl.v is missing or older than rtl/kt_ctrl.sv.

## Clock nets left out of the comparison

With CMP a clock of the two latches, the first flow run on the revised logic reported that thirteen cells, among them u_phase, u_pa, u_pb, both latches and all four delay cells, had lost their connections to the phase nets, although CTS had added nothing. The placement step marks every net that the clock reaches (CMP, phase, PA, PB, the four delay chain nets, RA, RB, RUN and CLK) as a clock net, and the listing in flow/sta_corner.tcl took signal nets only. The listing now takes every net except the supplies, so the clock nets are compared like any other. The floorplan hook still marks them do not touch, because it runs before placement changes their type.
