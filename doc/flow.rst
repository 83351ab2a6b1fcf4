Trim logic flow
===============

The trim logic (rtl/trim_ctrl.sv) is taken through the stock OpenROAD flow of the PDK's ihp-sg13g2 platform by flow/trim_flow.py. The script runs the flow's `make finish` with flow/config.mk and puts every step's files into orfs/ under its work folder ($SIGNOFF_DIR, or build/flow for `make flow`). No file that the flow writes is kept in the repository. The script then reads the final reports and prints the figures of the trim_flow bench. The flow's `make lvs` fails as installed. It compares nothing on this platform (it writes "LVS not supported on this platform" into 6_lvs.lvsdb and ends with status 0), so it is left out and the routed block has no LVS. The flow's KLayout DRC (`make drc`) is not part of the bench either.

Constraints
-----------

flow/trim_ctrl.sdc holds the 1 MHz clock and the budgets of the ports. Every port is timed against the rising edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Item
     - Value
     - Reason
   * - clk
     - 1000 ns period
     - 1 MHz
   * - en, bias_ok
     - false path
     - they only clear the synchroniser, whose release is timed from its second flop
   * - dec
     - input delay 750 ns (max), 0 ns (min)
     - the latch settles 200 ns after the strobe, which rises on the falling edge, and holds until the strobe falls after the next rising edge
   * - outputs
     - output delay 200 ns (max), 0 ns (min)
     - kept for the shifters into the VIN domain
   * - drive and load
     - sg13g2_buf_2 on the inputs, 20 fF on the outputs
     - shifter outputs in, shifter inputs and wiring out
   * - derate
     - 0.95 early, 1.05 late
     - the specification's 5% derate on cell and net delays, clock and data

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 36 28 36

   * - Variable
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, repaired and reported together
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - hold repair aims above zero
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30, 0.6
     -
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree
   * - MAKE_TRACKS
     - flow/tracks.tcl
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' own grid
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - layer adjustment of 0.3
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - SYNTH_HDL_FRONTEND
     - slang
     - the SystemVerilog reader built into Yosys
   * - NUM_CORES
     - 2
     -

Figures
-------

The figures below were printed by `signoff sim signoff/ldo.toml trim_flow --corner tt -j 2`, which took about 85 s of wall time. `make flow` gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Figure
     - Value
     - Read from
   * - setup_slack_ns
     - 248.446
     - finish__timing__setup__ws in the final metrics (6_report.json), which must agree with the worst slack in 6_finish.rpt; the worst path is dec into trim[0] at the slow corner
   * - hold_slack_ns
     - 0.125482
     - finish__timing__hold__ws in the final metrics; the worst path is sync[0] into sync[1] at the fast corner
   * - route_violations
     - 0
     - the detailed router's last count of violations in its log, which must agree with 5_route_drc.rpt; an unrouted net stops the flow
   * - derate_pct
     - 5
     - the set_timing_derate lines of 6_final.sdc, the smaller of the early and late derates

The final report names both corners, and the script fails if either is missing. The routed block has 118 cells besides the fillers, 28 of them flip-flops, with 2219 um2 of cells on a die of 116.4 by 116.4 um. The two falling-edge flip-flops are clocked through inverters at the leaves of the clock tree. Hold repair put one delay cell on dec, whose minimum input delay is 0 ns. The detailed router needed 27 iterations to clear its last violation, a Metal3 spacing between VDD and clk.

The flow's DRC was run once by hand on the result of `make flow`, as `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow/orfs drc`. It reported 15 items, each a density or fill rule (AFil.g/g1, AFil.g2/g3, GFil.g, M1Fil.h/k to M5Fil.h/k, M1.j/k to M5.j/k, TM1.c/d, TM2.c/d), since the flow adds no fill (USE_FILL is off). These are not judged by any row and remain open for the block alone.

Routed netlist
--------------

`make flow-sim` runs the flow into build/flow and then both logic testbenches (the self-checking search testbench and the reset test) on the routed netlist (6_final.v) with the platform's Verilog cell models, through the same script as the trim_logic bench:

    python3 tests/logic/run_logic.py --out build/flow/sim --netlist build/flow/orfs/results/ihp-sg13g2/trim_ctrl/base/6_final.v $FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v

.. list-table::
   :header-rows: 1

   * - Testbench
     - Failed checks
     - Unknown output samples
   * - trim_ctrl_tb
     - 0
     - 0
   * - trim_ctrl_reset_tb
     - 0
     - 0

Icarus ignores the cells' specify blocks (it prints "sorry: ifnone with an edge-sensitive path is not supported" for the flip-flops), so the routed netlist is simulated without delays. The run checks the mapped function and the reset state of the outputs, not timing, which the flow's figures cover.
