drivers_noise: noise of the main driver at the hold node and of each hold driver
* ------------------------------------------------------------------------------
* drivers_noise.sp: driver noise spectra for the model
* ------------------------------------------------------------------------------

* blocks.spice holds the corner's models and the blocks, and is written into
* the run folder by scripts/model_bench.py.
.include blocks.spice

.param level = 0.9

* ------------------------------------------------------------------------------
* Drivers on one bias block
* ------------------------------------------------------------------------------

* The main driver feeds hold channel A with its switch closed, so that the
* noise at HOLD_A is what the hold capacitor samples, kT/C included. Each
* hold driver has an input source of its own, so that its noise is its own
* and the bias block's.
Vvdda  vdda   0 {vdd}
Vmain  in_m   0 {level} ac 1
Vina   in_a   0 {level} ac 1
Vinb   in_b   0 {level} ac 1

XBIAS  vdda 0 ibn_main ibn_ha ibn_hb 0 vdda nw_bias
XMAIN  vdda 0 ibn_main in_m dac_out dac_out nw_main_drv
XHOLDA vdda 0 dac_out vdda 0 hold_a nw_hold
XDRVA  vdda 0 ibn_ha in_a we_a we_a nw_hold_drv
XDRVB  vdda 0 ibn_hb in_b we_b we_b nw_hold_drv

* electrode models and 30 nF of line
Rela   we_a ela 1k
Cela   ela  0   2n
Cla    we_a 0   30n
Relb   we_b elb 1k
Celb   elb  0   2n
Clb    we_b 0   30n

.nodeset v(dac_out)={level} v(hold_a)={level} v(we_a)={level} v(we_b)={level}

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

noise v(we_a) vina dec 10 0.1 1k 1
setplot noise5
let hold_a_spectrum = onoise_spectrum
wrdata noise_hold_a.txt hold_a_spectrum
setplot noise6
print all > noise_hold_a_contributors.txt

noise v(we_b) vinb dec 10 0.1 1k 1
setplot noise7
let hold_b_spectrum = onoise_spectrum
wrdata noise_hold_b.txt hold_b_spectrum
setplot noise8
print all > noise_hold_b_contributors.txt
.endc

.end
