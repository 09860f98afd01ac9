* =============================================================================
* inner_nodes_leaf.spice    Leaf of the inner-node lister case
* =============================================================================
.subckt buffer A Y VDD VSS
XP1 NB A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 NB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ ng=1
XP2 Y NB VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 Y NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends buffer
