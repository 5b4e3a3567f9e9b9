* ------------------------------------------------------------------------------
* nw_fixture.spice: analog top with its bench-side logic buffers
* ------------------------------------------------------------------------------

* Logic inputs reach the IP through kit buffers on VDDD, as they will from
* the sequencer; the references come in through 1 Ohm of source resistance.

.include ../spice/nw_analog.spice

.subckt nw_fixture VDDA VDDD VSS REFH REFL D8 D7 D6 D5 D4 D3 D2 D1 D0 DSA DSB
+ WE_A WE_B DAC_OUT

Rrefh REFH vrefh 1
Rrefl REFL vrefl 1

XBUF8 c8  D8  VDDD VSS sg13g2_buf_1
XBUF7 c7  D7  VDDD VSS sg13g2_buf_1
XBUF6 c6  D6  VDDD VSS sg13g2_buf_1
XBUF5 c5  D5  VDDD VSS sg13g2_buf_1
XBUF4 c4  D4  VDDD VSS sg13g2_buf_1
XBUF3 c3  D3  VDDD VSS sg13g2_buf_1
XBUF2 c2  D2  VDDD VSS sg13g2_buf_1
XBUF1 c1  D1  VDDD VSS sg13g2_buf_1
XBUF0 c0  D0  VDDD VSS sg13g2_buf_1
XBUFA sa  DSA VDDD VSS sg13g2_buf_1
XBUFB sb  DSB VDDD VSS sg13g2_buf_1

XDUT VDDA VDDD VSS vrefh vrefl c8 c7 c6 c5 c4 c3 c2 c1 c0 sa sb WE_A WE_B DAC_OUT
+ nw_analog

.ends nw_fixture
