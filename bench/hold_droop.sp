hold_droop: droop of the hold channel alone over a 1 ms hold
* ------------------------------------------------------------------------------
* hold_droop.sp: droop of the hold channel alone over a 1 ms hold
* ------------------------------------------------------------------------------
* The channel samples the level, opens, and its input then moves to the far end
* of the range, so the open switch holds the whole 1 V across it. The hold
* driver's input, biased as in operation, is HOLD's only load.

.include ../spice/nw_bias.spice
.include ../spice/nw_hold_drv.spice

.param level = 0.4
.param far   = {1.8 - level}
.param topen = 150u
.param tmove = {topen + 5u}
.param tread = {topen + 50u}
.param thold = 1m

* ------------------------------------------------------------------------------
* Supply, bias, input and switch drives
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}

* The other two references sink into the supply, as they would into their own
* drivers' diodes.
XBIAS vdda 0 vdda ibn vdda 0 nw_bias

* IN tracks for fifteen time constants, then steps to the far end after the
* switch has opened.
VIN in 0 pwl(0 {level} {tmove} {level} {tmove+1u} {far})

* S and SB swing to VDDA, with 2 ns edges: track, then hold from topen.
VS  s  0 pwl(0 {vdd} {topen} {vdd} {topen+2n} 0)
VSB sb 0 pwl(0 0 {topen} 0 {topen+2n} {vdd})

* ------------------------------------------------------------------------------
* Channel and its load
* ------------------------------------------------------------------------------

XDUT vdda 0 in s sb hold nw_hold

* the hold driver as a follower into the electrode model
XDRV vdda 0 ibn hold we we nw_hold_drv
Rel  we el 1k
Cel  el 0  2n

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

.tran 1u {tread+thold} 0 2u
.csparam t_read = {tread}
.csparam t_hold = {thold}
.csparam v_level = {level}
.csparam v_far = {far}

.control
set num_threads=1
save v(hold) v(in) v(we)
run
let t1 = t_read + 5u
let t2 = t_read + t_hold - 5u
let t3 = t_read + t_hold
let held = 0
let after = 0
let input = 0
meas tran held  avg v(hold) from=$&t_read to=$&t1
meas tran after avg v(hold) from=$&t2 to=$&t3
meas tran input avg v(in)   from=$&t2 to=$&t3
if held = 0 | after = 0 | input = 0
  echo "Error: a held level or the input was not read"
else
  * The channel must have sampled the level, and the input must stand at the
  * far end, or the droop is not the one asked for.
  if abs(held - v_level) > 0.01
    echo "Error: HOLD held $&held V, not the level $&v_level V"
  end
  if abs(input - v_far) > 0.001
    echo "Error: IN stood at $&input V, not at the far end $&v_far V"
  end
  let droop_lsb = abs(after - held)*512
  let held_v = held
  echo "droop_lsb = $&droop_lsb"
  echo "held_v = $&held_v"
end
.endc

.end
