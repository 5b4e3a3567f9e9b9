bias_start: bias currents after a supply ramp
* ------------------------------------------------------------------------------
* bias_start.sp: bias currents after a supply ramp
* ------------------------------------------------------------------------------

.include ../spice/nw_bias.spice
.include ../spice/nw_main_drv.spice
.include ../spice/nw_hold_drv.spice

.param vddl  = 1.2
.param ramp  = 200u
.param tclk  = 30.5176u
.param tend  = {ramp + 400u}

* rst_n is released when VDDD reaches 1.08 V, and two clock periods after the
* ramp starts at the earliest, as in the start-up bench; the bias must be up by then.
.param trelease = {max(ramp*min(1.08/vddl, 1), 2*tclk)}

* ------------------------------------------------------------------------------
* Supply from zero
* ------------------------------------------------------------------------------

VDDA vdda 0 pwl(0 0 {ramp} {vdd})

XBIAS vdda 0 ibn_main ibn_a ibn_b 0 nw_bias

* ------------------------------------------------------------------------------
* Next stages: the three drivers as followers
* ------------------------------------------------------------------------------

* Each output current is read in a 0 V source on its way to the driver's
* reference diode.
VMAIN ref_main ibn_main 0
VHA   ref_a    ibn_a    0
VHB   ref_b    ibn_b    0
Cw_ibn1 ref_main 0 50f $ wire estimate
Cw_ibn2 ref_a    0 80f $ wire estimate
Cw_ibn3 ref_b    0 80f $ wire estimate

VIN level 0 0.9
XMAIN vdda 0 ref_main level dac_out dac_out nw_main_drv
XDRVA vdda 0 ref_a    level we_a    we_a    nw_hold_drv
XDRVB vdda 0 ref_b    level we_b    we_b    nw_hold_drv
Chold dac_out 0 20p
Rela  we_a ela 1k
Cela  ela  0   2n
Relb  we_b elb 1k
Celb  elb  0   2n

* ------------------------------------------------------------------------------
* Time to the final current
* ------------------------------------------------------------------------------

.tran {ramp/2000} {tend} 0 {max(ramp/200, 1u)}
.csparam t_end     = {tend}
.csparam t_release = {trelease}

.control
set num_threads=1
run
let last       = length(time) - 1
let final_main = i(VMAIN)[last]
let final_a    = i(VHA)[last]
let final_b    = i(VHB)[last]

* last time point at which any output is more than 10 % from its final value
let off_main = abs(i(VMAIN)/final_main - 1)
let off_a    = abs(i(VHA)/final_a - 1)
let off_b    = abs(i(VHB)/final_b - 1)
let n = length(off_main) - 1
let bias_start_us = 0
while n > 0
  if off_main[n] > 0.1 | off_a[n] > 0.1 | off_b[n] > 0.1
    let bias_start_us = time[n]*1e6
    break
  end
  let n = n - 1
end
let release_us     = t_release*1e6
let bias_margin_us = release_us - bias_start_us
let bias_main_ua   = final_main*1e6
let bias_a_ua      = final_a*1e6
let bias_b_ua      = final_b*1e6
echo "bias_start_us = $&bias_start_us"
echo "release_us = $&release_us"
echo "bias_margin_us = $&bias_margin_us"
echo "bias_main_ua = $&bias_main_ua"
echo "bias_a_ua = $&bias_a_ua"
echo "bias_b_ua = $&bias_b_ua"

* A core that never started sits at a few nanoamperes from its start-up
* chain and looks settled: each output must carry a microampere's order.
if final_main < 0.3u | final_a < 0.3u | final_b < 0.3u
  echo "Error: a bias output carries under 0.3 uA at the end of the run"
end
if bias_start_us > (t_end - 100u)*1e6
  echo "Error: the bias currents had not settled 100 us before the end of the run"
end
.endc

.end
