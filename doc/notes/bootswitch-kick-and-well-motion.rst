Kick capacitor and a moving well
================================

The latch that sets and clears the boosted gate is moved only by the kick capacitor, because no device to the vss domain may touch a node of the floating well. In the first stress run at the typical corner the latch node control ended 1.86 V from top. The kick capacitor ties control to a node held by an inverter, so when the well rose from vss to vin through a 1 um transmission gate control stayed behind, and when the well fell it stayed above top.

The well now rises and falls in a few nanoseconds through a 0.15 by 1 um transmission gate and pull-down, the boot capacitor recharges through a 1 um PMOS, and the keepers are 0.3 by 0.5 um so that they carry control along with the well while the kick still overrides them. A 100 fF anchor holds the well at vin while the latch is cleared.
