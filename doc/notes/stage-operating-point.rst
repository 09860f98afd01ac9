Operating point of the powered-down stage
=========================================

At ss_cold the stage bench stopped before its first time step: gmin stepping,
source stepping and the transient operating point all failed, and the ladder
resistors reported terminal voltages beyond their model range during the
iterations. In power-down the summing nodes, the bootstrap capacitors and the
latch nodes have no DC path, so the operating point is poorly defined. The
stage, supply-ripple, wake-up, power-down and stability benches now start with
every node at 0 V while the supplies come up through their source resistance,
with EN low. The stage then spends one period in power-down before EN is
captured. The start-up bench failed the same way at ss_cold with its inner
nodes held at VDD, and it too now starts without an operating point, from the
rail voltages that it sets on every inner node.
