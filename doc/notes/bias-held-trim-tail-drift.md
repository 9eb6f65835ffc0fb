# Tail current at a held trim moves with the mirrors

A bias current with zero temperature coefficient does not give a ring tail current with zero coefficient, because the current passes through the weak-inversion mirrors of `tdc_dac` (pmos_rvt and nmos_rvt at 160 nm, 0.1 uA a fin) and the unit diode at l=40n before it reaches the tail. From operating points of `bias`, `tdc_dac` at trim 80 and a 1024-fin tail at 0.35 V with the filter bypassed, a bias that was flat within 0.4% from -40 to 125 C gave a tail current about 7% higher at 125 C than at -40 C at tt.

The shares of the bias are therefore set against the mirrors rather than for a flat bias current. With an eighth of the core current and Vgs over 100 kOhm, the bias current is 3.34, 3.22 and 3.02 uA at -40, 25 and 125 C at tt, 2.96, 2.87 and 2.70 uA at ss and 3.87, 3.72 and 3.49 uA at ff, each at the corner's supply and passives. With the final `tdc_dac` and the filter in place, the tail current at trim 80 is then 3.08, 3.05 and 3.10 mA at tt, 2.60, 2.58 and 2.59 mA at ss and 3.71, 3.69 and 3.77 mA at ff. The filter's leakage, described in the note on the vtail filter's gate leakage, accounts for up to 3% of that at ff and 125 C.
