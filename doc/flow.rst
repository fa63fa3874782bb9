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
   * - Seed
     - OR_SEED = 1
   * - Threads
     - NUM_CORES from the environment, 1 when unset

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
     - 364.97 ps (slow, fb counter at 1 GHz)
   * - worst hold slack, slow and fast, 5% derate
     - at least 0 ps
     - 23.42 ps (fast)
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
     - 350.4 s
   * - wall time of the run
     - none
     - 5.8 minutes

The Gray count crossing meets its maximum delay with 829.77 ps to spare at the slow corner.

With the derate left out of the SDC (the fault tests/faults/flow_derate_left_out.patch, run the
same way in a copy of the tree), the timer's constraints hold no derate, the bench reads 0%, and
the slack_derate row fails. The slacks of that run are 399.36 ps (setup) and 27.10 ps (hold), and
its CPU time 360.2 s.
