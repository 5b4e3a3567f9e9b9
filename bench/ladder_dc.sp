ladder_dc: R-2R ladder alone, endpoint INL and DNL over all codes
* ------------------------------------------------------------------------------
* ladder_dc.sp: R-2R ladder alone, INL and DNL
* ------------------------------------------------------------------------------

.param vdd = 3.3

.include ../spice/nw_ladder.spice

* The compact wired netlist that the whole-circuit benches take for the drawn
* ladder and a renamed copy of the schematic, both built by make compact, run
* beside the ladder (Magic's extraction in the ladder's configuration), each on
* its own references, so that all three come from this run at this corner.
.include $ROOT/build/layout/nw_ladder_compact_check.spice
.include $ROOT/build/layout/nw_ladder_schematic_check.spice

* --------------------------------------------------------------------- sources

Vvdda     vdda      0         {vdd}
Vrefh     refh_src  0         1.4
Rrefh     refh_src  vrefh     1
Vrefl     refl_src  0         0.4
Rrefl     refl_src  vrefl     1

* bit lines, code 0
Vbb8      bb8       0         {vdd}
Vbb7      bb7       0         {vdd}
Vbb6      bb6       0         {vdd}
Vbb5      bb5       0         {vdd}
Vbb4      bb4       0         {vdd}
Vbb3      bb3       0         {vdd}
Vbb2      bb2       0         {vdd}
Vbb1      bb1       0         {vdd}
Vbb0      bb0       0         {vdd}

* ---------------------------------------------------------------------- ladder

Xladder   vrefh vrefl 0 vdda
+ bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ vdac nw_ladder

* main driver input gate
Cdriver   vdac      0         2p

* compact netlist beside it
Vrefhc    refhc_src 0         1.4
Rrefhc    refhc_src vrefhc    1
Vreflc    reflc_src 0         0.4
Rreflc    reflc_src vreflc    1
Xcompact  vrefhc vreflc 0 vdda
+ bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ vdacc nw_ladder_compact
Cdriverc  vdacc     0         2p

* schematic beside it
Vrefhs    refhs_src 0         1.4
Rrefhs    refhs_src vrefhs    1
Vrefls    refls_src 0         0.4
Rrefls    refls_src vrefls    1
Xschem    vrefhs vrefls 0 vdda
+ bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ vdacs nw_ladder_schematic
Cdrivers  vdacs     0         2p

* ------------------------------------------------------------------ code sweep

* Each code is set by alter on the bit sources and solved by op, all in one parse,
* because reset would reload the kit for every code. Code 0 runs again at the end,
* and its agreement with the first run shows that no state carried over.

.control
set num_threads=1
save vdac vdacc vdacs

let supply  = @vvdda[dc]
let failed  = 0
setplot const
let vdac_code = vector(513)
let vdacc_code = vector(513)
let vdacs_code = vector(513)

let step = 0
while step < 513
  let code = step % 512

  let bit = 0
  while bit < 9
    let level = floor(code / 2^bit) % 2
    let low   = (1 - level) * supply
    alter vbb$&bit dc = $&low
    let bit = bit + 1
  end

  op
  strcmp same $curplot const
  if $same = 0
    let failed = 1
    break
  end
  let const.vdac_code[step] = v(vdac)
  let const.vdacc_code[step] = v(vdacc)
  let const.vdacs_code[step] = v(vdacs)
  destroy $curplot
  setplot const
  let step = step + 1
end

* endpoint fit
let lsb_ideal = 1.0 / 512
let lsb  = (vdac_code[511] - vdac_code[0]) / 511
let inl  = (vdac_code[0,511] - vdac_code[0]) / lsb - vector(512)
let dnl  = (vdac_code[1,511] - vdac_code[0,510]) / lsb - 1

let inl_lsb         = vecmax(abs(inl))
let dnl_lsb         = vecmax(abs(dnl))
let offset_mv       = (vdac_code[0] - 0.4) * 1e3
let gain_err_lsb    = (vdac_code[511] - vdac_code[0]) / lsb_ideal - 511
let code0_repeat_uv = (vdac_code[512] - vdac_code[0]) * 1e6

* the compact netlist against the ladder, code by code
let lsbc  = (vdacc_code[511] - vdacc_code[0]) / 511
let inlc  = (vdacc_code[0,511] - vdacc_code[0]) / lsbc - vector(512)
let compact_inl_lsb = vecmax(abs(inlc))
let compact_err_lsb = vecmax(abs(inlc - inl))

* the schematic, and what the compact recovers of the wires' effect
let lsbs  = (vdacs_code[511] - vdacs_code[0]) / 511
let inls  = (vdacs_code[0,511] - vdacs_code[0]) / lsbs - vector(512)
let schematic_inl_lsb = vecmax(abs(inls))
let wire_shift_lsb    = vecmax(abs(inl - inls))

* The figures are withheld when a code fails to solve or code 0 does not repeat to
* within 1 uV, so the row fails rather than passing on stale values.
if failed = 1
  echo "error: operating point failed at code $&code"
else
  print code0_repeat_uv
  if abs(code0_repeat_uv) > 1
    echo "error: code 0 does not repeat"
  else
    print inl_lsb dnl_lsb offset_mv gain_err_lsb
    print schematic_inl_lsb wire_shift_lsb compact_inl_lsb compact_err_lsb
    * The ratio needs wires to judge: with the schematic in the ladder's place
    * (--schematic) there is none, and the figure is withheld.
    if wire_shift_lsb < 1e-4
      echo "Error: the ladder does not differ from its schematic; no compact_ratio"
    else
      let compact_ratio = compact_err_lsb / wire_shift_lsb
      print compact_ratio
    end
  end
end
.endc

.end
