system: whole circuit with the co-simulated sequencer
* ------------------------------------------------------------------------------
* system.sp: whole circuit with the co-simulated sequencer
* ------------------------------------------------------------------------------

.include nw_run.spice

.param first  = 3
.param frames = 100

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* A step of at most 2 us holds the code and strobe edges of the co-simulated
* sequencer to the clock's own time points. The tracking error is read at
* rest at the end of each frame. A relative tolerance of 1e-3 takes less than
* half the time points of 1e-4, but since each hold capacitor charges through
* its input filter it moves single codes by up to 0.03 LSB (tt, codes 102 to
* 121): the figure is then an upper bound, far inside the 1 LSB row.
.options reltol=1e-3
.tran 1u {trelease + (first + frames + 1)*16*tclk} 0 2u
.csparam t_release = {trelease}

.csparam t_clk    = {tclk}
.csparam vlogic   = {vddl}
.csparam first_f  = {first}
.csparam n_frames = {frames}

* ------------------------------------------------------------------------------
* Tracking error at the end of each frame
* ------------------------------------------------------------------------------

* Each channel's code is read off the logic lines in the middle of its slot,
* and its output at the last clock of the frame, just before the next code.
* The ideal level is VREFL + code/512 V; each channel's mean error is its
* offset, which is reported and taken out.

.control
set num_threads=1
* An XSPICE device drops trtol to 1 for the whole circuit; no analog
* crossing here times an event, so the usual 7 is kept.
set xtrtol=7
run
let lsb = 1.0/512

* The sequencer takes the release of rst_n on the first falling clock edge
* after it (falling edges at whole periods); frame 0 starts at the rising
* edge that follows.
let t0 = (floor(t_release/t_clk) + 1.5)*t_clk
let code_v = (v(d8)*256 + v(d7)*128 + v(d6)*64 + v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4 + v(d1)*2 + v(d0))/vlogic
let err_a = vector(n_frames)
let err_b = vector(n_frames)
let code_a = vector(n_frames)
let k = 0
while k < n_frames
  let start = t0 + 16*(first_f + k)*t_clk
  let ta = start + 5*t_clk
  let tb = start + 13*t_clk
  let te = start + 15.9*t_clk
  meas tran ca find code_v at=$&ta
  meas tran cb find code_v at=$&tb
  meas tran va find v(we_a) at=$&te
  meas tran vb find v(we_b) at=$&te
  let code_a[k] = ca
  let err_a[k] = (va - 0.4)/lsb - ca
  let err_b[k] = (vb - 0.4)/lsb - cb
  let k = k + 1
end

let offset_a = mean(err_a)
let offset_b = mean(err_b)
let track_a = vecmax(abs(err_a - offset_a))
let track_b = vecmax(abs(err_b - offset_b))
let track_err_lsb = track_a
if track_b > track_a
  let track_err_lsb = track_b
end
let offset_a_mv = offset_a*lsb*1e3
let offset_b_mv = offset_b*lsb*1e3
let code_low = vecmin(code_a)
let code_high = vecmax(code_a)

echo "track_err_lsb = $&track_err_lsb"
echo "track_a_lsb = $&track_a"
echo "track_b_lsb = $&track_b"
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "code_a_low = $&code_low"
echo "code_a_high = $&code_high"

* The run must have swept A over the whole ramp, or it tracked nothing.
if code_low > 100 | code_high < 150
  echo "Error: A swept only codes $&code_low to $&code_high"
end

* per-frame record and waveforms, one point a microsecond, for the datasheet
set width=200 nobreak
print code_a err_a err_b > system_frames.txt
linearize v(we_a) v(we_b) code_v v(dsa) v(dsb)
wrdata system_waves.txt v(we_a) v(we_b) code_v v(dsa) v(dsb)
.endc
