* ------------------------------------------------------------------------------
* nw_bias.spice: beta-multiplier bias with start-up
* ------------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion on each side of every gate.

.subckt nw_bias VDDA VSS IBN_MAIN IBN_HA IBN_HB EN_N

* ------------------------------------------------------------ core
XM1  vbn      vbn    VSS  VSS  sg13_hv_nmos w=8u   l=10u  ng=1 ad=4p    as=4p    pd=17u ps=17u $ gm/ID 10 at L 10u: mirror accuracy
XM2  vbp      vbn    vsrc VSS  sg13_hv_nmos w=32u  l=10u  ng=4 ad=16p   as=16p   pd=65u ps=65u $ 4x XM1: sets delta VGS across XR1
XR1  vsrc     VSS    VSS  rppd w=1u l=336u b=0                                                 $ about 88 kOhm: 1 uA at tt
XM3  vbp      vbp    VDDA VDDA sg13_hv_pmos w=15u  l=10u  ng=1 ad=7.5p  as=7.5p  pd=31u ps=31u $ gm/ID 8 at L 10u: low gds
XM4  vbn      vbp    VDDA VDDA sg13_hv_pmos w=15u  l=10u  ng=1 ad=7.5p  as=7.5p  pd=31u ps=31u $ matches XM3

* ------------------------------------------------------------ outputs
XM5  IBN_MAIN vbn    VSS  VSS  sg13_hv_nmos w=8u   l=10u  ng=1 ad=4p    as=4p    pd=17u ps=17u $ 1:1 with XM1
XM6  IBN_HA   vbn    VSS  VSS  sg13_hv_nmos w=8u   l=10u  ng=1 ad=4p    as=4p    pd=17u ps=17u $ 1:1 with XM1
XM7  IBN_HB   vbn    VSS  VSS  sg13_hv_nmos w=8u   l=10u  ng=1 ad=4p    as=4p    pd=17u ps=17u $ 1:1 with XM1

* ------------------------------------------------------------ start-up
* The diode chain lifts vstart while vbn sits at VSS, and XM18 then pulls vbp
* down to kick the core. Once the core runs, XM17 holds vstart near VSS, so
* only the chain's 25 nA to 90 nA remain.
XM8  vtop     EN_N   VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ enable switch: chain off when disabled
XM9  vc1      vmid   vtop VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ first diode, four in series: L 80u limits current
XM10 vc2      vmid   vc1  VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ first diode
XM11 vc3      vmid   vc2  VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ first diode
XM12 vmid     vmid   vc3  VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ first diode
XM13 vc4      vstart vmid VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ second diode, four in series
XM14 vc5      vstart vc4  VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ second diode
XM15 vc6      vstart vc5  VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ second diode
XM16 vstart   vstart vc6  VDDA sg13_hv_pmos w=0.5u l=20u  ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ second diode
XM17 vstart   vbn    VSS  VSS  sg13_hv_nmos w=2u   l=2u   ng=1 ad=1p    as=1p    pd=5u  ps=5u  $ sinks about 1 uA once running: wins over the chain
XM18 vbp      vstart VSS  VSS  sg13_hv_nmos w=2u   l=1u   ng=1 ad=1p    as=1p    pd=5u  ps=5u  $ kick: pulls vbp down hard

* ------------------------------------------------------------ enable
XM19 en       EN_N   VDDA VDDA sg13_hv_pmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u  ps=3u  $ minimum inverter
XM20 en       EN_N   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ minimum inverter
XM21 vbn      EN_N   VSS  VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u  ps=3u  $ clamps the NMOS rail
XM22 vbp      en     VDDA VDDA sg13_hv_pmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u  ps=3u  $ clamps the PMOS rail
XM23 vstart   EN_N   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ holds the kick off

.ends nw_bias
