.subckt tdc_dac_behavioural trim6 trim5 trim4 trim3 trim2 trim1 trim0 fast unit vtail vdd vss
+ unit_zero=3521.8 unit_slope=-18.83 filter_seconds=0.53u bypass_seconds=20n filter_farads=1p

* The tail's current at DAC code 0 against trim, one volt a microamp. It
* follows the unit current of tdc_dac by the tail's mirror ratio.
runit unit vss 1
iunit vss unit {unit_zero}
gunit_trim6 vss unit trim6 vss {unit_slope * 64 / vdd}
gunit_trim5 vss unit trim5 vss {unit_slope * 32 / vdd}
gunit_trim4 vss unit trim4 vss {unit_slope * 16 / vdd}
gunit_trim3 vss unit trim3 vss {unit_slope * 8 / vdd}
gunit_trim2 vss unit trim2 vss {unit_slope * 4 / vdd}
gunit_trim1 vss unit trim1 vss {unit_slope * 2 / vdd}
gunit_trim0 vss unit trim0 vss {unit_slope * 1 / vdd}

* vtail filter and the bypass that fast closes
rfilter unit vtail {filter_seconds / filter_farads}
sbypass unit vtail fast vss bypass
cfilter vtail vss {filter_farads}
.model bypass sw vt={0.5 * vdd} vh=0 ron={bypass_seconds / filter_farads} roff=1e15
.ends
