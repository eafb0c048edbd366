* ==============================================================================
* core.spice : ladder segment with four comparator slices
* ==============================================================================
.subckt core VH BOT T1 T2 T3 TOP CLK Q0 Q1 Q2 Q3 VBN VBP VDD VSS
xladder BOT T1 T2 T3 TOP VSS ladder
xslice0 VH BOT CLK Q0 VBN VBP VDD VSS slice
xslice1 VH T1  CLK Q1 VBN VBP VDD VSS slice
xslice2 VH T2  CLK Q2 VBN VBP VDD VSS slice
xslice3 VH T3  CLK Q3 VBN VBP VDD VSS slice

* estimated wire loads, one 12 um slice pitch of tap route each
cwire_bot BOT VSS 1.2f
cwire_t1  T1  VSS 1.2f
cwire_t2  T2  VSS 1.2f
cwire_t3  T3  VSS 1.2f
.ends
