Bench parameter read as a node voltage
======================================

The first supply-ripple run failed in its post script with a garbled
conversion file: the common-mode column held a whole waveform. After `reset`
the control block resolved the name vcm to the node voltage of the VCM pin
rather than to the parameter of the same name. Every parameter that a control
block reads is now passed with a p_ prefix (p_vcm, p_vdd), which no node of
the testbench uses.
