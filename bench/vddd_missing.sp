vddd_missing: held levels while the logic supply is missing
* ------------------------------------------------------------------------------
* vddd_missing.sp: held levels while the logic supply is missing
* ------------------------------------------------------------------------------

.include nw_fixture.spice

* case 0: VDDA ramps with VDDD at 0 for 1 ms, then VDDD ramps
* case 1: VDDD ramps, then VDDA in 10 us
* case 2 to 5: VDDD falls while A tracks code 341, in 10 us to 0 V (2), in
* 10 us to 0.7 V (3), in 1 ms to 0 V (4) or in 1 ms to 0.7 V (5), stays at
* that level for 100 us and comes back in 10 us
.param case  = 2
.param vddl  = 1.2
.param ramp  = 200u
.param tclk  = 30.517578125u
.param edge  = 5n
.param lsb   = {1/512}

* ------------------------------------------------------------------------------
* Case timing
* ------------------------------------------------------------------------------

.param dip   = {case >= 2 ? 1 : 0}
.param fall  = {case == 2 || case == 3 ? 10u : 1m}
.param bottom = {case == 3 || case == 5 ? 0.7 : 0}
.param stay  = 100u
.param back  = 10u

* In a dip, rst_n is first released two clock periods in, and VDDD starts to
* fall 20 us after A's switch closes at the fourth clock edge after that.
.param tfirst = {2*tclk}
.param tstart = {tfirst + 3.5*tclk + 20u}
.param tleave = {dip ? tstart + fall*(vddl - 1.08)/(vddl - bottom) : 0}
.param treturn = {dip ? tstart + fall + stay + back*(1.08 - bottom)/(vddl - bottom)
+                : case == 0 ? 1m + ramp*1.08/vddl : ramp*1.08/vddl}

* rst_n is held low from the moment VDDD leaves its range until it is back,
* and for two clock periods more, and is released on a falling clock edge:
* a register clocked by clk on the host's side would release it so.
.param trelease = {(floor((treturn + 2*tclk)/tclk) + 1)*tclk}
.param tend     = {trelease + 10u}

* Expected held levels of codes 341 and 170 before a dip, and empty holds at
* power-up.
.param hold_a0 = {dip ? 0.4 + 341/512 : 0}
.param hold_b0 = {dip ? 0.4 + 170/512 : 0}

* ------------------------------------------------------------------------------
* Supplies, references, reset and clock
* ------------------------------------------------------------------------------

* VDDA: steady in a dip, a ramp from zero at power-up; in case 1 a 10 us ramp
* once VDDD is up, so that it is up before rst_n is released
.param va0 = {dip ? vdd : 0}
.param ta1 = {case == 1 ? ramp : 1n}
.param ta2 = {dip ? 2n : case == 1 ? ramp + 10u : ramp}
VDDA vdda 0 pwl(0 {va0} {ta1} {va0} {ta2} {vdd})

* VDDD: from its level down to the floor and back in a dip, a ramp from zero
* at power-up
.param vd0 = {dip ? vddl : 0}
.param vd1 = {dip ? bottom : vddl}
.param td1 = {dip ? tstart : case == 0 ? 1m : 1n}
.param td2 = {dip ? tstart + fall : case == 0 ? 1m + ramp : ramp}
.param td3 = {dip ? td2 + stay : td2 + 1u}
.param td4 = {dip ? td3 + back : td3 + 1u}
VDDD vddd 0 pwl(0 {vd0} {td1} {vd0} {td2} {vd1} {td3} {vd1} {td4} {vddl})

VREFH refh 0 1.4
VREFL refl 0 0.4

* rst_n: in a dip, high from two clock periods in until VDDD leaves its
* range; at power-up, low until the release. Its first release comes after a
* clock edge has found it low, so that the registers are reset.
.param tr1 = {dip ? tfirst : trelease}
.param tr2 = {dip ? tleave : tend + 1m}
.param tr3 = {dip ? trelease : tend + 2m}
Vrst rst_src 0 pwl(0 0 {tr1} 0 {tr1+edge} {vddl} {tr2} {vddl} {tr2+edge} 0
+ {tr3} 0 {tr3+edge} {vddl})
XBRST rst_buf rst_src vddd 0 sg13g2_buf_1

* The clock reaches only the co-simulated sequencer, so it goes straight into
* the bridge, as a sine whose rising crossing of the bridge threshold is the
* clock edge and whose falling crossing falls on whole periods: a pulse puts
* four breakpoints into every period. While VDDD is out of its range rst_n
* holds the sequencer in reset, so the clock need not stop.
Vclk clk 0 sin({vddl/2} {vddl/2} {1/tclk} {tclk/4} 0 -90)

* ------------------------------------------------------------------------------
* Sequencer, co-simulated in Icarus
* ------------------------------------------------------------------------------

* One threshold: a band between in_low and in_high gives an unknown state,
* and Icarus takes 0 to x and x to 1 as two rising edges. The bridges keep
* their levels while VDDD sags; the VDDD buffers on each side sag with it.
.model to_logic  adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=10n t_fall=10n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/vddd_missing_seq.vvp"]

Ain  [clk rst_buf] [clk_d rst_n] to_logic
Aseq [clk_d rst_n] [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] sequencer
Aout [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] [d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb] to_analog

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* Both switches are open at time 0, so the hold capacitors need a starting
* charge for the operating point to exist: their codes' levels in a dip,
* empty at power-up.
.ic v(xf.xdut.hold_a)={hold_a0} v(xf.xdut.hold_b)={hold_b0}

* electrode models
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n

* ------------------------------------------------------------------------------
* Largest moves while VDDD is out of its range
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 2u
.csparam c_case    = {case}
.csparam c_dip     = {dip}
.csparam t_start   = {tstart}
.csparam t_leave   = {tleave}
.csparam t_release = {trelease}
.csparam v_logic   = {vddl}
.csparam v_lsb     = {lsb}
.csparam v_analog  = {vdd}

.control
set num_threads=1
* An XSPICE device drops trtol to 1 for the whole circuit; no analog
* crossing here times an event, so the usual 7 is kept.
set xtrtol=7
save v(vddd) v(vdda) v(dsa) v(rst_buf) v(we_a) v(we_b) v(xf.xdut.hold_a) v(xf.xdut.hold_b)
+ v(xf.xdut.en_s) v(xf.xdut.en_c)
run

if c_case < 0 | c_case > 5
  echo "Error: case $&c_case is not one of 0 to 5"
end

* In a dip, A must be tracking when VDDD starts to fall.
let v_half = v_logic/2
if c_dip > 0
  let strobe = 0
  meas tran strobe find v(dsa) at=$&t_start
  if strobe < v_half
    echo "Error: A was not tracking when VDDD started to fall"
  end
end

* rst_n must be low through the window and released at its end.
let rst_high = -1
let t_low = t_leave + 0.1u
meas tran rst_high max v(rst_buf) from=$&t_low to=$&t_release
if rst_high < 0 | rst_high > v_half
  echo "Error: rst_n was not held low while VDDD was out of its range"
end

* Each node's level when VDDD left its range, and its extremes until rst_n
* is released. A measure that fails keeps the value set here, so each one
* is checked.
let ref_ha = -9
let ref_hb = -9
let ref_wa = -9
let ref_wb = -9
meas tran ref_ha find v(xf.xdut.hold_a) at=$&t_leave
meas tran ref_hb find v(xf.xdut.hold_b) at=$&t_leave
meas tran ref_wa find v(we_a) at=$&t_leave
meas tran ref_wb find v(we_b) at=$&t_leave
let top_ha = -9
let top_hb = -9
let top_wa = -9
let top_wb = -9
let bot_ha = 9
let bot_hb = 9
let bot_wa = 9
let bot_wb = 9
meas tran top_ha max v(xf.xdut.hold_a) from=$&t_leave to=$&t_release
meas tran top_hb max v(xf.xdut.hold_b) from=$&t_leave to=$&t_release
meas tran top_wa max v(we_a) from=$&t_leave to=$&t_release
meas tran top_wb max v(we_b) from=$&t_leave to=$&t_release
meas tran bot_ha min v(xf.xdut.hold_a) from=$&t_leave to=$&t_release
meas tran bot_hb min v(xf.xdut.hold_b) from=$&t_leave to=$&t_release
meas tran bot_wa min v(we_a) from=$&t_leave to=$&t_release
meas tran bot_wb min v(we_b) from=$&t_leave to=$&t_release
if ref_ha = -9 | ref_hb = -9 | ref_wa = -9 | ref_wb = -9
  echo "Error: a level was not read when VDDD left its range"
end
if top_ha = -9 | top_hb = -9 | top_wa = -9 | top_wb = -9
  echo "Error: a largest level was not read"
end
if bot_ha = 9 | bot_hb = 9 | bot_wa = 9 | bot_wb = 9
  echo "Error: a smallest level was not read"
end

let move_hold_a_lsb = max(top_ha - ref_ha, ref_ha - bot_ha)/v_lsb
let move_hold_b_lsb = max(top_hb - ref_hb, ref_hb - bot_hb)/v_lsb
let move_we_a_lsb   = max(top_wa - ref_wa, ref_wa - bot_wa)/v_lsb
let move_we_b_lsb   = max(top_wb - ref_wb, ref_wb - bot_wb)/v_lsb
let move_hold_lsb   = max(move_hold_a_lsb, move_hold_b_lsb)
let leave_us   = t_leave*1e6
let release_us = t_release*1e6
echo "leave_us = $&leave_us"
echo "release_us = $&release_us"
echo "hold_a_at_leave_v = $&ref_ha"
echo "hold_b_at_leave_v = $&ref_hb"
echo "move_hold_a_lsb = $&move_hold_a_lsb"
echo "move_hold_b_lsb = $&move_hold_b_lsb"
echo "move_we_a_lsb = $&move_we_a_lsb"
echo "move_we_b_lsb = $&move_we_b_lsb"
echo "move_hold_lsb = $&move_hold_lsb"

* In a dip the detector parks the strobe shifters before the code shifters;
* in every case it releases them before rst_n is released.
let v_ahalf = v_analog/2
if c_dip > 0
  let t_spark = -1
  let t_cpark = -1
  meas tran t_spark when v(xf.xdut.en_s)=$&v_ahalf fall=1 td=$&t_leave
  meas tran t_cpark when v(xf.xdut.en_c)=$&v_ahalf fall=1 td=$&t_leave
  if t_spark < 0 | t_cpark < 0
    echo "Error: the detector did not park the shifters in the dip"
  end
  if t_cpark < t_spark
    echo "Error: a code shifter was parked before the strobe shifters"
  end
  let park_lead_us = (t_cpark - t_spark)*1e6
  echo "park_lead_us = $&park_lead_us"
end
let t_sfree = -1
let t_cfree = -1
meas tran t_sfree when v(xf.xdut.en_s)=$&v_ahalf rise=last
meas tran t_cfree when v(xf.xdut.en_c)=$&v_ahalf rise=last
if t_sfree < 0 | t_cfree < 0
  echo "Error: the detector's release was not read"
end
let release_lead_us = (t_release - max(t_sfree, t_cfree))*1e6
if release_lead_us < 0
  echo "Error: the detector released the shifters after rst_n"
end
echo "release_lead_us = $&release_lead_us"

* waveforms for a look
wrdata vddd_missing_wave.txt v(vddd) v(vdda) v(rst_buf) v(xf.xdut.hold_a) v(xf.xdut.hold_b) v(we_a) v(we_b)
.endc
