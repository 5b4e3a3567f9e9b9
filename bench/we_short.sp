we_short: WE_A shorted to a rail through 100 Ohm, held and refreshed
* ------------------------------------------------------------------------------
* we_short.sp: WE_A shorted to a rail through 100 Ohm, held and refreshed
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl  = 1.2
.param code  = 0
.param rail  = 0
.param cline = 1p
.param edge  = 5n

* rail 0 shorts WE_A to VSS, rail 1 to VDDA.

* ------------------------------------------------------------------------------
* Supplies, references and code
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4

* One code on the bus for both channels, one source a bit.
.func bit(k) {vddl*(floor(code/2^k) - 2*floor(code/2^(k+1)))}
VD8 d8 0 {bit(8)}
VD7 d7 0 {bit(7)}
VD6 d6 0 {bit(6)}
VD5 d5 0 {bit(5)}
VD4 d4 0 {bit(4)}
VD3 d3 0 {bit(3)}
VD2 d2 0 {bit(2)}
VD1 d1 0 {bit(1)}
VD0 d0 0 {bit(0)}

* ------------------------------------------------------------------------------
* Strobes as the sequencer gives them
* ------------------------------------------------------------------------------

* A frame is 16 clocks at 32.768 kHz; each switch is closed for 4 clocks of
* its own half. A's first refresh ends before the short begins.
.param tclk   = 30.517578125u
.param tframe = {16*tclk}
.param twin   = {4*tclk}
.param tfirst = 20u
VSA dsa 0 pulse(0 {vddl} {tfirst} {edge} {edge} {twin-edge} {tframe})
VSB dsb 0 pulse(0 {vddl} {tfirst + 8*tclk} {edge} {edge} {twin-edge} {tframe})

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_pin we_b dac_out
+ nw_fixture

* Both hold capacitors start at the code's level; with the switches open the
* operating point needs a starting charge.
.ic v(xf.xdut.hold_a)={0.4 + code/512} v(xf.xdut.hold_b)={0.4 + code/512}

* ------------------------------------------------------------------------------
* Loads and the short
* ------------------------------------------------------------------------------

* VWE reads the current out of the WE_A pin, apart from the electrode
* model's own discharge into the short.
VWE   we_pin we_a 0
Rela  we_a   ela  1k
Cela  ela    0    2n
Clinea we_a  0    {cline}
Relb  we_b   elb  1k
Celb  elb    0    2n

* The short is a counter electrode at a rail reached through 100 Ohm. The
* switch stands for the fault outside the IP, not for a part of it.
.param tshort = 200u
.param tlong  = 1m
.param trel   = {tshort + tlong}
.param tend   = {trel + 500u}
VSLO on_lo 0 pwl(0 0 {tshort} 0 {tshort + 100n} {1 - rail} {trel} {1 - rail} {trel + 100n} 0)
VSHI on_hi 0 pwl(0 0 {tshort} 0 {tshort + 100n} {rail} {trel} {rail} {trel + 100n} 0)
SLO  we_a  short_lo on_lo 0 short_switch
SHI  we_a  short_hi on_hi 0 short_switch
VPLO short_lo lo_end 0
VPHI hi_end short_hi 0
RLO  lo_end 0    99
RHI  vdda   hi_end 99
.model short_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Only the vectors that the measures read are kept: a script loop looks each
* vector up by name, and with every node saved the loops took minutes.
.save v(we_a) v(dsa) v(vdda) v(xf.xdut.hold_a) i(vwe) i(vplo) i(vphi)
.tran 1u {tend} 0 2u
.csparam t_short = {tshort}
.csparam t_rel   = {trel}
.csparam t_end   = {tend}
.csparam rail_hi = {rail}
.csparam vlogic  = {vddl}
.csparam v_dd    = {vdd}

.control
set num_threads=1
run
let lsb = 1.0/512
let v_half = vlogic/2

* Level before the short
let t_before = t_short - 40u
let level = 0
meas tran level avg v(we_a) from=$&t_before to=$&t_short
if level = 0
  echo "Error: the level before the short was not read"
end

* The short must pull WE_A to its rail.
let t_in = t_short + 20u
let v_shorted = -1
meas tran v_shorted avg v(we_a) from=$&t_in to=$&t_rel
let rail_v = rail_hi*v_dd
if abs(v_shorted - rail_v) > 0.3
  echo "Error: WE_A sat at $&v_shorted V during the short, not near its rail"
end

* Short-circuit current
* The first nanoseconds of the short discharge the output node, Cc and the
* electrode model, and the limit takes hold over some microseconds. isc is
* the largest current out of the WE_A pin from 10 us after the short begins
* (4.5 time constants of the electrode model) to its release, the current
* that lasts; isc_onset is the largest from 1 us to 10 us, and ishort the
* largest in the short itself, discharges included.
let t_onset = t_short + 1u
let t_held = t_short + 10u
let t_out = t_rel + 100n
let i_pin_max = 0
let i_pin_min = 0
meas tran i_pin_max max i(vwe) from=$&t_held to=$&t_rel
meas tran i_pin_min min i(vwe) from=$&t_held to=$&t_rel
let isc_ma = 1e3*max(abs(i_pin_max), abs(i_pin_min))
let i_onset_max = 0
let i_onset_min = 0
meas tran i_onset_max max i(vwe) from=$&t_onset to=$&t_held
meas tran i_onset_min min i(vwe) from=$&t_onset to=$&t_held
let isc_onset_ma = 1e3*max(abs(i_onset_max), abs(i_onset_min))
let i_lo = 0
let i_hi = 0
meas tran i_lo max i(vplo) from=$&t_short to=$&t_out
meas tran i_hi max i(vphi) from=$&t_short to=$&t_out
let ishort_ma = 1e3*max(i_lo, i_hi)
if isc_ma = 0 | isc_onset_ma = 0 | ishort_ma = 0
  echo "Error: no current was read in the short or out of the WE_A pin"
end

* Recovery
* From the release until WE_A stays within 0.5 LSB of its level before the
* short, searched back from the end of the run.
let err = abs(v(we_a) - level)
let n = length(err) - 1
let last_out = 0
while n > 0
  if time[n] < t_rel
    break
  end
  if err[n] > lsb/2
    let last_out = time[n]
    break
  end
  let n = n - 1
end
if last_out = 0
  echo "Error: WE_A never left the band after the release"
end
if last_out > t_end - 50u
  echo "Error: WE_A had not recovered 50 us before the end of the run"
end
let recovery_us = (last_out - t_rel)*1e6

* Held level
* HOLD_A 1 us before the first refresh after the release, against its level
* before the short.
let next_refresh = 0
meas tran next_refresh when v(dsa)=$&v_half rise=1 td=$&t_rel
if next_refresh = 0
  echo "Error: A was not refreshed after the release"
end
let t_read = next_refresh - 1u
let hold_before = 0
let hold_after = 0
meas tran hold_before find v(xf.xdut.hold_a) at=$&t_short
meas tran hold_after find v(xf.xdut.hold_a) at=$&t_read
if hold_before = 0 | hold_after = 0
  echo "Error: a held level was not read"
end
let held_moved_lsb = abs(hold_after - hold_before)/lsb

echo "isc_ma = $&isc_ma"
echo "isc_onset_ma = $&isc_onset_ma"
echo "ishort_ma = $&ishort_ma"
echo "recovery_us = $&recovery_us"
echo "held_moved_lsb = $&held_moved_lsb"
echo "level_v = $&level"
.endc
