.subckt tdc_dac_behavioural trim6 trim5 trim4 trim3 trim2 trim1 trim0 fast unit vtail vdd vss
+ unit_zero=3521.8 unit_slope=-18.83 filter_seconds=0.53u bypass_seconds=20n filter_farads=1p

* The tail's current at DAC code 0 against trim, one volt a microamp. It
* follows the unit current of tdc_dac by the tail's mirror ratio.
bunit unit vss v = unit_zero + unit_slope * (64 * v(trim6, vss) + 32 * v(trim5, vss) + 16 * v(trim4, vss)
+ + 8 * v(trim3, vss) + 4 * v(trim2, vss) + 2 * v(trim1, vss) + v(trim0, vss)) / max(v(vdd, vss), 0.1)

* vtail filter and the bypass that fast closes
rfilter unit vtail {filter_seconds / filter_farads}
sbypass unit vtail fast vss bypass
cfilter vtail vss {filter_farads}
.model bypass sw vt={0.5 * vdd} vh=0 ron={bypass_seconds / filter_farads} roff=1e15
.ends
