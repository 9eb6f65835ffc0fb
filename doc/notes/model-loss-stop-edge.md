# Loss flag read one period late in the search cases

In the search cases the reference stops 100 ns into a band trial, and a trial starts on a reference edge, so the stop time falls on a rising edge. The deck cuts the reference after the edge at the stop time, and the bridge placed that edge up to 57 ps after it. The reader kept only the edges up to the stop time, so it missed that last edge and counted the flag from an edge that was in fact present. The model bench at ss read 2.03 periods for the search at N = 8 and 1.76 for N = 15, and at ff 1.88 for N = 8, against 2 periods.

The reader now takes every rising edge of the reference in the record, since the deck emits none after its cut, and counts from the period after the last one. Read again from the same records, the flags come 1.02 and 0.75 periods after the first missing edge at ss, and 0.88 and 0.62 at ff. The cases whose stop time lies between edges read as before. A test places the last edge 57 ps after the stop time.
