# The steering fault hidden by an integral gain fitted to it

Under the fault `steering_share_fins`, the steered unit groups with half their fins, the fit at ss gave a beta of 0.133 against 0.201 on the clean cell. The integral gain was then set from that fitted beta, 10 in place of 20, so rho fell with beta squared and the loop kept its damping. The phase response at ss gave 6.26 to 6.58 MHz and at most 1.25 dB of peaking, inside both rows, and tt and ff lie higher. The fault could not be caught by bandwidth or peaking while the gain followed it.

Software that writes the gain in the chip cannot measure the steering share, so the gain now comes from the designed shares (13 and 15 of the ring's 50 units) with the model's fitted ring and DAC step. Under the same fault at ss the gain was 27, and the response gave 7.19 to 7.52 MHz and 2.80 to 3.06 dB of peaking at every N, which fails the peaking row.
