ref_current: reference currents of the ladder, static and at the MSB change
* ------------------------------------------------------------------------------
* ref_current.sp: reference currents, static and at the MSB change
* ------------------------------------------------------------------------------

.include ../spice/nw_lshift.spice
.include ../spice/nw_ladder.spice

.param vddl  = 1.2
.param edge  = 1n
.param tup   = 1u
.param tdown = 3u
.param tend  = 5u

* ------------------------------------------------------------------------------
* Supplies and references through 1 Ohm
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4
Rrefh refh vrefh 1
Rrefl refl vrefl 1

* ------------------------------------------------------------------------------
* Code: swept for the static currents, stepped across the MSB in time
* ------------------------------------------------------------------------------

* Half an LSB above each integer, so that no bit edge falls on a sweep point.
* In time the code goes from 255 to 256 and back, every bit changing at once.
Vcode code 0 dc 0.5 pwl(0 255.5 {tup} 255.5 {tup+edge} 256.5 {tdown} 256.5 {tdown+edge} 255.5)
Bd8 d8 0 v = {vddl} * (floor(v(code)/256) - 2*floor(v(code)/512))
Bd7 d7 0 v = {vddl} * (floor(v(code)/128) - 2*floor(v(code)/256))
Bd6 d6 0 v = {vddl} * (floor(v(code)/64)  - 2*floor(v(code)/128))
Bd5 d5 0 v = {vddl} * (floor(v(code)/32)  - 2*floor(v(code)/64))
Bd4 d4 0 v = {vddl} * (floor(v(code)/16)  - 2*floor(v(code)/32))
Bd3 d3 0 v = {vddl} * (floor(v(code)/8)   - 2*floor(v(code)/16))
Bd2 d2 0 v = {vddl} * (floor(v(code)/4)   - 2*floor(v(code)/8))
Bd1 d1 0 v = {vddl} * (floor(v(code)/2)   - 2*floor(v(code)/4))
Bd0 d0 0 v = {vddl} * (floor(v(code))     - 2*floor(v(code)/2))

* kit buffers on VDDD, as from the sequencer
XBUF8 c8 d8 vddd 0 sg13g2_buf_1
XBUF7 c7 d7 vddd 0 sg13g2_buf_1
XBUF6 c6 d6 vddd 0 sg13g2_buf_1
XBUF5 c5 d5 vddd 0 sg13g2_buf_1
XBUF4 c4 d4 vddd 0 sg13g2_buf_1
XBUF3 c3 d3 vddd 0 sg13g2_buf_1
XBUF2 c2 d2 vddd 0 sg13g2_buf_1
XBUF1 c1 d1 vddd 0 sg13g2_buf_1
XBUF0 c0 d0 vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Shifters and ladder, as in the analog top
* ------------------------------------------------------------------------------

XLS8 vdda vddd 0 c8 b8 bb8 nw_lshift
XLS7 vdda vddd 0 c7 b7 bb7 nw_lshift
XLS6 vdda vddd 0 c6 b6 bb6 nw_lshift
XLS5 vdda vddd 0 c5 b5 bb5 nw_lshift
XLS4 vdda vddd 0 c4 b4 bb4 nw_lshift
XLS3 vdda vddd 0 c3 b3 bb3 nw_lshift
XLS2 vdda vddd 0 c2 b2 bb2 nw_lshift
XLS1 vdda vddd 0 c1 b1 bb1 nw_lshift
XLS0 vdda vddd 0 c0 b0 bb0 nw_lshift

XLADDER vrefh vrefl 0 vdda bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 vdac nw_ladder

* main driver input gate
Cdriver vdac 0 2p

* ------------------------------------------------------------------------------
* Static currents over all codes, then the step
* ------------------------------------------------------------------------------

.tran 0.1n {tend} 0 0.5n
.csparam t_up   = {tup}
.csparam t_down = {tdown}

.control
set num_threads=1
save i(VREFH) i(VREFL) v(vdac)
dc vcode 0.5 511.5 1
let points = length(v(vdac))
if points < 512
  echo "error: the code sweep stopped after $&points points"
  quit
end
let ih = -i(VREFH)
let il = i(VREFL)
let iref_h_max_ua = vecmax(ih)*1e6
let iref_h_min_ua = vecmin(ih)*1e6
let iref_l_max_ua = vecmax(il)*1e6
let iref_l_min_ua = vecmin(il)*1e6
echo "iref_h_max_ua = $&iref_h_max_ua"
echo "iref_h_min_ua = $&iref_h_min_ua"
echo "iref_l_max_ua = $&iref_l_max_ua"
echo "iref_l_min_ua = $&iref_l_min_ua"
wrdata ref_current_static.txt ih il

run
let ih = -i(VREFH)
let il = i(VREFL)
let t_mid = (t_up + t_down)/2
meas tran peak_h_up   max ih from=$&t_up   to=$&t_mid
meas tran peak_l_up   max il from=$&t_up   to=$&t_mid
meas tran low_h_up    min ih from=$&t_up   to=$&t_mid
meas tran low_l_up    min il from=$&t_up   to=$&t_mid
meas tran peak_h_down max ih from=$&t_down
meas tran peak_l_down max il from=$&t_down
meas tran low_h_down  min ih from=$&t_down
meas tran low_l_down  min il from=$&t_down
let iref_h_peak_ma = max(max(abs(peak_h_up), abs(low_h_up)), max(abs(peak_h_down), abs(low_h_down)))*1e3
let iref_l_peak_ma = max(max(abs(peak_l_up), abs(low_l_up)), max(abs(peak_l_down), abs(low_l_down)))*1e3
echo "iref_h_peak_ma = $&iref_h_peak_ma"
echo "iref_l_peak_ma = $&iref_l_peak_ma"

* charge that the rising edge draws from VREFH beyond the new static current
let t_glitch = t_up + 200n
meas tran static_h find ih at=$&t_mid
meas tran charge_h_up integ ih from=$&t_up to=$&t_glitch
let qref_h_up_pc = (charge_h_up - static_h*200n)*1e12
echo "qref_h_up_pc = $&qref_h_up_pc"
.endc

.end
