# TDC bench copied the last definition of a subcircuit for mismatch

The TDC bench writes a mismatch copy of the corner netlist in which each instance gets its own copy of its subcircuit. When the netlist defined a subcircuit twice, the copy was made from the last definition. ngspice keeps the first definition and ignores the others with a warning, so the nominal runs and the mismatch runs could simulate different circuits. Given a netlist with two definitions of one leaf cell, one with 1 fin and one with 8 fins, the test found the 8-fin device in the copy.

The copy now keeps the first definition of each name, as ngspice does. The earlier netlists of the bench held three identical definitions of delay_unit and two of flash_line, and the leaf netlists now end at their own subcircuit, so the figures of the bench do not change.
