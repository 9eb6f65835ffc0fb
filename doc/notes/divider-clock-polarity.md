# Divider: program change on the wrong clock edge

One cut of `div23` took the toggle flip-flop's output through a single inverter to the next cell, so each later cell was clocked on the falling edge of the toggle state. The cycle-level model of the three cells gave the right N for every fixed program, but with p retimed on the rising fb edge, 24 of the 64 program changes gave one period of an intermediate ratio (for example one period of 9 between 8 and 11). The second cell then used its program bit at the very edge that starts the fb pulse, before the retimed value arrived.

Each later cell is now clocked on the rising edge of the toggle state. The first stage of the toggle flip-flop works on the complement signals, so its output is the inverted state and one inverter restores the clock polarity. With this order every cell uses its program bit between one and four input periods after the fb edge, and all 64 program changes switch cleanly in the model. The transistor runs switch cleanly on each of the nine changes they contain.
