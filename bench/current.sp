current: supply current with the sequencer running
* ------------------------------------------------------------------------------
* current.sp: supply current with the sequencer running
* ------------------------------------------------------------------------------

.include nw_run.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The average is taken over frames 6 and 7, after the outputs have reached
* their ramp; the reference currents are not in it.

.param from = {trelease + 6*16*tclk}
.param to   = {trelease + 8*16*tclk}

.tran 1u {to + 10u} 0 2u
.csparam t_from = {from}
.csparam t_to   = {to}

.control
set num_threads=1
* An XSPICE device drops trtol to 1 for the whole circuit; no analog
* crossing here times an event, so the usual 7 is kept.
set xtrtol=7
run
meas tran ia avg i(VDDA) from=$&t_from to=$&t_to
meas tran id avg i(VDDD) from=$&t_from to=$&t_to
let idd_ua = -(ia + id)*1e6
let idda_ua = -ia*1e6
let iddd_ua = -id*1e6
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
.endc
