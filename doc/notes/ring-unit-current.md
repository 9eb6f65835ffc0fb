# Ring sized for a unit current four times too large

The first cut of the ring tail and the integral DAC was sized for a tdc_dac unit current of 50 uA at tt: a tail of 256 fins and unary units of two fins. With the corner's bias and tdc_dac at the trim that `trim::search` found (code 67 at tt), the unit diode carried 12.8 uA, and the first ring bench at tt stopped at the tenth band window with two clock edges in 2 ns, because every band ran at about a quarter of its planned frequency.

The trim sets the unit current from the TDC's own C units against the reference period, so the ring must follow the unit current that the trim gives. Over the corners that is 12.8 uA at tt (code 67), 14.1 uA at ss (code 75) and 11.7 uA at ff (code 70). The tail is now 1024 fins, each unary unit eight fins, and the binary reference four fins, four times the first cut. At the lower gate drive the rvt devices also saturate at a smaller drop, so that the tail gives about 2.5 mA at tt where the first cut was planned for about 2.3 mA. The fixed and band capacitors were raised by 23% to bring the tt bands back to about 1.4 to 5.5 GHz.
