* ==============================================================================
* core.spice : ladder segment with four comparator slices
* ==============================================================================
.subckt core VH BOT T1 T2 T3 TOP CLK EQ EQB Q0 Q1 Q2 Q3 VBN VBP VBC VDD VSS
xladder BOT T1 T2 T3 TOP VSS ladder

* slice 0
xpreamp0 VH BOT OUTP0 OUTN0 VBN VBP VBC EQ EQB VDD VSS preamp
xlatch0  OUTP0 OUTN0 CLK Q0 VDD VSS latch

* slice 1
xpreamp1 VH T1  OUTP1 OUTN1 VBN VBP VBC EQ EQB VDD VSS preamp
xlatch1  OUTP1 OUTN1 CLK Q1 VDD VSS latch

* slice 2
xpreamp2 VH T2  OUTP2 OUTN2 VBN VBP VBC EQ EQB VDD VSS preamp
xlatch2  OUTP2 OUTN2 CLK Q2 VDD VSS latch

* slice 3
xpreamp3 VH T3  OUTP3 OUTN3 VBN VBP VBC EQ EQB VDD VSS preamp
xlatch3  OUTP3 OUTN3 CLK Q3 VDD VSS latch
.ends
