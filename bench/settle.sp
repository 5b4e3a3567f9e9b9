settle: 16-LSB step settling at WE_A into 30 nF
* ------------------------------------------------------------------------------
* settle.sp: 16-LSB step settling at WE_A into 30 nF
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl  = 1.2
.param step  = 16
.param start = 256
.param cline = 30n
.param tstep = 20u
.param tend  = 420u
.param last  = {start + step}

* ------------------------------------------------------------------------------
* Supplies, references and the code step
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4

* Each bit source moves from its level at the start code to its level at the
* last code with a 2 ns edge, so only the bits that differ make an edge.
.param edge = 2n
VD8 d8 0 pwl(0 {vddl*floor(start/256)} {tstep} {vddl*floor(start/256)} {tstep+edge} {vddl*floor(last/256)})
VD7 d7 0 pwl(0 {vddl*(floor(start/128)-2*floor(start/256))} {tstep} {vddl*(floor(start/128)-2*floor(start/256))} {tstep+edge} {vddl*(floor(last/128)-2*floor(last/256))})
VD6 d6 0 pwl(0 {vddl*(floor(start/64)-2*floor(start/128))} {tstep} {vddl*(floor(start/64)-2*floor(start/128))} {tstep+edge} {vddl*(floor(last/64)-2*floor(last/128))})
VD5 d5 0 pwl(0 {vddl*(floor(start/32)-2*floor(start/64))} {tstep} {vddl*(floor(start/32)-2*floor(start/64))} {tstep+edge} {vddl*(floor(last/32)-2*floor(last/64))})
VD4 d4 0 pwl(0 {vddl*(floor(start/16)-2*floor(start/32))} {tstep} {vddl*(floor(start/16)-2*floor(start/32))} {tstep+edge} {vddl*(floor(last/16)-2*floor(last/32))})
VD3 d3 0 pwl(0 {vddl*(floor(start/8)-2*floor(start/16))} {tstep} {vddl*(floor(start/8)-2*floor(start/16))} {tstep+edge} {vddl*(floor(last/8)-2*floor(last/16))})
VD2 d2 0 pwl(0 {vddl*(floor(start/4)-2*floor(start/8))} {tstep} {vddl*(floor(start/4)-2*floor(start/8))} {tstep+edge} {vddl*(floor(last/4)-2*floor(last/8))})
VD1 d1 0 pwl(0 {vddl*(floor(start/2)-2*floor(start/4))} {tstep} {vddl*(floor(start/2)-2*floor(start/4))} {tstep+edge} {vddl*(floor(last/2)-2*floor(last/4))})
VD0 d0 0 pwl(0 {vddl*(start-2*floor(start/2))} {tstep} {vddl*(start-2*floor(start/2))} {tstep+edge} {vddl*(last-2*floor(last/2))})
VSA dsa 0 {vddl}
VSB dsb 0 {vddl}

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* electrode models, line capacitance on A
Rela  we_a ela 1k
Cela  ela  0   2n
Cline we_a 0   {cline}
Relb  we_b elb 1k
Celb  elb  0   2n

* The operating point starts from the start code's level and the bias's
* nodes: without it ngspice's gmin and source stepping failed on the hold
* driver with joined fingers, and its transient start left WE_A at 0.30 V
* (the note "Whole-circuit benches still slow on the extracted hold driver:
* its fingers", its section "Operating point of the whole circuit").
.nodeset v(dac_out)={0.4 + start/512} v(we_a)={0.4 + start/512} v(we_b)={0.4 + start/512}
+ v(xf.xdut.vdac)={0.4 + start/512} v(xf.xdut.hold_a)={0.4 + start/512} v(xf.xdut.hold_b)={0.4 + start/512}
+ v(xf.xdut.xbias.vbn)=0.75 v(xf.xdut.xbias.vbp)={vdd-0.9}

* ------------------------------------------------------------------------------
* Step response
* ------------------------------------------------------------------------------

.tran 0.2u {tend} 0 0.5u
.csparam t_step = {tstep}
.csparam t_end  = {tend}
.csparam steps  = {step}

.control
set num_threads=1
run
let lsb = 1.0/512
let t_final = t_end - 20u
let t_before = t_step - 5u
meas tran final avg v(we_a) from=$&t_final to=$&t_end
meas tran before avg v(we_a) from=$&t_before to=$&t_step
let moved_lsb = (final - before)/lsb

* last sample outside the band, searched from the end
let err = abs(v(we_a) - final)
let n = length(err) - 1
let settle_us = 0
while n > 0
  if err[n] > lsb/2
    let settle_us = (time[n] - t_step)*1e6
    break
  end
  let n = n - 1
end
echo "settle_us = $&settle_us"
echo "moved_lsb = $&moved_lsb"

* waveform for the datasheet
wrdata settle_wave.txt v(we_a)

* The output must have moved by about the step, and reached the band well
* before the end of the run, or the final value is not final.
if abs(moved_lsb - steps) > 2
  echo "Error: WE_A moved by $&moved_lsb LSB for a step of $&steps"
end
if settle_us > (t_end - t_step)*1e6 - 50
  echo "Error: WE_A had not settled 50 us before the end of the run"
end
.endc
