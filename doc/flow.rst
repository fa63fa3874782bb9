Controller layout flow
======================

The controller (top module adaslope_ctrl, every file of rtl/) is synthesised, placed and routed
by the kit's stock OpenROAD-flow-scripts flow for asap7. `flow/run.sh RUN_FOLDER` runs
`make -f $FLOW_HOME/Makefile` with flow/config.mk and flow/constraint.sdc, and every result, log,
report and object of the run is written under RUN_FOLDER, never in the repository. The flow
bench (`make flow`) runs it once in its own run folder and reads its figures from the routed
logic, in the reports and logs of the flow's final step.

The Yosys Verilog reader (read_verilog -sv) reads the RTL as written. Its design was proven
equivalent once to the design that read_slang gives (equiv_induct, 520 points), so the flow
keeps the stock reader.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis
     - CORNER = WC (slow Liberty)
   * - Timing and repair
     - CORNERS = slow fast, with the kit's WC and BC NLDM Liberty
   * - On-chip variation
     - set_timing_derate -early 0.95 and -late 1.05, in the SDC
   * - Reference clock
     - refclk, 4000 ps (250 MHz)
   * - Feedback clock
     - fb, 1000 ps (the feedback runs up to 1 GHz during the band search)
   * - Register port and analog controls
     - input and output delay 800 ps on refclk, inputs driven by BUFx2, outputs loaded with 4 fF
   * - Hold repair
     - HOLD_SLACK_MARGIN = 20 ps
   * - Floorplan
     - CORE_UTILIZATION = 40%, CORE_MARGIN = 2 um, PLACE_DENSITY = 0.6
   * - Cell padding
     - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2 and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2 sites
   * - Detailed routing
     - DETAILED_ROUTE_ARGS = the stock arguments (seed, 64 iterations at most) and -no_pin_access
   * - Antenna repair
     - SKIP_ANTENNA_REPAIR = 1 and SKIP_ANTENNA_REPAIR_POST_DRT = 1
   * - Seed
     - OR_SEED = 1
   * - Threads
     - NUM_CORES from the environment, 1 when unset

The cell padding spreads the pins of neighbouring cells, so that the pin access of global
routing takes less time and the first pass of the detailed router leaves fewer violations to
repair. The detailed router reuses the pin access that global routing has computed instead of
computing it again. Because DETAILED_ROUTE_ARGS replaces the stock arguments of the router, the
seed (OR_SEED) and the iteration limit are passed in it. The asap7 library has no antenna diode,
so antenna repair has nothing to insert and is skipped. The antenna check after detailed routing
still runs.

The SDC is in ps and fF, the units of the asap7 Liberty. Because the flow writes the SDC out
after each step and reads it back in the next, the derate is applied at every step, repair
included.

Clock crossing
--------------

The feedback counter runs on fb and the synchroniser on refclk, and the two clocks are declared
asynchronous. The Gray count is the only path from fb to refclk. It is held to a maximum delay
of one fb period (1000 ps) without clock latency, so that the bits arrive within one period of
each other and the synchroniser never samples two of them moving. OpenSTA has no
-datapath_only, so the SDC uses set_max_delay -ignore_clock_latency, and -allow_paths keeps the
asynchronous paths timed so that the maximum delay applies to them. Hold is not checked on the
crossing. The reset input rst_n is a false path, because it is asserted asynchronously and
released through each domain's own synchroniser.

Reports
-------

A hook of the final step (POST_FINAL_REPORT_TCL, flow/final_report.tcl) writes 6_corners.rpt
beside the flow's own reports. It holds the worst path of every path group at each corner, the
worst setup and hold slack over all corners, and the derate lines of the timer's constraints as
write_sdc gives them at the final step, because OpenSTA has no report of the derate. A timer
that applies no derate writes none, and the bench then reads 0%.

The bench reads the following, and a missing report or a line it cannot parse fails it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - setup_slack_ps, hold_slack_ps
     - 6_corners.rpt, worst over the corners, checked against the timer's own worst
   * - corners_timed
     - 6_corners.rpt, corners that show both setup and hold paths
   * - derate_pct
     - 6_corners.rpt, least early or late derate over every cell and net delay
   * - drc_violations
     - 5_route_drc.rpt of the detailed router, checked against the count at the end of its log
   * - core_area_um2
     - finish__design__core__area of the final step's metrics (6_report.json)

Results
-------

The figures below are from the routed logic of one run of
`signoff sim signoff/adaslope.toml flow --corner tt -j 1`, with NUM_CORES unset (one thread),
after detailed routing and OpenRCX extraction. Synthesis gave 192 registers and 1247 cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - worst setup slack, slow and fast, 5% derate
     - at least 0 ps
     - 353.94 ps (slow, fb counter at 1 GHz)
   * - worst hold slack, slow and fast, 5% derate
     - at least 0 ps
     - 23.53 ps (fast)
   * - Liberty corners timed
     - at least 2
     - 2
   * - on-chip variation derate applied
     - at least 5%
     - 5%
   * - router violations
     - 0
     - 0
   * - core area
     - stretch 2000 um2
     - 425.5 um2
   * - CPU time of the bench (cpu_s)
     - none
     - 254.6 s

The Gray count crossing meets its maximum delay with 828.59 ps to spare at the slow corner.

CPU time
--------

The table gives the user and system time of each step, from the last line of the step's log,
for one run of the same command before the cell padding, the reuse of the pin access and the
skipped antenna repair, and one run after them. The rest of cpu_s is spent by make and the
flow's own scripts between the steps.

.. list-table::
   :header-rows: 1

   * - Step
     - Before (s)
     - After (s)
   * - synthesis (1_1 to 1_synth)
     - 7.7
     - 7.6
   * - floorplan (2_1 to 2_4)
     - 15.0
     - 14.8
   * - placement (3_1 to 3_5)
     - 24.3
     - 25.0
   * - clock tree (4_1_cts)
     - 8.6
     - 8.6
   * - global routing (5_1_grt)
     - 35.5
     - 19.2
   * - detailed routing (5_2_route)
     - 193.0
     - 139.3
   * - fill cells, density fill and GDS merge
     - 8.9
     - 10.1
   * - final report (6_report)
     - 7.6
     - 10.9
   * - all steps
     - 300.4
     - 235.6
   * - cpu_s of the bench
     - 318.5
     - 254.6

Pin access took 29 s in global routing and another 29 s in detailed routing before, and takes
13 s in global routing only after. The detailed router needed four iterations before (309, 22,
18 and 0 violations) and needs three after (279, 11 and 0). Each of its first iterations reroutes
every net and takes about one minute, so detailed routing stays the largest step. The run of the
after column ran beside the fault run below, which explains the small rise of the final steps.

With the derate left out of the SDC (the fault tests/faults/flow_derate_left_out.patch, run the
same way in a copy of the tree), the timer's constraints hold no derate, the bench reads 0%, and
the slack_derate row fails. The slacks of that run are 381.42 ps (setup) and 28.19 ps (hold), and
its CPU time 254.8 s.
