# Mismatch moves the trim off its range

In the first fixed-seed run at tt the replica's current sources mirrored the agreed unit diode (4 fins at 40 nm) directly. Seed 1 moved the trim from code 78 to 62, and seed 2 ran into code 127 with the replica still early.

The unit diode has a threshold sigma of about 11 mV, and the current sources run at a current density where one millivolt moves the current by about 2%, so the diode alone spread the unit current by about 20% for one sigma. The bias core and the trim mirrors, with 2 to 8 fins at 40 nm, added about as much.

`bias_tdc` now comes from its own diode of 32 fins at 160 nm, a quarter of a unit source, and the bias core, trim mirrors and sum mirrors are 160 nm devices of 2 to 512 fins. The agreed unit diode now only feeds `vtail`.
