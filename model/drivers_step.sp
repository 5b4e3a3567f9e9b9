drivers_step: step responses of the main driver and the hold driver
* ------------------------------------------------------------------------------
* drivers_step.sp: step responses of the drivers for the model's time
* ------------------------------------------------------------------------------

* blocks.spice holds the corner's models and the blocks, and is written into
* the run folder by model/model_bench.py.
.include blocks.spice

Vvdda  vdda 0 {vdd}

* One input waveform for every driver: a 16-LSB step up from mid-scale at
* 10 us and back down at 300 us, then the full range, down to 0.4 V at
* 600 us, up to 1.4 V at 900 us and down again at 1200 us, each with a 2 ns
* edge.
.param mid = 0.9
.param small = {1.0/32}
Vstep  in 0 pwl(0 {mid} 10u {mid} 10.002u {mid+small} 300u {mid+small} 300.002u {mid}
+ 600u {mid} 600.002u 0.4 900u 0.4 900.002u 1.4 1200u 1.4 1200.002u 0.4)

* ------------------------------------------------------------------------------
* Main driver, loaded as in the analog top in track mode
* ------------------------------------------------------------------------------

* The ladder's 20 kOhm ahead of INP, both hold channels closed on DAC_OUT with
* the top's wire loads, each hold node on its hold driver and each output on
* the electrode model and 30 nF of line, as bench/settle.sp runs it. The
* response is read at HOLD_A, the input of the hold driver. Vim reads the
* main driver's output current.
Rladder in in_m 20k
XBIAS  vdda 0 ibn_main ibn_ha ibn_hb 0 nw_bias
XMAIN  vdda 0 ibn_main in_m drv_m drv_m nw_main_drv
Vim    drv_m dac_out 0
XHOLDA vdda 0 dac_out vdda 0 hold_a nw_hold
XHOLDB vdda 0 dac_out vdda 0 hold_b nw_hold
XDRVA  vdda 0 ibn_ha hold_a we_a we_a nw_hold_drv
XDRVB  vdda 0 ibn_hb hold_b we_b we_b nw_hold_drv

Cw_dac  dac_out  0 150f
Cw_ibn1 ibn_main 0 50f
Cw_ibn2 ibn_ha   0 80f
Cw_ibn3 ibn_hb   0 80f
Cw_hola hold_a   0 30f
Cw_holb hold_b   0 30f

Rela   we_a ela 1k
Cela   ela  0   2n
Cla    we_a 0   30n
Relb   we_b elb 1k
Celb   elb  0   2n
Clb    we_b 0   30n

* ------------------------------------------------------------------------------
* Hold drivers on the input waveform itself
* ------------------------------------------------------------------------------

* One into the electrode model and 30 nF of line, whose output current Vih
* reads (the limit); one into 500 pF, whose slope is the driver's own slew.
* Each has a bias block of its own, loaded as in the top.
XBIAS2 vdda 0 ibn_main2 ibn_h2 ibn_l2 0 nw_bias
XMAIN2 vdda 0 ibn_main2 in out_d out_d nw_main_drv
XDRVH  vdda 0 ibn_h2 in drv_h drv_h nw_hold_drv
Vih    drv_h we_h 0
XDRVL  vdda 0 ibn_l2 in we_l we_l nw_hold_drv

Relh   we_h elh 1k
Celh   elh  0   2n
Clh    we_h 0   30n
Rell   we_l ell 1k
Cell   ell  0   2n
Cll    we_l 0   500p

.nodeset v(dac_out)={mid} v(hold_a)={mid} v(hold_b)={mid} v(we_a)={mid} v(we_b)={mid}
+ v(we_h)={mid} v(we_l)={mid} v(out_d)={mid}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Points every 0.1 us, so that the slopes and the fit read an even record.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 1.5m 0 0.1u
linearize v(in) v(hold_a) v(we_h) v(we_l) i(vim) i(vih)
let main_in  = v(in)
let main_out = v(hold_a)
let hold_in  = v(in)
let hold_out = v(we_h)
let light_out = v(we_l)
let main_i   = i(vim)
let hold_i   = i(vih)
wrdata drivers_step.txt main_in main_out hold_in hold_out light_out main_i hold_i
.endc

.end
