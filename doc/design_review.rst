Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan and who worked concrete failing cases
through it. The twelve findings R1 to R12 were folded into the plan, and R13
comes from the second review of the plan; no limit was eased. Each line names
the test or run that shows the fix and what it shows today. Figures are from
the schematic netlists, with junction areas and wire estimates, in the runs
named, except where a line names the extracted ladder.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by, and state
   * - R1
     - Hold driver settling budgeted as one pole: a two-pole loop at 20 uA
       class A settles a 16-LSB step into 30 nF in about 350 us.
     - High
     - Second-stage gm at least 1.3 mS at slow, 170 us of the 200 us to the
       hold loop, 60 degrees at 30 nF.
     - settle at tt, slow and fast, both step signs: worst 79.8 us (slow, +16).
       hold_pm at 30 nF: 62.3 degrees worst (fast). Per-bench runs after the
       hold driver change for start-up margin.
   * - R2
     - PMOS common-source second stage driven from the NMOS mirror is hard on,
       so the output sits at VDDA.
     - High
     - NMOS common-source second stage gated by the mirror output, PMOS load
       matched to the mirror diode.
     - main_pm and hold_pm at 0.4 V and 1.4 V, all corners: met. dac_dc prints
       the offset: 2.2 mV to 3.1 mV without mismatch.
   * - R3
     - Noise-sized input pair in weak inversion needs Cc near 2 nF; slew
       1.8 V/ms.
     - High
     - Degenerated pair (1 MOhm rppd per side, gm1 about 0.6 uS), Cc 22 pF,
       internal slew at least 10 V/ms. Cc is now 13 pF, for start-up margin.
     - startup with B at code 511 at slow: 755 us worst of 1000 us (per-bench
       run after the hold driver change; 873 us with Cc 22 pF).
   * - R4
     - Class-A output takes 2.1 ms to charge 30 nF of line to 1.4 V.
     - High
     - Class-AB output stage; startup also run with 30 nF of line.
     - startup at cline 1p and 30n, ramps 10 us and 200 us, all corners: met.
   * - R5
     - Reset released at VDDD = 0.12 V lets the registers come up random.
     - High
     - The bench holds rst_n low through a VDDD buffer until VDDD reaches
       1.08 V, and for two clock periods at least; the datasheet states it.
     - startup prints the release time (180 us at tt in a 200 us ramp).
       seq_reset comes with the sequencer bench.
   * - R6
     - Default slope sixteen times too slow.
     - Medium
     - Slope 5243 (20.002 mV/s) at reset, 21-bit slope register.
     - In the RTL now. The rate measurement comes with the sequencer bench.
   * - R7
     - Codes wrap at the ends of the range.
     - High
     - Guard bit, compare before add, B's sum saturating at 0 and 511.
     - In the RTL now. Its checks come with the sequencer bench.
   * - R8
     - Reprogramming mid-frame samples a wrong level.
     - High
     - Every user register loads through a shadow copy on the last clock of
       the frame, when both switches are open.
     - In the RTL now; system writes five registers after reset. The
       per-phase checks come with the sequencer bench.
   * - R9
     - A channel left out of the refresh drifts out of range.
     - Medium
     - Both channels are refreshed every frame in every mode.
     - In the RTL now; system shows both channels refreshed in every frame.
       The per-mode check comes with the sequencer bench.
   * - R10
     - dac_dc stepped with reset re-parses the kit at every code.
     - Medium
     - One parse a sample. The code steps through all 512 codes in one
       transient with a dwell of 10 ms a code, and each code is read at rest
       at the end of its dwell. A DC sweep fell back to gmin stepping at
       the rising edges of some level shifters, where Newton does not
       converge (note "Whole-circuit DC bench: slow-corner samples over
       their CPU budget").
       Code 0 is repeated at the end, and each code must agree between the
       middle and the end of its dwell.
     - dac_dc by hand with /usr/bin/time on the decks of the schematic runs
       with 10 samples at tt, slow and fast: 44 s to 57 s a sample, and
       26 CPU-minutes for the three corners against 50 with the DC sweep.
       Code-0 repeat under 0.001 uV, every code at rest within 0.32 uV.
   * - R11
     - Model blind to switch and driver errors that it must predict.
     - High
     - The model reads NMOS and PMOS switch resistance per bit and each
       driver's offset against level.
     - Not built yet: model_inl is pending.
   * - R12
     - PMOS switch with 1.4 V of drive and its well at VDDA drifts 30 %
       between corners.
     - High
     - PMOS n-wells on VREFH, MSB switch at most 150 Ohm with NMOS and PMOS
       within 40 Ohm.
     - MSB switch 95 Ohm to 106 Ohm, NMOS and PMOS within 8.2 Ohm at every
       corner. ladder_dc INL 0.027 LSB (tt) to 0.096 LSB (fast).
   * - R13
     - Extraction of capacitance only leaves a DC sweep blind to wire, via and
       contact resistance; 100 Ohm more in the MSB leg shortens the 255 to 256
       step by 0.64 LSB.
     - Not rated
     - nw_ladder is extracted with resistance (``parasitics = "rc"``); a
       stand-in from the drawn geometry only if Magic's resistance extraction
       fails on it.
     - Magic's extraction with resistance runs on the drawn ladder (2,077 wire
       resistors). ladder_dc on it: INL 0.038 LSB (tt), 0.049 (slow), 0.102
       (fast), against 0.027, 0.048 and 0.096 on the schematic. The
       layout_dummy fault is caught by LVS; ladder_dc on a planted copy gave
       36 LSB of INL at tt. The main configuration does not carry the layout
       yet.
