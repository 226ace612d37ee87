Second switch missing from the front end
========================================

layout/frontend.tcl places the bootswitch twice, the second copy mirrored about x = 0. The first version placed both copies at the same point and then flipped and moved the second. Magic refuses a cell placed exactly on a copy of itself ("Can't place a cell on an exact copy of itself"), prints it to the log and carries on, so the front end held one switch and the routes to the other. The KLayout DRC passed on that layout, because a missing cell breaks no rule, and the fault showed only in a hierarchical Magic extraction of build/layout/frontend.gds, where the top cell had two instances instead of three.

The second copy is now placed at its own side before it is flipped, and the top-level netlist of that extraction lists xswitchp, xswitchn and xcomparator on the ports of spice/frontend.spice.
