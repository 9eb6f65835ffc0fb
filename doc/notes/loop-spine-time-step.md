# The spine in the ten-cycle decks nearly doubles their CPU

With the four-level spine after the clock switch in the transistor decks, the lock code run at tt took 75.1 CPU s against 40.8 s without it, for the same 11.5 ns. The solver rejected 1296 time points against 298 and accepted 3554 against 2542, because the spine's large last stages and their segments switch faster than any node of the loop. The spine also moved the free-running fb period from 3999.96 to 3999.68 ps, which is the solver's step and not the circuit, so runs with and without it cannot be subtracted from each other.

The ten-cycle decks now load the switch output with the wire and the input of the spine's first buffer, 2.7 fF, and the spine runs alone on its own supply, driven by the switch output of the run without a step as recorded. That deck took 13.0 CPU s at tt. In the loop bench's runs at tt and ss the spur at the tile and the spur at the switch output of the same run differed by less than 0.1 dB.
