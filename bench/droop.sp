droop: held-output droop over a 1 ms hold
* ------------------------------------------------------------------------------
* droop.sp: held-output droop over a 1 ms hold
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl  = 1.2
.param level = 0.4
.param topen = 50u
.param tread = 100u
.param thold = 1m

* ------------------------------------------------------------------------------
* Supplies, references and a static code
* ------------------------------------------------------------------------------

* Level 0.4 V is code 0, 1.4 V is code 511: every bit follows one source.
.param bits = {level > 0.9 ? vddl : 0}

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4

VD8 d8 0 {bits}
VD7 d7 0 {bits}
VD6 d6 0 {bits}
VD5 d5 0 {bits}
VD4 d4 0 {bits}
VD3 d3 0 {bits}
VD2 d2 0 {bits}
VD1 d1 0 {bits}
VD0 d0 0 {bits}

* both channels sample, then hold from topen
VSA dsa 0 pwl(0 {vddl} {topen} {vddl} {topen+2n} 0)
VSB dsb 0 pwl(0 {vddl} {topen} {vddl} {topen+2n} 0)

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* electrode models
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

.tran 0.5u {tread+thold} 0 2u
.csparam t_read = {tread}
.csparam t_hold = {thold}

.control
set num_threads=1
run
let t1 = t_read - 5u
let t2 = t_read + t_hold - 5u
let t3 = t_read + t_hold
meas tran held  avg v(we_a) from=$&t1 to=$&t_read
meas tran after avg v(we_a) from=$&t2 to=$&t3
let droop_lsb = abs(after - held)*512
let level_v = held
echo "droop_lsb = $&droop_lsb"
echo "level_v = $&level_v"
.endc
