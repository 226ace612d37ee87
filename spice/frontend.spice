.include ../build/netlist/comparator.spice
.include ../build/netlist/bootswitch.spice

.subckt frontend vinp vinn topp topn sample compclk compp compn vdd vss
xswitchp vinp topp sample vdd vss bootswitch
xswitchn vinn topn sample vdd vss bootswitch
xcomparator topp topn compclk compp compn vdd vss comparator

* wire load estimates until the layout is extracted
xwiretopp topp vss cparasitic c=5f
xwiretopn topn vss cparasitic c=5f
xwireclock compclk vss cparasitic c=3f
xwirecompp compp vss cparasitic c=2f
xwirecompn compn vss cparasitic c=2f
.ends
