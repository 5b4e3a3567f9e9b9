* ------------------------------------------------------------------------------
* nw_vddd_good.spice: logic-supply detector that parks the level shifters
* ------------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion on each side of every gate.

.subckt nw_vddd_good VDDA VDDD VSS IBN EN_STROBE EN_STROBE_N EN_CODE EN_CODE_N

* ------------------------------------------------------------ load
* Most of the load is a share of the bias, which does not move with VDDA, so
* the trip level does not either. XMA alone holds the parked state while the
* bias is still starting and VDDD is missing: it is the one path that needs
* no bias, and one device with no inner node.
XMB  IBN  IBN  VDDA VDDA sg13_hv_pmos w=2u    l=10u  ng=1 ad=1p    as=1p    pd=5u   ps=5u   $ reference diode for a quarter of the bias unit
XML  low  IBN  VDDA VDDA sg13_hv_pmos w=4u    l=10u  ng=1 ad=2p    as=2p    pd=9u   ps=9u   $ 2x XMB: 0.5 uA at tt
XMA  low  VSS  VDDA VDDA sg13_hv_pmos w=0.15u l=100u ng=1 ad=0.15p as=0.15p pd=2.3u ps=2.3u $ minimum width, L 100u: about 0.18 uA with no bias

* While parked, XMY adds a quarter of XML: the hysteresis.
XMY  hys  IBN  VDDA VDDA sg13_hv_pmos w=1u    l=10u  ng=1 ad=0.5p  as=0.5p  pd=3u   ps=3u   $ a quarter of XML: 0.12 uA
XMYS low  good hys  VDDA sg13_hv_pmos w=0.5u  l=0.5u ng=1 ad=0.25p as=0.25p pd=2u   ps=2u   $ switch of XMY, on while parked

* ------------------------------------------------------------ sense
* In strong inversion near its zero-temperature-coefficient point the sense
* device trips within about 0.1 V at every corner, between the level at which
* the shifters stop following their inputs and the bottom of VDDD's range.
XMS  low  VDDD VSS  VSS  sg13_hv_nmos w=1.3u  l=10u  ng=1 ad=0.65p as=0.65p pd=3.6u ps=3.6u $ W/L 0.13: trips near 0.92 V at tt

XM1  good low  VSS  VSS  sg13_hv_nmos w=0.5u  l=1u   ng=1 ad=0.25p as=0.25p pd=2u   ps=2u   $ L 1u: limits the current of a slow edge
XM2  good low  VDDA VDDA sg13_hv_pmos w=0.5u  l=1u   ng=1 ad=0.25p as=0.25p pd=2u   ps=2u   $ matches XM1

* ------------------------------------------------------------ strobe shifters, at once
XM3  EN_STROBE_N good        VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ two shifters and 50 fF in a few ns
XM4  EN_STROBE_N good        VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 ad=1p   as=1p   pd=5u ps=5u $ 2x XM3
XM5  EN_STROBE   EN_STROBE_N VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ matches XM3
XM6  EN_STROBE   EN_STROBE_N VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 ad=1p   as=1p   pd=5u ps=5u $ matches XM4

* ------------------------------------------------------------ code shifters, later
* The code shifters are parked about 0.5 us after the strobe shifters, so
* that both hold switches are open before DAC_OUT starts to move; on the way
* back both are released together.
XM7  late        good        VSS  VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u ps=3u $ fast release
XM8  late        good        VDDA VDDA sg13_hv_pmos w=0.5u l=40u  ng=1 ad=0.25p as=0.25p pd=2u ps=2u $ L 40u: about 1 uA into XC1
XC1  late        VSS         cap_cmim w=14u l=14u                                                     $ 0.3 pF: 0.5 us to mid-rail
XM9  EN_CODE     late        VSS  VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u ps=3u $ nine shifters and 150 fF in under 20 ns
XM10 EN_CODE     late        VDDA VDDA sg13_hv_pmos w=2u   l=0.5u ng=1 ad=1p    as=1p    pd=5u ps=5u $ 2x XM9
XM11 EN_CODE_N   EN_CODE     VSS  VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u ps=3u $ matches XM9
XM12 EN_CODE_N   EN_CODE     VDDA VDDA sg13_hv_pmos w=2u   l=0.5u ng=1 ad=1p    as=1p    pd=5u ps=5u $ matches XM10

.ends nw_vddd_good
