step_full: full-scale code steps at WE_A with the sequencer running
* ------------------------------------------------------------------------------
* step_full.sp: full-scale code steps at WE_A with the sequencer running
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
* clock edge: a pulse through a VDDD buffer puts four breakpoints into every
* period, each followed by a run of short steps. As an XSPICE event source the
* clock let a step that ended on a clock edge be rejected after the sequencer
* had taken the edge, which it cannot undo. The first rising edge, at half a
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
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/step_seq.vvp"]

Ain  [clk rst_buf] [clk_d rst_n] to_logic
Aseq [clk_d rst_n] [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] sequencer
Aout [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] [d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb] to_analog

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* A starts at code 0 and B at code 256. Both switches are open at time 0, so
* the hold capacitors need a starting charge for the operating point to exist.
.ic v(xf.xdut.hold_a)=0.4 v(xf.xdut.hold_b)=0.9

* electrode models, line capacitance on A
Rela  we_a ela 1k
Cela  ela  0   2n
Cline we_a 0   {cline}
Relb  we_b elb 1k
Celb  elb  0   2n

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Five frames: A steps up at the start of frame 1 and down at the start of
* frame 3, and each step has more than a frame to settle. The sequencer takes
* the release of rst_n on the first falling clock edge after it (falling
* edges at whole periods), and frame 0 starts at the rising edge that follows.
.param tframe = {(floor(trelease/tclk) + 1.5)*tclk}
* Only the vectors that the measures read are kept: a script loop looks each
* vector up by name, and with every node saved the loops took minutes.
.save v(we_a) v(dsa) v(xf.xdut.hold_a)
.save v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.tran 1u {tframe + 80*tclk} 0 2u
.csparam t_first = {tframe}
.csparam t_clk   = {tclk}
.csparam vlogic  = {vddl}

.control
set num_threads=1
* An XSPICE device drops trtol to 1 for the whole circuit; no analog
* crossing here times an event, so the usual 7 is kept.
set xtrtol=7
run
let lsb = 1.0/512
let v_half = vlogic/2

* frame 0 starts at the first rising clock edge after the release of rst_n
let t0 = t_first
let t_up = t0 + 16*t_clk
let t_down = t0 + 48*t_clk
let t_end = t0 + 80*t_clk

* Codes on the bus
* A's code is read in the middle of its slot before and after each step, and
* B's in its own slot.
let code_v = (v(d8)*256 + v(d7)*128 + v(d6)*64 + v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4 + v(d1)*2 + v(d0))/vlogic
let t_a0 = t_up - 12*t_clk
let t_a1 = t_up + 4*t_clk
let t_b1 = t_up + 12*t_clk
let t_a3 = t_down + 4*t_clk
meas tran code_a0 find code_v at=$&t_a0
meas tran code_a1 find code_v at=$&t_a1
meas tran code_b1 find code_v at=$&t_b1
meas tran code_a3 find code_v at=$&t_a3
if abs(code_a0) > 0.1 | abs(code_a1 - 511) > 0.1 | abs(code_b1 - 256) > 0.1 | abs(code_a3) > 0.1
  echo "Error: the codes on the bus are not 0, 511, 256 and 0 at the times read"
end

* Final levels
let t_up_last = t_down - 50u
let t_down_last = t_end - 50u
meas tran final_up avg v(we_a) from=$&t_up_last to=$&t_down
meas tran final_down avg v(we_a) from=$&t_down_last to=$&t_end
let moved_lsb = (final_up - final_down)/lsb
if abs(moved_lsb - 511) > 3
  echo "Error: WE_A moved by $&moved_lsb LSB between its levels at codes 511 and 0"
end

* Settling after each step
* The last sample outside 0.5 LSB of the level that follows, searched back
* from the end of each window.
let err = abs(v(we_a) - final_up)
let err_down = abs(v(we_a) - final_down)
let n = length(err) - 1
let last_up = 0
let last_down = 0
while n > 0
  if time[n] < t_up
    break
  end
  if time[n] >= t_down & last_down = 0 & err_down[n] > lsb/2
    let last_down = time[n]
  end
  if time[n] < t_down & last_up = 0 & err[n] > lsb/2
    let last_up = time[n]
  end
  let n = n - 1
end
if last_up = 0 | last_down = 0
  echo "Error: WE_A was never outside the band after a step"
end
if last_up > t_up_last | last_down > t_down_last
  echo "Error: WE_A had not settled 50 us before the end of its window"
end
let settle_up_us = (last_up - t_up)*1e6
let settle_down_us = (last_down - t_down)*1e6
let settle_us = settle_up_us
if settle_down_us > settle_us
  let settle_us = settle_down_us
end

* Move back after each step
* Chronoamperometry reads the current right after its potential step, so the
* approach must not turn back. From the first sample at which WE_A has covered
* 90 % of a step, the largest fall of its progress below the best progress so
* far is the move back, in percent of the step. A step that never reaches
* 90 % cannot be judged and is an error.
let t_before = t_up - 50u
let before_up = 0
meas tran before_up avg v(we_a) from=$&t_before to=$&t_up
if before_up = 0
  echo "Error: the level before the step was not read"
end
let span_up = final_up - before_up
let span_down = final_down - final_up
let we = v(we_a)
let reached_up = 0
let reached_down = 0
let best_up = 0
let best_down = 0
let back_up = 0
let back_down = 0
let k = 0
let n = length(we)
while k < n
  if time[k] >= t_up & time[k] < t_down
    let x = (we[k] - before_up)/span_up
    if reached_up = 0 & x >= 0.9
      let reached_up = 1
      let best_up = x
    end
    if reached_up = 1
      if x > best_up
        let best_up = x
      end
      if best_up - x > back_up
        let back_up = best_up - x
      end
    end
  end
  if time[k] >= t_down
    let x = (we[k] - final_up)/span_down
    if reached_down = 0 & x >= 0.9
      let reached_down = 1
      let best_down = x
    end
    if reached_down = 1
      if x > best_down
        let best_down = x
      end
      if best_down - x > back_down
        let back_down = best_down - x
      end
    end
  end
  let k = k + 1
end
if reached_up = 0 | reached_down = 0
  echo "Error: WE_A never reached 90 % of a step"
end
let back_up_pct = back_up*100
let back_down_pct = back_down*100
let back_pct = back_up_pct
if back_down_pct > back_pct
  let back_pct = back_down_pct
end

* Held-level disturbance after the refresh that takes each new code
* HOLD_A is read 2 us after the strobe falls, once the switch is open, and
* again 1 us before the strobe rises for the next refresh; read at the edge
* itself, it takes in part of the next sample. A measure that fails keeps the
* value set here, so every one is checked.
let open_up = 0
let next_up = 0
let open_down = 0
let next_down = 0
meas tran open_up when v(dsa)=$&v_half fall=1 td=$&t_up
meas tran next_up when v(dsa)=$&v_half rise=2 td=$&t_up
meas tran open_down when v(dsa)=$&v_half fall=1 td=$&t_down
meas tran next_down when v(dsa)=$&v_half rise=2 td=$&t_down
if open_up = 0 | next_up = 0 | open_down = 0 | next_down = 0
  echo "Error: A was not refreshed twice after each step"
end
let read_up = open_up + 2u
let read_down = open_down + 2u
let before_up = next_up - 1u
let before_down = next_down - 1u
let held_up = 0
let later_up = 0
let held_down = 0
let later_down = 0
meas tran held_up find v(xf.xdut.hold_a) at=$&read_up
meas tran later_up find v(xf.xdut.hold_a) at=$&before_up
meas tran held_down find v(xf.xdut.hold_a) at=$&read_down
meas tran later_down find v(xf.xdut.hold_a) at=$&before_down
if held_up = 0 | later_up = 0 | held_down = 0 | later_down = 0
  echo "Error: a held level was not read"
end
let disturb_up_lsb = abs(later_up - held_up)/lsb
let disturb_down_lsb = abs(later_down - held_down)/lsb
let disturb_lsb = disturb_up_lsb
if disturb_down_lsb > disturb_lsb
  let disturb_lsb = disturb_down_lsb
end

echo "settle_us = $&settle_us"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "disturb_lsb = $&disturb_lsb"
echo "disturb_up_lsb = $&disturb_up_lsb"
echo "disturb_down_lsb = $&disturb_down_lsb"
echo "back_pct = $&back_pct"
echo "back_up_pct = $&back_up_pct"
echo "back_down_pct = $&back_down_pct"
.endc
