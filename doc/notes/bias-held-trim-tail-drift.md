# Tail current at a held trim moves with the mirrors

A bias current with zero temperature coefficient does not give a ring tail current with zero coefficient, because the current passes through the weak-inversion mirrors of `tdc_dac` (pmos_rvt and nmos_rvt at 160 nm, 0.1 uA a fin) and the unit diode at l=40n before it reaches the tail. From operating points of `bias`, `tdc_dac` at trim 80 and a 1024-fin tail at 0.35 V with the filter bypassed, a bias that was flat within 0.4% from -40 to 125 C gave a tail current about 7% higher at 125 C than at -40 C at tt.

The shares of the bias are therefore set against the mirrors rather than for a flat bias current. With an eighth of the core current and Vgs over 100 kOhm, the bias current falls by about 9% from -40 to 125 C and the tail current at trim 80 is 3.08, 3.05 and 3.10 mA at -40, 25 and 125 C at tt, 2.60, 2.58 and 2.58 mA at ss and 3.71, 3.69 and 3.86 mA at ff, each at the corner's supply and passives. The filter's leakage, described in the note on the vtail filter's gate leakage, adds up to 2.3% at ff and 125 C.
