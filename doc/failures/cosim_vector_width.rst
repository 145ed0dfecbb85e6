Co-simulation hang on a wide output vector
==========================================

A wrapper module with one 43-bit output vector hung ngspice at time 0. ngspice's Icarus interface
handles at most 32 bits per port, and above that its output loop never ends. d_cosim now drives
cinsar_logic's own ports, which it takes in declaration order with each vector MSB first, and
tests/test_logic_cosim.py checks that mapping.

Icarus also starts every input at 0, so a reset held low from time 0 gives no falling edge and the
logic starts with unknown state. Every deck holds RST_N low over two clock edges.
