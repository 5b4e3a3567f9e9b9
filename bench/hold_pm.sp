hold_pm: hold driver phase margin into the electrode line
* ------------------------------------------------------------------------------
* hold_pm.sp: hold driver phase margin into the electrode line
* ------------------------------------------------------------------------------

.include ../spice/nw_bias.spice
.include ../spice/nw_hold_drv.spice

.param cload = 30n
.param level = 1.4

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}

* The other two references sink into the supply, as they would into their own
* drivers' diodes.
XBIAS vdda 0 vdda ibn vdda 0 nw_bias
Cw_ibn ibn 0 80f $ wire estimate

VIN level 0 {level}
RIN level inp 1

* ------------------------------------------------------------------------------
* Driver, loop break and load
* ------------------------------------------------------------------------------

XDUT vdda 0 ibn inp inn we nw_hold_drv

* The inductor closes the loop at DC and opens it for AC, and the capacitor
* injects the test signal at INN.
LBREAK we  inn  1e9
CINJ   inn test 1
VTEST  test 0   dc 0 ac 1

Cline we  0   {cload}
Rel   we  el  1k
Cel   el  0   2n

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
ac dec 40 0.1 100meg

let loop = -v(we)/v(inn)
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
