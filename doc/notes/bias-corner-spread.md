# Bias current moves against the unit delay over corners

The first beta multiplier ran its devices in moderate inversion at about 10 uA. The unit current at trim code 0 was 34 uA at tt, 24 uA at ss and 41 uA at ff, while a 4 ns replica needed more current at ss than at tt. The ss corner ran off the top of the trim range and ff off the bottom.

In moderate inversion with an ideal resistor the current falls with the slower, hot ss devices and the 15% larger resistance. The unit delay needs the opposite.

The core now runs in weak inversion, 64 to 512 fins at 160 nm with a ratio of 8, so its current is close to n kT ln 8 over R and rises with temperature. It is 3.0 uA at tt, 3.6 uA at ss and 2.8 uA at ff. The trim codes for 4 ns are now 67 at tt, 74 at ss and 69 at ff.
