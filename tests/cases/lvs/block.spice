* small ring block for the LVS netlist tests

.param wire_load=6f

.subckt blk vdd vss a y
.param unit_load={2*wire_load}
xinv0 vdd vss a n1 inv
xstack0 vdd vss n1 y stack m=4   $ four stacks, inner node shared
xdrv0 vdd vss y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
+ m=2
cwire0 n1 vss {wire_load}   $ wire load, estimate
cwire1 y vss {unit_load}
.ends blk

.subckt wrapper vdd vss a y
xblk vdd vss a y blk
.ends wrapper
