# PFD: transistor with a floating bulk

## Failure

One hold transistor of the PFD output latch was written with three nodes before the model name. ngspice accepted the line without an error and the testbench passed, with the device's body terminal left as an internal node (reported only as "singular matrix: check node n1#e" during the operating point, which is easy to miss among the model warnings).

## Cause

The OSDI BSIM-CMG device takes its terminals in the order drain, gate, source, bulk. When a node is missing, ngspice creates the bulk as a new floating node instead of rejecting the line.

## Fix

The line was corrected. Every device line of pfd and divm was then checked for exactly four nodes before the model name, with the bulk on vss for nmos and on vdd for pmos. A "check node" warning that names an internal node ending in `#e` points to the same mistake.
