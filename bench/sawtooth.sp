sawtooth: B's full-scale sawtooth retrace with A ramping
* ------------------------------------------------------------------------------
* sawtooth.sp: B's full-scale sawtooth retrace with A ramping
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl     = 1.2
.param cline    = 30n
.param tclk     = 30.517578125u
.param edge     = 5n
.param trelease = 20u

* ------------------------------------------------------------------------------
* Supplies, references, reset and clock
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4

* The clock reaches only the co-simulated sequencer, so it goes straight into
* the bridge, as a sine whose rising crossing of the bridge threshold is the
* clock edge (see bench/step_full.sp). The first rising edge, at half a
* period, finds rst_n low.
Vclk clk 0 sin({vddl/2} {vddl/2} {1/tclk} {tclk/4} 0 -90)
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+edge} {vddl})
XBRST rst_buf rst_src vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Sequencer, co-simulated in Icarus
* ------------------------------------------------------------------------------

* One threshold: a band between in_low and in_high gives an unknown state,
* and Icarus takes 0 to x and x to 1 as two rising edges.
.model to_logic  adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=10n t_fall=10n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/sawtooth_seq.vvp"]

Ain  [clk rst_buf] [clk_d rst_n] to_logic
Aseq [clk_d rst_n] [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] sequencer
Aout [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] [d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb] to_analog

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* A starts at code 0 and B at code 256, the reset values. Both switches are
* open at time 0, so the hold capacitors need a starting charge for the
* operating point to exist.
.ic v(xf.xdut.hold_a)=0.4 v(xf.xdut.hold_b)=0.9

* electrode models, line capacitance on B
Rela  we_a ela 1k
Cela  ela  0   2n
Relb  we_b elb 1k
Celb  elb  0   2n
Cline we_b 0   {cline}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Frames as bench/sawtooth_seq.sv writes them: frame 0 at the reset values;
* from frame 1 A one code a frame up from 256 and B's sawtooth 508, 509, 510,
* 511, twice; LOW_B written to 0 in frame 8, at the top; B's full-scale
* retrace to code 0 in frame 9, on the bus at clock 8, B's slot; B at code 0
* from then on. The run ends at clock 10.5 of frame 11, before B's third
* refresh at code 0: 34.5 clocks (1053 us) after the retrace, which leaves
* the 1000 us bound and the 50 us over which the new level is read.
* The sequencer takes the release of rst_n on the first falling clock edge
* after it (falling edges at whole periods), and frame 0 starts at the rising
* edge that follows.
.param top     = 8
.param tframe0 = {(floor(trelease/tclk) + 1.5)*tclk}
.param tend    = {tframe0 + (16*(top + 3) + 10.5)*tclk}
* Only the vectors that the measures read are kept.
.save v(we_a) v(we_b) v(dsa) v(dsb) v(xf.xdut.hold_a)
.save v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.tran 1u {tend} 0 2u
.csparam t_first = {tframe0}
.csparam t_clk   = {tclk}
.csparam t_stop  = {tend}
.csparam f_top   = {top}
.csparam vlogic  = {vddl}

.control
set num_threads=1
* An XSPICE device drops trtol to 1 for the whole circuit; no analog
* crossing here times an event, so the usual 7 is kept.
set xtrtol=7
run
let lsb = 1.0/512
let v_half = vlogic/2

* frame 0 starts at the rising clock edge after the release of rst_n is taken
let t0 = t_first
let f_ret = f_top + 1
let t_ret = t0 + (16*f_ret + 8)*t_clk
let t_end = t_stop

* The run reached its end
let n_last = length(time) - 1
let t_last = time[n_last]
if t_last < t_end - 1u
  echo "Error: the run stopped at $&t_last s, before its end at $&t_end s"
end

* Codes on the bus
* A's code is read in the middle of its slot (clock 4) and B's in the middle
* of its own (clock 12), in every frame from 1 to the last whole one. B runs
* 508 to 511 one code a frame up to the top, then sits at 0; A counts up one
* code a frame from 256.
let code_v = (v(d8)*256 + v(d7)*128 + v(d6)*64 + v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4 + v(d1)*2 + v(d0))/vlogic
let f_last = f_ret + 1
let f = 1
while f <= f_last
  let t_a = t0 + (16*f + 4)*t_clk
  let t_b = t0 + (16*f + 12)*t_clk
  let code_a = -1
  let code_b = -1
  meas tran code_a find code_v at=$&t_a
  meas tran code_b find code_v at=$&t_b
  let want_a = 255 + f
  let want_b = 508 + (f - 1) - 4*floor((f - 1)/4)
  if f > f_top
    let want_b = 0
  end
  if abs(code_a - want_a) > 0.1 | abs(code_b - want_b) > 0.1
    echo "Error: frame $&f has A at code $&code_a and B at code $&code_b, not $&want_a and $&want_b"
  end
  let f = f + 1
end

* Levels before and after the retrace
let t_before = t_ret - 50u
let t_final = t_end - 50u
let level_top = 0
let level_new = 0
meas tran level_top avg v(we_b) from=$&t_before to=$&t_ret
meas tran level_new avg v(we_b) from=$&t_final to=$&t_end
if level_top = 0 | level_new = 0
  echo "Error: a level of WE_B was not read"
end
let moved_lsb = (level_top - level_new)/lsb
if abs(moved_lsb - 511) > 3
  echo "Error: WE_B moved by $&moved_lsb LSB at the retrace, not by 511"
end

* Retrace time
* The last sample after the code change outside 0.5 LSB of the new level,
* as step_full judges its steps.
let outside = (abs(v(we_b) - level_new) gt lsb/2) * (time ge t_ret)
let last_out = vecmax(outside*time)
if last_out = 0
  echo "Error: WE_B was never outside the band after the retrace"
end
if last_out > t_final
  echo "Error: WE_B had not settled 50 us before the end of the run"
end
let retrace_us = (last_out - t_ret)*1e6

* A's disturbance at B's retrace
* As step_full defines it: HOLD_A read 2 us after A's strobe falls, once its
* switch is open, and 1 us before the strobe rises for A's next refresh, and
* WE_A read at the same times. The figure is the larger change of the two
* over A's two hold intervals from the frame of the retrace on: the first
* holds B's code change and B's refresh at code 0, the second the end of
* WE_B's retrace. The same reads over the hold interval of frame 6, where B
* steps one code, are printed beside it: they are A's own change between
* refreshes, since A's code moves by one code a frame (WE_A still follows
* the pedestal of A's switch 2 us after it opens). A measure that fails
* keeps the value set here, so every one is checked.
let f_hold = vector(3)
let f_hold[0] = f_ret
let f_hold[1] = f_ret + 1
let f_hold[2] = f_top - 2
let d_hold = vector(3)
let d_we = vector(3)
let k = 0
while k < 3
  let f_now = f_hold[k]
  let t_from = t0 + 16*f_now*t_clk
  let t_open = 0
  let t_next = 0
  meas tran t_open when v(dsa)=$&v_half fall=1 td=$&t_from
  meas tran t_next when v(dsa)=$&v_half rise=2 td=$&t_from
  if t_open = 0 | t_next = 0
    echo "Error: A's hold interval from frame $&f_now was not found"
  end
  if k = 0 & (t_open > t_ret | t_next < t_ret)
    echo "Error: B's code change is not inside A's first hold interval"
  end
  let t_read = t_open + 2u
  let t_later = t_next - 1u
  let held = 0
  let later = 0
  let we_held = 0
  let we_later = 0
  meas tran held find v(xf.xdut.hold_a) at=$&t_read
  meas tran later find v(xf.xdut.hold_a) at=$&t_later
  meas tran we_held find v(we_a) at=$&t_read
  meas tran we_later find v(we_a) at=$&t_later
  if held = 0 | later = 0 | we_held = 0 | we_later = 0
    echo "Error: a level of A in the hold interval from frame $&f_now was not read"
  end
  let d_hold[k] = abs(later - held)/lsb
  let d_we[k] = abs(we_later - we_held)/lsb
  let k = k + 1
end
let disturb_hold_lsb = max(d_hold[0], d_hold[1])
let disturb_we_lsb = max(d_we[0], d_we[1])
let disturb_lsb = max(disturb_hold_lsb, disturb_we_lsb)
let quiet_hold_lsb = d_hold[2]
let quiet_we_lsb = d_we[2]

echo "retrace_us = $&retrace_us"
echo "moved_lsb = $&moved_lsb"
echo "disturb_lsb = $&disturb_lsb"
echo "disturb_hold_lsb = $&disturb_hold_lsb"
echo "disturb_we_lsb = $&disturb_we_lsb"
echo "quiet_hold_lsb = $&quiet_hold_lsb"
echo "quiet_we_lsb = $&quiet_we_lsb"
.endc
