pedestal: change of hold A's pedestal with code
* ------------------------------------------------------------------------------
* pedestal.sp: change of hold A's pedestal with code
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl  = 1.2
.param topen = 5u
.param tread = 25u

* ------------------------------------------------------------------------------
* Supplies, references and logic
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4

* The control loop sets each bit for the code in turn.
VD8 d8 0 0
VD7 d7 0 0
VD6 d6 0 0
VD5 d5 0 0
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0

* A's strobe falls at topen with a 2 ns edge into the fixture's kit buffer and
* on through its level shifter, as the sequencer's output would; B tracks.
VSA dsa 0 pwl(0 {vddl} {topen} {vddl} {topen+2n} 0)
VSB dsb 0 {vddl}

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* electrode models
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n

* ------------------------------------------------------------------------------
* One sample a code
* ------------------------------------------------------------------------------

* Each code starts from its own operating point, which is the fully tracked
* level, and A's switch opens at topen. The pedestal is the held level 20 us
* later less the tracked level just before the strobe. The 32 codes are
* round(k * 511 / 31), from 0 to 511.
.csparam t_open = {topen}
.csparam t_read = {tread}
.csparam v_logic = {vddl}

.control
set num_threads=1
save xf.xdut.hold_a
setplot const
let ncode = 32
let ped   = vector(ncode)
let trk   = vector(ncode)
let cds   = vector(ncode)
let bad   = 0
let k = 0
while k < ncode
  let code = floor(k * 511 / 31 + 0.5)
  let cds[k] = code
  * the nine bits of the code
  let rest = code
  let bit = 8
  while bit >= 0
    let weight = 2^bit
    let lv = 0
    if rest >= weight
      let lv = v_logic
      let rest = rest - weight
    end
    alter vd$&bit dc = $&lv
    let bit = bit - 1
  end
  tran 20n $&t_read 0 200n
  set runplot = $curplot
  strcmp same $curplot const
  if $same = 0
    let bad = 1
    break
  end
  let t1 = t_open - 1u
  let t2 = t_read - 1u
  meas tran tracked avg v(xf.xdut.hold_a) from=$&t1 to=$&t_open
  meas tran held    avg v(xf.xdut.hold_a) from=$&t2 to=$&t_read
  setplot const
  let trk[k] = {$runplot}.tracked
  let ped[k] = {$runplot}.held - {$runplot}.tracked
  destroy $runplot
  let k = k + 1
end

* The tracked level must follow the code: a run whose first and last tracked
* levels are not near 0.4 V and 1.4 V did not set the bits.
let ped_lsb = ped * 512
let pedestal_change_lsb = vecmax(ped_lsb) - vecmin(ped_lsb)
let pedestal_mean_lsb   = mean(ped_lsb)
* what is left of the pedestal about the line through its two ends: its share
* of the sampled INL (the straight part is a gain and offset error)
let ped_line = ped_lsb[0] + (ped_lsb[ncode-1] - ped_lsb[0]) * cds / 511
let pedestal_inl_lsb    = vecmax(abs(ped_lsb - ped_line))
let tracked_last_v      = trk[ncode-1]
let tracked_first_v     = trk[0]
if bad = 1
  echo "Error: the transient of code $&code did not run"
else
  if tracked_last_v < 1.3 or tracked_first_v > 0.5
    echo "Error: tracked levels $&tracked_first_v V and $&tracked_last_v V are not near codes 0 and 511"
  else
    echo "pedestal_change_lsb = $&pedestal_change_lsb"
    echo "pedestal_mean_lsb = $&pedestal_mean_lsb"
    echo "pedestal_inl_lsb = $&pedestal_inl_lsb"
    echo "tracked_last_v = $&tracked_last_v"
  end
end
.endc
