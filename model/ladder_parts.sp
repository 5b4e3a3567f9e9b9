ladder_parts: rppd units and ladder switches at their own terminal voltages
* ------------------------------------------------------------------------------
* ladder_parts.sp: rppd units and ladder switches alone
* ------------------------------------------------------------------------------

* blocks.spice holds the corner's models and the blocks, and is written into
* the run folder by model/model_bench.py.
.include blocks.spice

.param refh = 1.4
.param refl = 0.4
.param mid  = 0.9

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* Every device sees the swept voltage across it, from one sweep source. The
* VCVS here only sets terminal voltages in the test fixture; each device's
* current is read in its own 0 V source.
Vsweep    sweep     0         0
Vrefh     refh      0         {refh}
Vrefl     refl      0         {refl}
Vmid      mid       0         {mid}
Vgate     gate      0         {vdd}
Eh        refh_d    refh      sweep     0    1
El        refl_d    refl      sweep     0    1
Em        mid_d     mid       sweep     0    1

* ------------------------------------------------------------------------------
* Units, as drawn in the ladder
* ------------------------------------------------------------------------------

Vunit     mid_d     unit_a    0
XRunit    unit_a    mid       0         rppd w=3.5u l=270u   b=0 $ leg and upper series unit
Vlong     mid_d     long_a    0
XRlong    long_a    mid       0         rppd w=3.5u l=280.8u b=0 $ lower series unit

* ------------------------------------------------------------------------------
* Switches, as drawn in the ladder
* ------------------------------------------------------------------------------

* The NMOS switch is on with its gate at VDDA and its source on VREFL, the
* PMOS with its gate at VSS and source and n-well on VREFH, as the level
* shifters drive them.

Vn8   refl_d dn8   0
XMN8  dn8   gate refl 0    sg13_hv_nmos w=75.2u l=2u ng=32 ad=37.6p as=37.6p pd=151.4u ps=151.4u
Vp8   refh_d dp8   0
XMP8  dp8   0    refh refh sg13_hv_pmos w=320u  l=1u ng=32 ad=160p  as=160p  pd=641u   ps=641u
Vn7   refl_d dn7   0
XMN7  dn7   gate refl 0    sg13_hv_nmos w=37.6u l=2u ng=16 ad=18.8p as=18.8p pd=76.2u  ps=76.2u
Vp7   refh_d dp7   0
XMP7  dp7   0    refh refh sg13_hv_pmos w=160u  l=1u ng=16 ad=80p   as=80p   pd=321u   ps=321u
Vn6   refl_d dn6   0
XMN6  dn6   gate refl 0    sg13_hv_nmos w=18.8u l=2u ng=8  ad=9.4p  as=9.4p  pd=38.6u  ps=38.6u
Vp6   refh_d dp6   0
XMP6  dp6   0    refh refh sg13_hv_pmos w=80u   l=1u ng=8  ad=40p   as=40p   pd=161u   ps=161u
Vn5   refl_d dn5   0
XMN5  dn5   gate refl 0    sg13_hv_nmos w=9.4u  l=2u ng=4  ad=4.7p  as=4.7p  pd=19.8u  ps=19.8u
Vp5   refh_d dp5   0
XMP5  dp5   0    refh refh sg13_hv_pmos w=40u   l=1u ng=4  ad=20p   as=20p   pd=81u    ps=81u
Vn4   refl_d dn4   0
XMN4  dn4   gate refl 0    sg13_hv_nmos w=4.7u  l=2u ng=2  ad=2.35p as=2.35p pd=10.4u  ps=10.4u
Vp4   refh_d dp4   0
XMP4  dp4   0    refh refh sg13_hv_pmos w=20u   l=1u ng=2  ad=10p   as=10p   pd=41u    ps=41u

* Bits 3 to 0 and the terminator have the bit 4 switch. Each is drawn as its
* own device all the same, so that a change to one of them shows here.
Vn3   refl_d dn3   0
XMN3  dn3   gate refl 0    sg13_hv_nmos w=4.7u  l=2u ng=2  ad=2.35p as=2.35p pd=10.4u  ps=10.4u
Vp3   refh_d dp3   0
XMP3  dp3   0    refh refh sg13_hv_pmos w=20u   l=1u ng=2  ad=10p   as=10p   pd=41u    ps=41u
Vn2   refl_d dn2   0
XMN2  dn2   gate refl 0    sg13_hv_nmos w=4.7u  l=2u ng=2  ad=2.35p as=2.35p pd=10.4u  ps=10.4u
Vp2   refh_d dp2   0
XMP2  dp2   0    refh refh sg13_hv_pmos w=20u   l=1u ng=2  ad=10p   as=10p   pd=41u    ps=41u
Vn1   refl_d dn1   0
XMN1  dn1   gate refl 0    sg13_hv_nmos w=4.7u  l=2u ng=2  ad=2.35p as=2.35p pd=10.4u  ps=10.4u
Vp1   refh_d dp1   0
XMP1  dp1   0    refh refh sg13_hv_pmos w=20u   l=1u ng=2  ad=10p   as=10p   pd=41u    ps=41u
Vn0   refl_d dn0   0
XMN0  dn0   gate refl 0    sg13_hv_nmos w=4.7u  l=2u ng=2  ad=2.35p as=2.35p pd=10.4u  ps=10.4u
Vp0   refh_d dp0   0
XMP0  dp0   0    refh refh sg13_hv_pmos w=20u   l=1u ng=2  ad=10p   as=10p   pd=41u    ps=41u
Vnt   refl_d dnt   0
XMNT  dnt   gate refl 0    sg13_hv_nmos w=4.7u  l=2u ng=2  ad=2.35p as=2.35p pd=10.4u  ps=10.4u

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

* 60 mV either way covers the largest drop across a switch of bits 4 to 0,
* about 25 uA through 1.6 kOhm.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -60m 60m 2m
wrdata ladder_parts.txt i(vunit) i(vlong)
+ i(vn8) i(vn7) i(vn6) i(vn5) i(vn4) i(vn3) i(vn2) i(vn1) i(vn0) i(vnt)
+ i(vp8) i(vp7) i(vp6) i(vp5) i(vp4) i(vp3) i(vp2) i(vp1) i(vp0)
.endc

.end
