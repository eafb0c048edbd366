* ==============================================================================
* slice.spice : one comparator, preamplifier ahead of StrongARM latch
* ==============================================================================
.subckt slice VH TAP CLK EQ EQB Q VBN VBP VBC VDD VSS
xpreamp VH TAP OUTP OUTN VBN VBP VBC EQ EQB VDD VSS preamp
xlatch OUTP OUTN CLK Q VDD VSS latch

* estimated wire loads, 20 um at 0.1 fF/um
cwire_outp OUTP VSS 2f
cwire_outn OUTN VSS 2f
.ends
