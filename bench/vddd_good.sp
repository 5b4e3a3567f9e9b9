vddd_good: logic-supply detector against the level shifters
* ------------------------------------------------------------------------------
* vddd_good.sp: logic-supply detector against the level shifters
* ------------------------------------------------------------------------------

.include ../spice/nw_bias.spice
.include ../spice/nw_vddd_good.spice
.include ../spice/nw_lshift.spice

.param vddl = 1.2

* ------------------------------------------------------------------------------
* Detector and the shifters that it parks
* ------------------------------------------------------------------------------

* VDDS is swept down in the DC run. In the transient it falls to 0 V in 10 us
* and comes back in 10 us, so that the order of the parking can be timed; it
* then falls to 0.4 V and rises again at 10 mV/us, slowly against the
* detector's sub-microsecond response, for the levels at which it parks and
* releases the shifters.
.param tdip  = 20u
.param tslow = 60u
.param rate  = 10k
.param tbot  = {tslow + (vddl - 0.4)/rate}
.param ttop  = {tbot + (vddl - 0.4)/rate}
VDDA vdda 0 {vdd}
VDDS vdds 0 dc {vddl} pwl(0 {vddl} {tdip} {vddl} {tdip+10u} 0 {tdip+20u} 0
+ {tdip+30u} {vddl} {tslow} {vddl} {tbot} 0.4 {ttop} {vddl})

* The bias's other outputs sink their currents from VDDA, as the drivers'
* reference diodes would; the detector's own VDDA is read in VGOOD.
XBIAS vdda 0 vdda vdda vdda 0 ibn_good nw_bias
VGOOD vdda_g vdda 0
XGOOD vdda_g vdds 0 ibn_good en_s en_s_n en_c en_c_n nw_vddd_good
Cw_ibn  ibn_good 0 30f  $ wire estimate, as in the analog top
Cw_ens  en_s     0 30f
Cw_ensn en_s_n   0 30f
Cw_enc  en_c     0 100f
Cw_encn en_c_n   0 100f

* The two strobe shifters, parked by the detector, with 1 pF on each output.
XSA vdda vdds 0 vdds sa sab en_s en_s_n nw_lshift
XSB vdda vdds 0 0    sb sbb en_s en_s_n nw_lshift
Csa  sa  0 1p
Csab sab 0 1p
Csb  sb  0 1p
Csbb sbb 0 1p

* ------------------------------------------------------------------------------
* Code shifters left enabled: where each one loses its state
* ------------------------------------------------------------------------------

* Nine hold a high input and nine a low one, each with its own mismatch, and
* their enables held on, so that each shows where a shifter that nothing
* parks would let its output go.
XH0 vdda vdds 0 vdds h0 hb0 vdda 0 nw_lshift
XH1 vdda vdds 0 vdds h1 hb1 vdda 0 nw_lshift
XH2 vdda vdds 0 vdds h2 hb2 vdda 0 nw_lshift
XH3 vdda vdds 0 vdds h3 hb3 vdda 0 nw_lshift
XH4 vdda vdds 0 vdds h4 hb4 vdda 0 nw_lshift
XH5 vdda vdds 0 vdds h5 hb5 vdda 0 nw_lshift
XH6 vdda vdds 0 vdds h6 hb6 vdda 0 nw_lshift
XH7 vdda vdds 0 vdds h7 hb7 vdda 0 nw_lshift
XH8 vdda vdds 0 vdds h8 hb8 vdda 0 nw_lshift
XL0 vdda vdds 0 0    l0 lb0 vdda 0 nw_lshift
XL1 vdda vdds 0 0    l1 lb1 vdda 0 nw_lshift
XL2 vdda vdds 0 0    l2 lb2 vdda 0 nw_lshift
XL3 vdda vdds 0 0    l3 lb3 vdda 0 nw_lshift
XL4 vdda vdds 0 0    l4 lb4 vdda 0 nw_lshift
XL5 vdda vdds 0 0    l5 lb5 vdda 0 nw_lshift
XL6 vdda vdds 0 0    l6 lb6 vdda 0 nw_lshift
XL7 vdda vdds 0 0    l7 lb7 vdda 0 nw_lshift
XL8 vdda vdds 0 0    l8 lb8 vdda 0 nw_lshift

* ------------------------------------------------------------------------------
* One enabled shifter on its own supplies: delay, static current and the
* lowest VDDD at which it still flips
* ------------------------------------------------------------------------------

* VDDT steps down from the corner's VDDD in 20 mV steps of 4 us; at each step
* IN rises 1 us in and falls 3 us in.
.param vstep = 20m
.param nstep = 30
.param tstep = 4u
.param edge  = 1n
VDDT vddt 0 pwl(0 {vddl}
+ {1*tstep}  {vddl}    {1*tstep+edge}  {vddl-1*vstep}   {2*tstep}  {vddl-1*vstep}
+ {2*tstep+edge}  {vddl-2*vstep}   {3*tstep}  {vddl-2*vstep}   {3*tstep+edge}  {vddl-3*vstep}
+ {4*tstep}  {vddl-3*vstep}   {4*tstep+edge}  {vddl-4*vstep}   {5*tstep}  {vddl-4*vstep}
+ {5*tstep+edge}  {vddl-5*vstep}   {6*tstep}  {vddl-5*vstep}   {6*tstep+edge}  {vddl-6*vstep}
+ {7*tstep}  {vddl-6*vstep}   {7*tstep+edge}  {vddl-7*vstep}   {8*tstep}  {vddl-7*vstep}
+ {8*tstep+edge}  {vddl-8*vstep}   {9*tstep}  {vddl-8*vstep}   {9*tstep+edge}  {vddl-9*vstep}
+ {10*tstep} {vddl-9*vstep}   {10*tstep+edge} {vddl-10*vstep}  {11*tstep} {vddl-10*vstep}
+ {11*tstep+edge} {vddl-11*vstep}  {12*tstep} {vddl-11*vstep}  {12*tstep+edge} {vddl-12*vstep}
+ {13*tstep} {vddl-12*vstep}  {13*tstep+edge} {vddl-13*vstep}  {14*tstep} {vddl-13*vstep}
+ {14*tstep+edge} {vddl-14*vstep}  {15*tstep} {vddl-14*vstep}  {15*tstep+edge} {vddl-15*vstep}
+ {16*tstep} {vddl-15*vstep}  {16*tstep+edge} {vddl-16*vstep}  {17*tstep} {vddl-16*vstep}
+ {17*tstep+edge} {vddl-17*vstep}  {18*tstep} {vddl-17*vstep}  {18*tstep+edge} {vddl-18*vstep}
+ {19*tstep} {vddl-18*vstep}  {19*tstep+edge} {vddl-19*vstep}  {20*tstep} {vddl-19*vstep}
+ {20*tstep+edge} {vddl-20*vstep}  {21*tstep} {vddl-20*vstep}  {21*tstep+edge} {vddl-21*vstep}
+ {22*tstep} {vddl-21*vstep}  {22*tstep+edge} {vddl-22*vstep}  {23*tstep} {vddl-22*vstep}
+ {23*tstep+edge} {vddl-23*vstep}  {24*tstep} {vddl-23*vstep}  {24*tstep+edge} {vddl-24*vstep}
+ {25*tstep} {vddl-24*vstep}  {25*tstep+edge} {vddl-25*vstep}  {26*tstep} {vddl-25*vstep}
+ {26*tstep+edge} {vddl-26*vstep}  {27*tstep} {vddl-26*vstep}  {27*tstep+edge} {vddl-27*vstep}
+ {28*tstep} {vddl-27*vstep}  {28*tstep+edge} {vddl-28*vstep}  {29*tstep} {vddl-28*vstep}
+ {29*tstep+edge} {vddl-29*vstep}  {30*tstep} {vddl-29*vstep})
Vin in 0 pulse(0 1 {tstep/4} {edge} {edge} {tstep/2} {tstep})
* IN swings to the stepped supply, as a VDDD buffer's output would.
Bin int 0 v = v(in)*v(vddt)
VSHA vdda_t vdda 0
XT vdda_t vddt 0 int out outb vdda 0 nw_lshift
Cout  out  0 1p
Coutb outb 0 1p

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.csparam v_logic = {vddl}
.csparam v_step  = {vstep}
.csparam n_step  = {nstep}
.csparam t_step  = {tstep}
.csparam t_dip   = {tdip}
.csparam t_slow  = {tslow}
.csparam t_top   = {ttop}

.control
set num_threads=1
let v_half = 0

* ---------------------------------------------------------------- static
op
let v_half = v(vdda)/2
let v_lhalf = v_logic/2
let i_good_on_ua = -i(vgood)*1e6
* Each analysis opens a new plot, so figures are carried across in variables.
set v_half_s = "$&v_half"
set i_good_on_s = "$&i_good_on_ua"

* The timed shifter with IN low and then high, at the corner's VDDD: the
* static current from its own VDDA and VDDD.
dc vin 0 1 1
let v_half = $v_half_s
let ia = -i(vsha)
let id = -i(vddt)
let shifter_vdda_pa = max(ia[0], ia[1])*1e12
let shifter_vddd_pa = max(id[0], id[1])*1e12
if v(out)[0] > v_half | v(out)[1] < v_half
  echo "Error: the timed shifter does not follow IN at the corner's VDDD"
end
set shifter_vdda_s = "$&shifter_vdda_pa"
set shifter_vddd_s = "$&shifter_vddd_pa"

* ---------------------------------------------------------------- falling
* From the corner's VDDD down to 0 V: where the detector parks the strobe
* shifters and the code shifters, and where each enabled shifter lets go.
dc vdds $&v_logic 0 -2m
let v_half = $v_half_s
let trip_fall = -1
let trip_code_fall = -1
meas dc trip_fall when v(en_s)=$&v_half fall=1
meas dc trip_code_fall when v(en_c)=$&v_half fall=1
if trip_fall < 0 | trip_code_fall < 0
  echo "Error: the detector did not park the shifters as VDDD fell to 0 V"
end
* parked: the strobe shifters' true outputs low and their complements high
let sa_parked = -1
let sab_parked = -1
let sb_parked = -1
let sbb_parked = -1
meas dc sa_parked find v(sa) at=0
meas dc sab_parked find v(sab) at=0
meas dc sb_parked find v(sb) at=0
meas dc sbb_parked find v(sbb) at=0
if sa_parked < 0 | sa_parked > v_half | sb_parked < 0 | sb_parked > v_half
  echo "Error: a strobe shifter's output is not low with VDDD at 0 V"
end
if sab_parked < v_half | sbb_parked < v_half
  echo "Error: a strobe shifter's complement is not high with VDDD at 0 V"
end
let i_good_parked = 1
meas dc i_good_parked find i(vgood) at=0
if i_good_parked > 0
  echo "Error: the detector current was not read with VDDD at 0 V"
end
let i_good_off_ua = -i_good_parked*1e6

* An enabled shifter holds its state while its true output stays on its
* side of VDDA/2. The level at which one lets go is the highest VDDD at
* which its output is on the wrong side; one that never lets go is taken at
* 0 V, the sweep's end, which holds then.
let loss_v = 0
let sweep = v(vdds)
let nsw = length(sweep)
let wrong = (v(h0) lt v_half) + (v(h1) lt v_half) + (v(h2) lt v_half)
let wrong = wrong + (v(h3) lt v_half) + (v(h4) lt v_half) + (v(h5) lt v_half)
let wrong = wrong + (v(h6) lt v_half) + (v(h7) lt v_half) + (v(h8) lt v_half)
let wrong = wrong + (v(l0) gt v_half) + (v(l1) gt v_half) + (v(l2) gt v_half)
let wrong = wrong + (v(l3) gt v_half) + (v(l4) gt v_half) + (v(l5) gt v_half)
let wrong = wrong + (v(l6) gt v_half) + (v(l7) gt v_half) + (v(l8) gt v_half)
let wrong = wrong + (v(hb0) gt v_half) + (v(hb1) gt v_half) + (v(hb2) gt v_half)
let wrong = wrong + (v(hb3) gt v_half) + (v(hb4) gt v_half) + (v(hb5) gt v_half)
let wrong = wrong + (v(hb6) gt v_half) + (v(hb7) gt v_half) + (v(hb8) gt v_half)
let wrong = wrong + (v(lb0) lt v_half) + (v(lb1) lt v_half) + (v(lb2) lt v_half)
let wrong = wrong + (v(lb3) lt v_half) + (v(lb4) lt v_half) + (v(lb5) lt v_half)
let wrong = wrong + (v(lb6) lt v_half) + (v(lb7) lt v_half) + (v(lb8) lt v_half)
if wrong[0] > 0
  echo "Error: an enabled shifter is not in its state at the corner's VDDD"
end
let k = 0
while k < nsw
  if wrong[k] > 0
    if sweep[k] > loss_v
      let loss_v = sweep[k]
    end
  end
  let k = k + 1
end

set trip_fall_s = "$&trip_fall"
set trip_code_fall_s = "$&trip_code_fall"
set loss_s = "$&loss_v"
set i_good_off_s = "$&i_good_off_ua"

* ---------------------------------------------------------------- transient
* The bias must be running from the operating point on: a DC sweep that
* starts with VDDD at 0 V may find it off, and a detector with no bias trips
* low, so the levels of release are read here and not in a rising sweep.
tran 2n $&t_top 0 50n
let v_half = $v_half_s
let v_lhalf = v_logic/2
let trip_fall = $trip_fall_s
let trip_code_fall = $trip_code_fall_s
let loss_v = $loss_s
let i_good_off_ua = $i_good_off_s
let i_good_on_ua = $i_good_on_s
let shifter_vdda_pa = $shifter_vdda_s
let shifter_vddd_pa = $shifter_vddd_s

* ---------------------------------------------------------------- levels
let trip_slow_fall = -1
let trip_rise = -1
let trip_code_rise = -1
meas tran trip_slow_fall find v(vdds) when v(en_s)=$&v_half fall=2
meas tran trip_rise find v(vdds) when v(en_s)=$&v_half rise=2
meas tran trip_code_rise find v(vdds) when v(en_c)=$&v_half rise=2
if trip_slow_fall < 0 | trip_rise < 0 | trip_code_rise < 0
  echo "Error: the detector did not park and release the shifters on the slow ramp"
end
let hysteresis_mv = (trip_rise - trip_fall)*1e3
let margin_mv = (trip_fall - loss_v)*1e3
let headroom_mv = (1.08 - trip_rise)*1e3
echo "trip_fall_v = $&trip_fall"
echo "trip_rise_v = $&trip_rise"
echo "trip_code_fall_v = $&trip_code_fall"
echo "trip_code_rise_v = $&trip_code_rise"
echo "hysteresis_mv = $&hysteresis_mv"
echo "loss_v = $&loss_v"
echo "margin_mv = $&margin_mv"
echo "headroom_mv = $&headroom_mv"
echo "detector_parked_ua = $&i_good_off_ua"
echo "detector_current_ua = $&i_good_on_ua"
echo "shifter_vdda_pa = $&shifter_vdda_pa"
echo "shifter_vddd_pa = $&shifter_vddd_pa"

* ---------------------------------------------------------------- order
* the order of parking in a 10 us fall, and of the release
let t_dip_end = t_dip + 30u
let t_s_park = -1
let t_c_park = -1
let t_s_free = -1
let t_c_free = -1
meas tran t_s_park when v(en_s)=$&v_half fall=1
meas tran t_c_park when v(en_c)=$&v_half fall=1
meas tran t_s_free when v(en_s)=$&v_half rise=1
meas tran t_c_free when v(en_c)=$&v_half rise=1
if t_s_park < 0 | t_c_park < 0 | t_s_free < 0 | t_c_free < 0
  echo "Error: the detector did not park and release the shifters in the dip"
end
let code_after_strobe_us = (t_c_park - t_s_park)*1e6
let release_skew_ns = (t_c_free - t_s_free)*1e9
echo "code_after_strobe_us = $&code_after_strobe_us"
echo "release_skew_ns = $&release_skew_ns"

* delays of the enabled shifter at the corner's VDDD, input to outputs
let t_in1 = t_step/4
let t_in2 = 3*t_step/4
let d_rise = -1
let d_fall = -1
let db_fall = -1
let db_rise = -1
meas tran d_rise trig v(int) val=$&v_lhalf rise=1 targ v(out) val=$&v_half rise=1
meas tran d_fall trig v(int) val=$&v_lhalf fall=1 targ v(out) val=$&v_half fall=1
meas tran db_fall trig v(int) val=$&v_lhalf rise=1 targ v(outb) val=$&v_half fall=1
meas tran db_rise trig v(int) val=$&v_lhalf fall=1 targ v(outb) val=$&v_half rise=1
if d_rise < 0 | d_fall < 0 | db_fall < 0 | db_rise < 0
  echo "Error: a delay of the shifter was not read"
end
let delay_max_ns = max(max(d_rise, d_fall), max(db_fall, db_rise))*1e9
echo "delay_max_ns = $&delay_max_ns"

* The lowest step at which the output follows both edges of IN.
let flips = 1
let flip_min_v = -1
let k = 0
while k < n_step
  let t_up = k*t_step + t_step/2
  let t_dn = k*t_step + t_step - 0.2u
  let v_up = 0
  let v_dn = 0
  meas tran v_up find v(out) at=$&t_up
  meas tran v_dn find v(out) at=$&t_dn
  if flips > 0
    if v_up > v_half & v_dn < v_half
      let flip_min_v = v_logic - k*v_step
    else
      let flips = 0
    end
  end
  let k = k + 1
end
if flip_min_v < 0
  echo "Error: the shifter did not flip at the corner's VDDD"
end
let follow_margin_mv = (trip_fall - flip_min_v)*1e3
echo "flip_min_v = $&flip_min_v"
echo "follow_margin_mv = $&follow_margin_mv"
.endc
