* switch bench, sequence on one transient
* The pll input comes from a source at 3.75 GHz, as the ring runs at N = 15,
* and at 2.0 GHz from 33 ns, as at N = 8. The cases follow in the order the
* chip would meet them, each from the state the one before left.
*   0.3 ns   power-up reset released with the pll selected
*   reset1 to reset4   reset mid-clock with the pll selected, at four phases
*            after a rising edge of the pll input, each held 1.6 ns
*   17 ns    request to the reference, and back to the pll at 19.3 ns
*            while the move is pending
*   31 ns    move to the reference, and N = 8 from 33 ns
*   41.07 ns reset with the reference selected, 60 ps after its rising edge
*   56 ns    request to the pll, and back to the reference at 63.65 ns
*            while the move is pending
*   72 ns    move to the pll, with the reference stopped high at 77 ns and
*            ref_lost at 82.2 ns
*
* ngspice looks for a relative include in the working directory first and
* then beside the including file, so run this deck from its run folder.
* corner.sp includes the corner's header, the cells and spice/spine.sp, and
* params.sp sets reset1 to reset4 and stop.
.include corner.sp
.include params.sp

.param edge=20p
.param period_fast={1/3.75g}
.param period_slow=0.5n
.param slow_start=33n

vsupply vdd 0 {vdd}
vspine vdd_spine 0 {vdd}

* the pll input, 123 periods of 3.75 GHz from 0.1 ns, then 2.0 GHz
vfast pll_source pll_slow pulse(0 {vdd} 0.1n {edge} {edge} {period_fast/2-edge} {period_fast} 123)
vslow pll_slow 0 pulse(0 {vdd} {slow_start} {edge} {edge} {period_slow/2-edge} {period_slow})

* the divider's modulus, 15 and then 8
vmodulus modulus 0 pwl(0 {vdd} {slow_start} {vdd} {slow_start+edge} 0)

* the reference at 250 MHz from 1 ns, stopped high at 77 ns
vref ref_source ref_stop pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n 19)
vref_stop ref_stop 0 pwl(0 0 77n 0 {77n+edge} {vdd})

vsel sel_source 0 pwl(0 {vdd} 17n {vdd} {17n+edge} 0 19.3n 0 {19.3n+edge} {vdd}
+ 31n {vdd} {31n+edge} 0 56n 0 {56n+edge} {vdd} 63.65n {vdd} {63.65n+edge} 0 72n 0 {72n+edge} {vdd})
vrst rst_source 0 pwl(0 0 0.3n 0 {0.3n+edge} {vdd}
+ {reset1} {vdd} {reset1+edge} 0 {reset1+1.6n} 0 {reset1+1.6n+edge} {vdd}
+ {reset2} {vdd} {reset2+edge} 0 {reset2+1.6n} 0 {reset2+1.6n+edge} {vdd}
+ {reset3} {vdd} {reset3+edge} 0 {reset3+1.6n} 0 {reset3+1.6n+edge} {vdd}
+ {reset4} {vdd} {reset4+edge} 0 {reset4+1.6n} 0 {reset4+1.6n+edge} {vdd}
+ 41.07n {vdd} {41.07n+edge} 0 47.6n 0 {47.6n+edge} {vdd})
vlost lost_source 0 pwl(0 0 82.2n 0 {82.2n+edge} {vdd})

* sources through 200 ohm
rpll pll_source ring 200
rref ref_source ref 200
rsel sel_source sel 200
rrst rst_source rst_n 200
rlost lost_source ref_lost 200

* the ring buffer, loaded by the switch and the divider
xring_buffer ring pll vdd 0 ring_buffer
xdivider pll modulus modulus modulus fb vdd 0 divider
xswitch pll ref sel rst_n ref_lost ack_pll ack_ref out vdd 0 clock_switch
xspine out tile vdd_spine 0 spine

* each acknowledge into one synchroniser input
cack_pll ack_pll 0 '1f*cscale'
cack_ref ack_ref 0 '1f*cscale'
cring ring 0 'cwire*cscale'
cpll pll 0 'cwire*cscale'
cfb fb 0 'cwire*cscale'
cref ref 0 'cwire*cscale'
csel sel 0 'cwire*cscale'
crst_n rst_n 0 'cwire*cscale'
cref_lost ref_lost 0 'cwire*cscale'
cout out 0 'cwire*cscale'

* a rising edge of the pll input after the buffer has settled, from which
* the bench places the resets
.meas tran pll_rise when v(pll)={vdd/2} rise=1 td=2.4n

* No operating point is solved: at ff_0p735v_m40c ngspice finds none for
* the switch. Reset is low from the first instant, so every state is known.
.options method=trap rshunt=1e9 abstol=1e-10
.tran 1p {stop} 0 3p uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata sequence.txt v(tile) v(out) v(ack_pll) v(ack_ref) v(pll)
rusage everything
* With .meas lines in the deck, ngspice -b runs the transient again after
* this section unless it quits here.
quit
.endc
.end
