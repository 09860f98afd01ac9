* =============================================================================
* inner_nodes_top.spice    Two-level case for the inner-node lister
* =============================================================================
.include inner_nodes_leaf.spice

.subckt top IN OUT VDD VSS
XA IN MID VDD VSS buffer
XB MID OUT VDD VSS buffer  $ second copy
XCW MID VSS cparasitic c=5f
.ends top
