noise: output noise at WE_A, tracked and sampled
* ------------------------------------------------------------------------------
* noise.sp: output noise at WE_A, tracked and sampled
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl = 1.2
.param code = 256

* ------------------------------------------------------------------------------
* Supplies, references and a static code
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4 ac 1

VD8 d8  0 {vddl*floor(code/256)}
VD7 d7  0 {vddl*(floor(code/128) - 2*floor(code/256))}
VD6 d6  0 {vddl*(floor(code/64)  - 2*floor(code/128))}
VD5 d5  0 {vddl*(floor(code/32)  - 2*floor(code/64))}
VD4 d4  0 {vddl*(floor(code/16)  - 2*floor(code/32))}
VD3 d3  0 {vddl*(floor(code/8)   - 2*floor(code/16))}
VD2 d2  0 {vddl*(floor(code/4)   - 2*floor(code/8))}
VD1 d1  0 {vddl*(floor(code/2)   - 2*floor(code/4))}
VD0 d0  0 {vddl*(code            - 2*floor(code/2))}
VSA dsa 0 {vddl}
VSB dsb 0 {vddl}

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* starting guess at the code's level
.param level = {0.4 + code/512}
.nodeset v(dac_out)={level} v(we_a)={level} v(we_b)={level} v(xf.xdut.vdac)={level}
+ v(xf.xdut.hold_a)={level} v(xf.xdut.hold_b)={level}

* B holds the code's level in operation, refreshed every frame. With B's switch
* open HOLD_B has no DC path of its own, and the operating point would leave
* it where its leakage goes (4.5 mV at tt, code 0, on the drawn blocks), far
* from any level it holds. A noiseless 1 GOhm to the level stands for the
* refresh: 20 ms with the hold capacitor, and 0.05 % of HOLD_B's tiny
* difference from DAC_OUT while the switch is closed.
Rbrest xf.xdut.hold_b brest 1g noisy=0
Vbrest brest 0 {level}

* electrode models
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------

* The figure vn_uv is in track mode, with both switches held closed. In
* operation each hold capacitor takes a sample of DAC_OUT once a frame, so
* what HOLD_A carries above the 1024 Hz Nyquist frequency folds into the
* band. vn_sampled_uv estimates that from two more runs with A's switch
* closed and B's open, as in operation: the band at WE_A, and the full band
* at HOLD_A, which includes the input filter's kT/C noise on the hold
* capacitor.

.control
set num_threads=1
op
print v(we_a)
let level_track = v(we_a)
set level_track = "$&level_track"
noise v(we_a) vrefl dec 20 0.1 10 1
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"

* each contributor, for the check that none is negative and that the
* rppd units make noise
print all > noise_contributors.txt

* density at WE_A over a wide band, for the datasheet
noise v(we_a) vrefl dec 10 0.1 1meg 1
setplot noise3
wrdata noise_density.txt onoise_spectrum

* ------------------------------------------------------------------------------
* Sampled operation, an estimate
* ------------------------------------------------------------------------------

* With B's switch open HOLD_B rests at the level through Rbrest; the 1 TOhm
* shunts on every node keep the other open nodes defined. The noise above the Nyquist frequency is spread evenly
* over 0 Hz to 1024 Hz, and the share in 0.1 Hz to 10 Hz is added in power
* to the band at WE_A.
* The shunts alone move WE_A by about 100 uV on the drawn hold driver (tt,
* code 0), so the level that the open switch is judged against is taken with
* the shunts in and B's switch still closed.
option rshunt=1e12
op
let level_shunted = v(we_a)
set level_shunted = "$&level_shunted"
alter vsb dc=0
op
print v(we_a) v(xf.xdut.hold_b)
let level_moved_uv = abs(v(we_a) - $level_shunted)*1e6
echo "level_moved_uv = $&level_moved_uv"
if level_moved_uv > 100
  echo "Error: WE_A moved by $&level_moved_uv uV when B's switch opened, so the operating point is unsound"
end

noise v(we_a) vrefl dec 20 0.1 10 1
setplot noise6
print all > noise_contributors_band.txt
set band = "$&onoise_total"

noise v(xf.xdut.hold_a) vrefl dec 10 1024 1g 1
setplot noise8
print all > noise_contributors_wide.txt
let wide = onoise_total
let folded = wide*sqrt((10 - 0.1)/1024)
let vn_band_uv    = $band*1e6
let vn_wide_uv    = wide*1e6
let vn_folded_uv  = folded*1e6
let vn_sampled_uv = sqrt($band^2 + folded^2)*1e6
echo "vn_band_uv = $&vn_band_uv"
echo "vn_wide_uv = $&vn_wide_uv"
echo "vn_folded_uv = $&vn_folded_uv"
echo "vn_sampled_uv = $&vn_sampled_uv"
.endc
