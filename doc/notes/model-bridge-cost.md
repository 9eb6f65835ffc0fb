# Bridges and long expressions set the model's run time

Every XSPICE bridge and behavioural source is evaluated at every time step. The first whole-logic deck bridged all 108 outputs and 42 inputs of the logic, and 4 us of cold start took 36 s of CPU. The DAC code was one behavioural source with 36 terms, which alone took half the run time of a deck without the logic.

The register port and reset now come from a d_source table, only the outputs that a block reads are bridged, and the DAC, trim, band and divide codes are sums of linear controlled sources. The same 4 us take 15.8 s.
