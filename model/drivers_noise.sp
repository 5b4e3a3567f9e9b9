drivers_noise: noise of the main driver at the hold node and of each hold driver
* ------------------------------------------------------------------------------
* drivers_noise.sp: driver noise spectra for the model
* ------------------------------------------------------------------------------

* blocks.spice holds the corner's models and the blocks, and is written into
* the run folder by model/model_bench.py.
.include blocks.spice

.param level = 0.9

* With B's switch open HOLD_B has no DC path, and the operating point fails
* without a 1 TOhm shunt on every node, as in the noise bench.
.option rshunt=1e12

Vvdda  vdda   0 {vdd}

* ------------------------------------------------------------------------------
* Main driver, loaded as in the analog top
* ------------------------------------------------------------------------------

* Both hold channels on DAC_OUT with the top's wire loads, A's switch closed
* and B's open as in operation, each hold node on its hold driver. The noise
* at HOLD_A is what the hold capacitor samples, kT/C included. The ladder
* drives INP from about 20 kOhm, whose noise goes with the main driver's.
Vmain  level_m 0 {level} ac 1
Rladder level_m in_m 20k

XBIAS  vdda 0 ibn_main ibn_ha ibn_hb 0 nw_bias
XMAIN  vdda 0 ibn_main in_m dac_out dac_out nw_main_drv
XHOLDA vdda 0 dac_out vdda 0    hold_a nw_hold
XHOLDB vdda 0 dac_out 0    vdda hold_b nw_hold
XDRVA  vdda 0 ibn_ha hold_a we_a we_a nw_hold_drv
XDRVB  vdda 0 ibn_hb hold_b we_b we_b nw_hold_drv

* wire estimates of the analog top
Cw_dac  dac_out  0 150f
Cw_ibn1 ibn_main 0 50f
Cw_ibn2 ibn_ha   0 80f
Cw_ibn3 ibn_hb   0 80f
Cw_hola hold_a   0 30f
Cw_holb hold_b   0 30f

* electrode models and 30 nF of line
Rela   we_a ela 1k
Cela   ela  0   2n
Cla    we_a 0   30n
Relb   we_b elb 1k
Celb   elb  0   2n
Clb    we_b 0   30n

* ------------------------------------------------------------------------------
* Hold drivers on inputs of their own
* ------------------------------------------------------------------------------

* A second bias block and main driver, so that each hold driver's noise is its
* own and its bias block's, and the bias block is loaded as in the top.
Vdummy in_d   0 {level}
Vina   in_a   0 {level} ac 1
Vinb   in_b   0 {level} ac 1

XBIAS2 vdda 0 ibn_main2 ibn_ha2 ibn_hb2 0 nw_bias
XMAIN2 vdda 0 ibn_main2 in_d out_d out_d nw_main_drv
XDRVA2 vdda 0 ibn_ha2 in_a out_a out_a nw_hold_drv
XDRVB2 vdda 0 ibn_hb2 in_b out_b out_b nw_hold_drv

Rela2  out_a ela2 1k
Cela2  ela2  0    2n
Cla2   out_a 0    30n
Relb2  out_b elb2 1k
Celb2  elb2  0    2n
Clb2   out_b 0    30n

.nodeset v(dac_out)={level} v(hold_a)={level} v(we_a)={level} v(we_b)={level}
+ v(out_d)={level} v(out_a)={level} v(out_b)={level}

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------

* Each output gets a spectrum from 0.1 Hz to 1 kHz, to which the flicker
* corner and white floor are fitted. HOLD_A also gets its total noise above
* 2048 Hz, half the rate of the model's noise sequences, which the hold
* capacitor's sample once a frame folds into the band.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

noise v(hold_a) vmain dec 10 0.1 1k 1
setplot noise1
let main_spectrum = onoise_spectrum
wrdata noise_main.txt main_spectrum
setplot noise2
print all > noise_main_contributors.txt

noise v(hold_a) vmain dec 10 2048 1g 1
setplot noise4
let main_wide_v = onoise_total
echo "main_wide_v = $&main_wide_v" > noise_main_wide.txt

noise v(out_a) vina dec 10 0.1 1k 1
setplot noise5
let hold_a_spectrum = onoise_spectrum
wrdata noise_hold_a.txt hold_a_spectrum
setplot noise6
print all > noise_hold_a_contributors.txt

noise v(out_b) vinb dec 10 0.1 1k 1
setplot noise7
let hold_b_spectrum = onoise_spectrum
wrdata noise_hold_b.txt hold_b_spectrum
setplot noise8
print all > noise_hold_b_contributors.txt
.endc

.end
