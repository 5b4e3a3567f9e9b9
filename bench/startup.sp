startup: held outputs after the supply ramp
* ------------------------------------------------------------------------------
* startup.sp: held outputs after the supply ramp
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl  = 1.2
.param ramp  = 200u
.param cline = 1p
.param tend  = 1.6m
.param tclk  = 30.5176u
.param edge  = 5n

* ------------------------------------------------------------------------------
* Supplies from zero, references and clock from the bench
* ------------------------------------------------------------------------------

VDDA  vdda 0 pwl(0 0 {ramp} {vdd})
VDDD  vddd 0 pwl(0 0 {ramp} {vddl})
VREFH refh 0 1.4
VREFL refl 0 0.4

* rst_n is held low until VDDD has reached 1.08 V, and for two clock
* periods at least, so that a clock edge finds it low.
.param trelease = {max(ramp*min(1.08/vddl, 1), 2*tclk)}
* The clock reaches only the co-simulated sequencer, so it goes straight into
* the bridge, as a sine whose rising crossing of the bridge threshold is the
* clock edge: a pulse through a VDDD buffer puts four breakpoints into every
* period, each followed by a run of short steps. It runs before VDDD is up,
* while rst_n holds the sequencer in reset. The first rising edge, at half a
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
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/startup_seq.vvp"]

Ain  [clk rst_buf] [clk_d rst_n] to_logic
Aseq [clk_d rst_n] [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] sequencer
Aout [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] [d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb] to_analog

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* The hold capacitors start empty, as at power-up; without a starting
* charge the open switches leave their nodes with no operating point.
.ic v(xf.xdut.hold_a)=0 v(xf.xdut.hold_b)=0

* electrode models and line capacitance
Rela   we_a ela 1k
Cela   ela  0   2n
Clinea we_a 0   {cline}
Relb   we_b elb 1k
Celb   elb  0   2n
Clineb we_b 0   {cline}

* ------------------------------------------------------------------------------
* Start-up time
* ------------------------------------------------------------------------------

* Only the vectors that the measures read are kept: a script loop looks each
* vector up by name, and with every node saved the loops took minutes.
.save v(we_a) v(we_b) v(vdda) v(rst_buf) v(dsa) v(dsb)
.save v(xf.xdut.hold_a) v(xf.xdut.hold_b)
.tran 0.5u {tend} 0 2u
.csparam t_end  = {tend}
.csparam vlogic = {vddl}

.control
set num_threads=1
* An XSPICE device drops trtol to 1 for the whole circuit; no analog
* crossing here times an event, so the usual 7 is kept.
set xtrtol=7
run
let t_last = t_end - 50u
let v_half = vlogic/2
meas tran final_a avg v(we_a) from=$&t_last to=$&t_end
meas tran final_b avg v(we_b) from=$&t_last to=$&t_end
meas tran reset_at when v(rst_buf)=$&v_half rise=1
let lsb = 1.0/512
let err = abs(v(we_a) - final_a)
let err_b = abs(v(we_b) - final_b)
let n = length(err) - 1
let startup_us = 0
while n > 0
  if err[n] > lsb/2 | err_b[n] > lsb/2
    let startup_us = time[n]*1e6
    break
  end
  let n = n - 1
end
let reset_us = reset_at*1e6
echo "startup_us = $&startup_us"
echo "reset_release_us = $&reset_us"
echo "final_a_v = $&final_a"
echo "final_b_v = $&final_b"

* waveforms for the datasheet
wrdata startup_wave.txt v(we_a) v(we_b) v(vdda) v(rst_buf)

* Held-level disturbance after the first refresh
* Each hold capacitor is read 2 us after its strobe falls, once the switch
* is open, and again 1 us before the strobe rises for the next refresh; read
* at the edge itself, it takes in part of the next sample. A measure that
* fails keeps the value set here, so every one is checked.
let open_a = 0
let open_b = 0
let next_a = 0
let next_b = 0
meas tran open_a when v(dsa)=$&v_half fall=1
meas tran next_a when v(dsa)=$&v_half rise=2
meas tran open_b when v(dsb)=$&v_half fall=1
meas tran next_b when v(dsb)=$&v_half rise=2
if open_a = 0 | next_a = 0 | open_b = 0 | next_b = 0
  echo "Error: a channel was not refreshed twice"
end
let read_a = open_a + 2u
let read_b = open_b + 2u
let before_a = next_a - 1u
let before_b = next_b - 1u
let held_a = 0
let held_b = 0
let later_a = 0
let later_b = 0
meas tran held_a find v(xf.xdut.hold_a) at=$&read_a
meas tran later_a find v(xf.xdut.hold_a) at=$&before_a
meas tran held_b find v(xf.xdut.hold_b) at=$&read_b
meas tran later_b find v(xf.xdut.hold_b) at=$&before_b
if held_a = 0 | later_a = 0 | held_b = 0 | later_b = 0
  echo "Error: a held level was not read"
end
let disturb_a_lsb = abs(later_a - held_a)/lsb
let disturb_b_lsb = abs(later_b - held_b)/lsb
echo "disturb_a_lsb = $&disturb_a_lsb"
echo "disturb_b_lsb = $&disturb_b_lsb"

* Move back after each channel's first refresh
* Each channel's step runs from its level when its strobe first rises to its
* final level. From the first sample at which WE has covered 90 % of that
* step, the largest fall of its progress below the best progress so far is
* the move back, in percent of the step. A step that never reaches 90 %
* cannot be judged and is an error.
let first_a = 0
let first_b = 0
meas tran first_a when v(dsa)=$&v_half rise=1
meas tran first_b when v(dsb)=$&v_half rise=1
if first_a = 0 | first_b = 0
  echo "Error: a channel was never refreshed"
end
let start_a = 0
let start_b = 0
meas tran start_a find v(we_a) at=$&first_a
meas tran start_b find v(we_b) at=$&first_b
if start_a = 0 | start_b = 0
  echo "Error: a level before the first refresh was not read"
end
let span_a = final_a - start_a
let span_b = final_b - start_b
let we_a_v = v(we_a)
let we_b_v = v(we_b)
let reached_a = 0
let reached_b = 0
let best_a = 0
let best_b = 0
let back_a = 0
let back_b = 0
let k = 0
let n = length(we_a_v)
while k < n
  if time[k] >= first_a
    let x = (we_a_v[k] - start_a)/span_a
    if reached_a = 0 & x >= 0.9
      let reached_a = 1
      let best_a = x
    end
    if reached_a = 1
      if x > best_a
        let best_a = x
      end
      if best_a - x > back_a
        let back_a = best_a - x
      end
    end
  end
  if time[k] >= first_b
    let x = (we_b_v[k] - start_b)/span_b
    if reached_b = 0 & x >= 0.9
      let reached_b = 1
      let best_b = x
    end
    if reached_b = 1
      if x > best_b
        let best_b = x
      end
      if best_b - x > back_b
        let back_b = best_b - x
      end
    end
  end
  let k = k + 1
end
if reached_a = 0 | reached_b = 0
  echo "Error: a held output never reached 90 % of its first step"
end
let back_a_pct = back_a*100
let back_b_pct = back_b*100
let back_pct = back_a_pct
if back_b_pct > back_pct
  let back_pct = back_b_pct
end
echo "back_pct = $&back_pct"
echo "back_a_pct = $&back_a_pct"
echo "back_b_pct = $&back_b_pct"

* Settled is not enough: each output must sit at its own code.
if abs(final_a - 0.4) > 0.02 | abs(final_b - (1.4 - lsb)) > 0.02
  echo "Error: the outputs settled away from codes 0 and 511"
end
.endc
