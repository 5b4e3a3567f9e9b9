* ------------------------------------------------------------------------------
* nw_ladder.spice: 9-bit R-2R ladder with switches
* ------------------------------------------------------------------------------

.subckt nw_ladder VREFH VREFL VSS VDDA
+ BB8 BB7 BB6 BB5 BB4 BB3 BB2 BB1 BB0
+ VDAC

* -------------------------------------------------------------- resistor array

* Every unit is w=3.5u, 945 um^2 or more, so its mismatch sigma is 0.05 %. The end
* dummies have both terminals on VSS, so they carry no current.

* dummies, left end
XRdummy1  VSS      VSS      VSS rppd w=3.5u l=270u b=0 $ dummy
XRdummy2  VSS      VSS      VSS rppd w=3.5u l=270u b=0 $ dummy

* legs, 2R each
XRleg8a   VDAC     mid8     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg8b   mid8     leg8     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg7a   tap7     mid7     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg7b   mid7     leg7     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg6a   tap6     mid6     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg6b   mid6     leg6     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg5a   tap5     mid5     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg5b   mid5     leg5     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg4a   tap4     mid4     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg4b   mid4     leg4     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg3a   tap3     mid3     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg3b   mid3     leg3     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg2a   tap2     mid2     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg2b   mid2     leg2     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg1a   tap1     mid1     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg1b   mid1     leg1     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg0a   tap0     mid0     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRleg0b   mid0     leg0     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRterma   tap0     midterm  VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRtermb   midterm  legterm  VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm

* series
XRseries7 VDAC     tap7     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRseries6 tap7     tap6     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRseries5 tap6     tap5     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRseries4 tap5     tap4     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm
XRseries3 tap4     tap3     VSS rppd w=3.5u l=280.8u b=0 $ R plus half the bit 4 switch
XRseries2 tap3     tap2     VSS rppd w=3.5u l=280.8u b=0 $ R plus half the bit 4 switch
XRseries1 tap2     tap1     VSS rppd w=3.5u l=280.8u b=0 $ R plus half the bit 4 switch
XRseries0 tap1     tap0     VSS rppd w=3.5u l=280.8u b=0 $ R plus half the bit 4 switch

* dummies, right end
XRdummy3  VSS      VSS      VSS rppd w=3.5u l=270u b=0 $ dummy
XRdummy4  VSS      VSS      VSS rppd w=3.5u l=270u b=0 $ dummy

* -------------------------------------------------------------------- switches

* From the MSB down to bit 4 the switch resistance doubles at each bit. A tap then
* sees toward the LSB exactly the resistance of its own leg, so the weights stay
* binary whatever the switch resistance is. Below bit 4 the switches stay at the bit
* 4 size, because a wider spread would drop tenths of a volt across the LSB switches
* and make them nonlinear. The terminator gets the same switch, and the series units
* between tap0 and tap4 are raised by half a switch resistance, which restores the
* same condition there.
*
* A switch unit is an NMOS w=2.35u l=2u and a PMOS w=10u l=1u, each 3.2 kOhm at
* typical, sized from on-resistance sweeps because the gm/ID table does not reach
* triode. Bit k from bit 4 up has 2^(k-3) unit fingers. Junction areas assume 0.5 um
* of diffusion beside the total width.

* bit 8
XMN8    leg8    BB8   VREFL VSS   sg13_hv_nmos w=75.2u l=2u ng=32 ad=37.6p as=37.6p pd=151.4u ps=151.4u $ 99 Ohm, MSB
XMP8    leg8    BB8   VREFH VREFH sg13_hv_pmos w=320u l=1u ng=32 ad=160p as=160p pd=641u ps=641u $ 97 Ohm, MSB; L 1u flat over corners

* bit 7
XMN7    leg7    BB7   VREFL VSS   sg13_hv_nmos w=37.6u l=2u ng=16 ad=18.8p as=18.8p pd=76.2u ps=76.2u $ 16 units
XMP7    leg7    BB7   VREFH VREFH sg13_hv_pmos w=160u l=1u ng=16 ad=80p as=80p pd=321u ps=321u $ 16 units

* bit 6
XMN6    leg6    BB6   VREFL VSS   sg13_hv_nmos w=18.8u l=2u ng=8  ad=9.4p as=9.4p pd=38.6u ps=38.6u $ 8 units
XMP6    leg6    BB6   VREFH VREFH sg13_hv_pmos w=80u l=1u ng=8  ad=40p as=40p pd=161u ps=161u $ 8 units

* bit 5
XMN5    leg5    BB5   VREFL VSS   sg13_hv_nmos w=9.4u l=2u ng=4  ad=4.7p as=4.7p pd=19.8u ps=19.8u $ 4 units
XMP5    leg5    BB5   VREFH VREFH sg13_hv_pmos w=40u l=1u ng=4  ad=20p as=20p pd=81u ps=81u $ 4 units

* bit 4
XMN4    leg4    BB4   VREFL VSS   sg13_hv_nmos w=4.7u l=2u ng=2  ad=2.35p as=2.35p pd=10.4u ps=10.4u $ 2 units, 1.59 kOhm; L 2u tracks the PMOS
XMP4    leg4    BB4   VREFH VREFH sg13_hv_pmos w=20u l=1u ng=2  ad=10p as=10p pd=41u ps=41u $ 2 units, 1.59 kOhm

* bit 3
XMN3    leg3    BB3   VREFL VSS   sg13_hv_nmos w=4.7u l=2u ng=2  ad=2.35p as=2.35p pd=10.4u ps=10.4u $ bit 4 size
XMP3    leg3    BB3   VREFH VREFH sg13_hv_pmos w=20u l=1u ng=2  ad=10p as=10p pd=41u ps=41u $ bit 4 size

* bit 2
XMN2    leg2    BB2   VREFL VSS   sg13_hv_nmos w=4.7u l=2u ng=2  ad=2.35p as=2.35p pd=10.4u ps=10.4u $ bit 4 size
XMP2    leg2    BB2   VREFH VREFH sg13_hv_pmos w=20u l=1u ng=2  ad=10p as=10p pd=41u ps=41u $ bit 4 size

* bit 1
XMN1    leg1    BB1   VREFL VSS   sg13_hv_nmos w=4.7u l=2u ng=2  ad=2.35p as=2.35p pd=10.4u ps=10.4u $ bit 4 size
XMP1    leg1    BB1   VREFH VREFH sg13_hv_pmos w=20u l=1u ng=2  ad=10p as=10p pd=41u ps=41u $ bit 4 size

* bit 0
XMN0    leg0    BB0   VREFL VSS   sg13_hv_nmos w=4.7u l=2u ng=2  ad=2.35p as=2.35p pd=10.4u ps=10.4u $ bit 4 size
XMP0    leg0    BB0   VREFH VREFH sg13_hv_pmos w=20u l=1u ng=2  ad=10p as=10p pd=41u ps=41u $ bit 4 size

* terminator, held on
XMNterm legterm VDDA  VREFL VSS   sg13_hv_nmos w=4.7u l=2u ng=2  ad=2.35p as=2.35p pd=10.4u ps=10.4u $ bit 4 size

.ends nw_ladder
