* ------------------------------------------------------------------------------
* nw_lshift.spice: VDDD to VDDA level shifter with drivers
* ------------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion on each side of every gate.

.subckt nw_lshift VDDA VDDD VSS IN OUT OUTB

* ------------------------------------------------------------ input inverter
XM1  inb  IN   VSS  VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u  ps=3u  $ minimum inverter on VDDD
XM2  inb  IN   VDDD VDDD sg13_hv_pmos w=3u   l=0.5u ng=1 ad=1.5p  as=1.5p  pd=7u  ps=7u  $ 3x XM1: hv PMOS is weak at 1.08 V

* ------------------------------------------------------------ latch
XM3  outn IN   VSS  VSS  sg13_hv_nmos w=4u   l=0.5u ng=2 ad=2p    as=2p    pd=10u ps=10u $ overpowers XM5 with a 1.08 V gate at ss, -20 C
XM4  outp inb  VSS  VSS  sg13_hv_nmos w=4u   l=0.5u ng=2 ad=2p    as=2p    pd=10u ps=10u $ matches XM3
XM5  outn outp VDDA VDDA sg13_hv_pmos w=0.5u l=2u   ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ L 2u: weak against XM3 with VDDA at 3.6 V
XM6  outp outn VDDA VDDA sg13_hv_pmos w=0.5u l=2u   ng=1 ad=0.25p as=0.25p pd=2u  ps=2u  $ matches XM5

* ------------------------------------------------------------ output drivers
XM7  OUT  outn VSS  VSS  sg13_hv_nmos w=2u   l=0.5u ng=1 ad=1p    as=1p    pd=5u  ps=5u  $ 1 pF in under 10 ns
XM8  OUT  outn VDDA VDDA sg13_hv_pmos w=5u   l=0.5u ng=1 ad=2.5p  as=2.5p  pd=11u ps=11u $ 2.5x XM7 for equal edges
XM9  OUTB outp VSS  VSS  sg13_hv_nmos w=2u   l=0.5u ng=1 ad=1p    as=1p    pd=5u  ps=5u  $ matches XM7
XM10 OUTB outp VDDA VDDA sg13_hv_pmos w=5u   l=0.5u ng=1 ad=2.5p  as=2.5p  pd=11u ps=11u $ matches XM8

.ends nw_lshift
