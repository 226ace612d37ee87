Boosted gate over a low top plate
=================================

The first switch placed in the tree was the usual bootstrap: bottom plate of the boot capacitor tied to vin while tracking, switch well at vss, the gate taken to vin + vdd at once. In a hand run at the typical corner (0.95 V input after 0.05 V) its gate reached 2.02 V against vss, so gate to bulk alone was 0.7 V over the 1.3 V limit. By construction every NMOS touching the gate, including the cascode of its pull-down, saw the same voltage to its bulk, and the gate stood up to vin + vdd above a top plate that had not yet followed.

The switch and the devices on its gate now sit in an isolated p-well that follows vin while boosted and returns to vss in hold. Tracking starts unboosted for 15 to 30 ns, with the gate near vdd and a PMOS beside the switch, so the top plate is near vin before the well and the gate rise.
