main_pm: main driver phase margin into the hold channels
* ------------------------------------------------------------------------------
* main_pm.sp: main driver phase margin into the hold channels
* ------------------------------------------------------------------------------

.include ../spice/nw_bias.spice
.include ../spice/nw_main_drv.spice
.include ../spice/nw_hold.spice
.include ../spice/nw_hold_drv.spice

.param holds = 2
.param level = 1.4

* An open switch leaves its hold capacitor floating, and the operating point
* then fails to converge. A 1 TOhm shunt on every node fixes that, and it is more
* than a thousand times the highest node impedance in the drivers.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}

XBIAS vdda 0 ibn_main ibn_a ibn_b 0 nw_bias
Cw_ibn1 ibn_main 0 50f $ wire estimate
Cw_ibn2 ibn_a    0 80f $ wire estimate
Cw_ibn3 ibn_b    0 80f $ wire estimate

* The ladder drives INP from about 20 kOhm.
VIN level 0 {level}
RIN level inp 20k

* ------------------------------------------------------------------------------
* Driver and loop break
* ------------------------------------------------------------------------------

XDUT vdda 0 ibn_main inp inn dac_out nw_main_drv
Cw_dac dac_out 0 150f $ wire estimate

* The inductor closes the loop at DC and opens it for AC, and the capacitor
* injects the test signal at INN.
LBREAK dac_out inn  1e9
CINJ   inn     test 1
VTEST  test    0    dc 0 ac 1

* ------------------------------------------------------------------------------
* Hold channels, switched by the row's count, each with its driver and electrode
* ------------------------------------------------------------------------------

VSA  s_a  0 {holds > 0.5 ? vdd : 0}
VSAB sb_a 0 {holds > 0.5 ? 0 : vdd}
VSB  s_b  0 {holds > 1.5 ? vdd : 0}
VSBB sb_b 0 {holds > 1.5 ? 0 : vdd}

XHOLDA vdda 0 dac_out s_a sb_a hold_a nw_hold
XHOLDB vdda 0 dac_out s_b sb_b hold_b nw_hold
Cw_hold hold_a 0 30f $ wire estimate
Cw_holb hold_b 0 30f $ wire estimate

XDRVA vdda 0 ibn_a hold_a we_a we_a nw_hold_drv
XDRVB vdda 0 ibn_b hold_b we_b we_b nw_hold_drv
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
ac dec 40 1 100meg

let loop = -v(dac_out)/v(inn)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)

* first fall through 0 dB, interpolated in log frequency
let f = real(frequency)
let n = length(gain_db)
let k = 1
let found = 0
while k < n
  if gain_db[k-1] > 0
    if gain_db[k] <= 0
      let found = 1
      break
    end
  end
  let k = k + 1
end

if gain_db[0] <= 0
  echo "Error: loop gain is below 0 dB at the lowest frequency"
else
  if found = 0
    echo "Error: loop gain never falls through 0 dB"
  else
    let a = gain_db[k-1]/(gain_db[k-1] - gain_db[k])
    let ugf_hz = exp(ln(f[k-1]) + a*(ln(f[k]) - ln(f[k-1])))
    let pm_deg = 180 + phase_deg[k-1] + a*(phase_deg[k] - phase_deg[k-1])
    let dc_gain_db = gain_db[0]
    echo "pm_deg = $&pm_deg"
    echo "ugf_hz = $&ugf_hz"
    echo "dc_gain_db = $&dc_gain_db"
  end
end
.endc

.end
