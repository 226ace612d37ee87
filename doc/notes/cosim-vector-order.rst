Sequencer vectors through d_cosim
=================================

The first co-simulation of the sequencer hung at the first time step, and a later one produced no outputs at all. Two properties of ngspice's ivlng interface were the cause. A d_cosim vector lists the port's most significant bit first, so the reset input of the first wrapper was tied to a comparator output that started high, reset never came and the registers stayed unknown. Ports wider than 32 bits are mapped wrongly, so a 37-bit output port gave scrambled bits.

The wrapper ``sar_cosim`` now takes ``{clk, rst_n, compp, compn}`` as one 4-bit input and gives ``{sample, compclk, swp, swn}`` as one 24-bit output, in the order the bench lists the nodes. The decision word does not leave as nodes. The wrapper prints it with ``$display`` when decision_valid rises, and the post scripts read those lines from the log.
