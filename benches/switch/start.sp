* switch bench, start with the ring stopped
* The ring is held stopped with both enables set, as after a bad power-up,
* and reset clears them at once, since the held clear's delay starts
* discharged. After reset is released the ring's first narrow pulses come
* from a source, then the ring runs at 3.75 GHz and stops high, and reset
* falls at held: the held clear must clear the pll enable without a pll edge.
*
* ngspice looks for a relative include in the working directory first and
* then beside the including file, so run this deck from its run folder.
* corner.sp includes the corner's header, the cells and spice/spine.sp.
.include corner.sp

.param edge=20p
.param held=7.715n
.param stop={held+25n}

vsupply vdd 0 {vdd}
vspine vdd_spine 0 {vdd}

* the ring stopped low from 3 ns, seven narrow halves of 30 to 115 ps, 24
* halves of 3.75 GHz and stopped high
vpll pll_source 0 pwl(0 0 3n 0 3.02n {vdd} 3.03n {vdd} 3.05n 0 3.07n 0 3.09n {vdd} 3.125n {vdd}
+ 3.145n 0 3.195n 0 3.215n {vdd} 3.28n {vdd} 3.3n 0 3.38n 0 3.4n {vdd} 3.495n {vdd}
+ 3.515n 0 3.62833n 0 3.64833n {vdd} 3.76167n {vdd} 3.78167n 0 3.895n 0 3.915n {vdd} 4.02833n {vdd}
+ 4.04833n 0 4.16167n 0 4.18167n {vdd} 4.295n {vdd} 4.315n 0 4.42833n 0 4.44833n {vdd} 4.56167n {vdd}
+ 4.58167n 0 4.695n 0 4.715n {vdd} 4.82833n {vdd} 4.84833n 0 4.96167n 0 4.98167n {vdd} 5.095n {vdd}
+ 5.115n 0 5.22833n 0 5.24833n {vdd} 5.36167n {vdd} 5.38167n 0 5.495n 0 5.515n {vdd} 5.62833n {vdd}
+ 5.64833n 0 5.76167n 0 5.78167n {vdd} 5.895n {vdd} 5.915n 0 6.02833n 0 6.04833n {vdd} 6.16167n {vdd}
+ 6.18167n 0 6.295n 0 6.315n {vdd} 6.42833n {vdd} 6.44833n 0 6.56167n 0 6.58167n {vdd} 6.695n {vdd})

* the reference at 250 MHz from 1 ns, stopped low at stop
vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n 8)
vsel sel_source 0 {vdd}
vrst rst_source 0 pwl(0 0 1.3n 0 {1.3n+edge} {vdd} {held} {vdd} {held+edge} 0)
vlost lost_source 0 0

* sources through 200 ohm
rpll pll_source ring 200
rref ref_source ref 200
rsel sel_source sel 200
rrst rst_source rst_n 200
rlost lost_source ref_lost 200

* the ring buffer, loaded by the switch and the divider at N = 15
xring_buffer ring pll vdd 0 ring_buffer
xdivider pll vdd vdd vdd fb vdd 0 divider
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

* both enables set and every synchroniser stage at its set state
.ic v(ack_pll)={vdd} v(ack_ref)={vdd}
.ic v(xswitch.pll_n)={vdd} v(xswitch.pll4_master)={vdd} v(xswitch.en_pll)={vdd}
.ic v(xswitch.ref_n)={vdd} v(xswitch.ref2_master)={vdd} v(xswitch.en_ref)={vdd}
.ic v(xswitch.ref_lost_n)={vdd} v(xswitch.clear_ref_n)={vdd}
.ic v(xswitch.ack_pll_n)=0 v(xswitch.ack_ref_n)=0 v(xswitch.pll_p)=0 v(xswitch.pll4_hold)=0
.ic v(xswitch.pll4_slave)=0 v(xswitch.ref_p)=0 v(xswitch.ref2_hold)=0 v(xswitch.ref2_slave)=0
.ic v(xswitch.reset_slow)=0 v(xswitch.clear_ref)=0

* time from reset to the pll enable's fall
.meas tran held_clear trig at={held} targ v(ack_pll) val={vdd/2} fall=1 td={held}

* No operating point is solved: at ff_0p735v_m40c ngspice finds none for
* the switch, so the run starts from zero with the states above.
.options method=trap rshunt=1e9 abstol=1e-10
.tran 1p {stop} 0 3p uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata start.txt v(tile) v(out) v(ack_pll) v(ack_ref) v(pll)
rusage everything
* With .meas lines in the deck, ngspice -b runs the transient again after
* this section unless it quits here.
quit
.endc
.end
