.include ../build/netlist/comparator.spice
.include ../build/netlist/bootswitch.spice

.subckt frontend vinp vinn topp topn sample compclk compp compn vdd vss
xswitchp vinp topp sample vdd vss bootswitch
xswitchn vinn topn sample vdd vss bootswitch
xcomparator topp topn compclk compp compn vdd vss comparator
.ends
