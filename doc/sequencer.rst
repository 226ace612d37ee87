Sequencer
=========

sar_sequencer runs one conversion every 16 cycles of the 16 MHz clock. It drives the sampling switches, the comparator clock and the two switch words of the DAC drivers, and collects the twelve decisions into one word. In the converter benches it runs in Icarus through d_cosim, behind the wrapper sar_cosim, which has one input vector and one output vector and prints each decision word.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 16 MHz clock, asynchronous reset, active low
   * - compp, compn
     - input
     - decision from the NOR latch of ikabin_core
   * - sample
     - output
     - top plates track while high
   * - compclk
     - output
     - comparator evaluates while high, a gated copy of clk
   * - swp_b[10:0], swn_b[10:0]
     - output
     - switch words, active low, 0 takes the bottom plate of that capacitor to ground
   * - decision[11:0]
     - output
     - d11 to d0 of the last conversion
   * - decision_valid
     - output
     - high for one cycle after d0 is registered

Conversion
----------

A cycle begins on the rising edge of clk.

.. list-table::
   :header-rows: 1

   * - Cycle
     - sample
     - compclk
     - On the falling edge
   * - 0 to 2
     - 1
     - 0
     -
   * - 3
     - 1, falls on the falling edge
     - 0
     - the switches open
   * - 4
     - 0
     - high half
     - d11 is registered, swp_b[10] or swn_b[10] falls
   * - 5 to 14
     - 0
     - high half
     - d10 to d1 are registered, the switch of that weight is set
   * - 15
     - 0
     - high half
     - d0 is registered, decision_valid rises

The top plates track for 3.5 cycles (219 ns). The switches open half a cycle before the first evaluation, so the comparator never integrates while a switch still conducts, and the held step has settled when d11 is taken. Both switch words are cleared during tracking, so every bottom plate returns to vref when sample rises. After decision dk, for k = 11 down to 1, the capacitor ck on the side that was higher is switched from vref to ground. d0 switches nothing.

The decision is compp at the falling edge of clk. The comparator resets on that same edge, and the NOR latch of ikabin_core holds its outputs until the next evaluation, so the register reads a level rather than racing the reset. When the comparator does not resolve within the high half of the clock, the latch keeps its last state and the decision repeats the previous one. The redundancy of the sub-radix-2 DAC absorbs such a decision because it only occurs for a residue within the comparator's noise of zero.

compclk is clk gated by a flag that changes only on the falling edge, while clk is low, so it has no glitch.
