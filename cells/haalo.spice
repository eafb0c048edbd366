* ==============================================================================
* haalo.spice : 4-bit flash converter, analog macro top level
* ==============================================================================
.subckt haalo VIN VREFP VREFN IBIAS CLK PD Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 VDD VSS

* sampling and clocks
xtrack VIN VH PHI1 PHI1B VDD VSS track_hold
xclock CLK VBN PHI1 PHI1B PHI2 EQ EQB VDD VSS clock_gen
xbias IBIAS PD VBN VBP VBC LTOP VREFP VDD VSS bias

* comparators, taps 1 to 12 in three cores
xcore1 VH_A TAP1 TAP2  TAP3  TAP4  TAP5  PHI2_A EQ_A EQB_A Q1 Q2 Q3 Q4 VBN VBP VBC VDD VSS core
xcore2 VH_B TAP5 TAP6  TAP7  TAP8  TAP9  PHI2_B EQ_B EQB_B Q5 Q6 Q7 Q8 VBN VBP VBC VDD VSS core
xcore3 VH_C TAP9 TAP10 TAP11 TAP12 TAP13 PHI2_C EQ_C EQB_C Q9 Q10 Q11 Q12 VBN VBP VBC VDD VSS core

* comparators, taps 13 to 15
xslice13 VH_D TAP13 PHI2_D EQ_D EQB_D Q13 VBN VBP VBC VDD VSS slice
xslice14 VH_D TAP14 PHI2_D EQ_D EQB_D Q14 VBN VBP VBC VDD VSS slice
xslice15 VH_D TAP15 PHI2_D EQ_D EQB_D Q15 VBN VBP VBC VDD VSS slice

* ladder ends and top units
* 250 ohm units, the end ones shortened by the 100 ohm reference sources and
* the top one by the 57 ohm switch too (tt)
xunit_bottom VREFN TAP1  VSS sky130_fd_pr__res_high_po w=5.7 l=1.35
xunit13      TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit14      TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit_top    TAP15 LTOP  VSS sky130_fd_pr__res_high_po w=11.4 l=1.98

* tap decoupling of the top units, as in the ladder segments
xdecap13 TAP13 VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap14 TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap15 TAP15 VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* VH and PHI2 buses
* 200 um each at 0.1 fF/um, in four sections with 2 ohm of metal
rbus_vh1 VH   VH_A 2
rbus_vh2 VH_A VH_B 2
rbus_vh3 VH_B VH_C 2
rbus_vh4 VH_C VH_D 2
cbus_vh0 VH   VSS 2.5f
cbus_vh1 VH_A VSS 5f
cbus_vh2 VH_B VSS 5f
cbus_vh3 VH_C VSS 5f
cbus_vh4 VH_D VSS 2.5f
rbus_phi2_a PHI2   PHI2_A 2
rbus_phi2_b PHI2_A PHI2_B 2
rbus_phi2_c PHI2_B PHI2_C 2
rbus_phi2_d PHI2_C PHI2_D 2
cbus_phi2   PHI2   VSS 2.5f
cbus_phi2_a PHI2_A VSS 5f
cbus_phi2_b PHI2_B VSS 5f
cbus_phi2_c PHI2_C VSS 5f
cbus_phi2_d PHI2_D VSS 2.5f

* EQ and EQB buses, 200 um each beside the PHI2 bus
rbus_eq_a  EQ    EQ_A  2
rbus_eq_b  EQ_A  EQ_B  2
rbus_eq_c  EQ_B  EQ_C  2
rbus_eq_d  EQ_C  EQ_D  2
cbus_eq    EQ    VSS 2.5f
cbus_eq_a  EQ_A  VSS 5f
cbus_eq_b  EQ_B  VSS 5f
cbus_eq_c  EQ_C  VSS 5f
cbus_eq_d  EQ_D  VSS 2.5f
rbus_eqb_a EQB   EQB_A 2
rbus_eqb_b EQB_A EQB_B 2
rbus_eqb_c EQB_B EQB_C 2
rbus_eqb_d EQB_C EQB_D 2
cbus_eqb   EQB   VSS 2.5f
cbus_eqb_a EQB_A VSS 5f
cbus_eqb_b EQB_B VSS 5f
cbus_eqb_c EQB_C VSS 5f
cbus_eqb_d EQB_D VSS 2.5f

* estimated wire loads on the phase and ladder end nets
cwire_phi1  PHI1  VSS 5f
cwire_phi1b PHI1B VSS 5f
cwire_vbn   VBN   VSS 20f
cwire_vbp   VBP   VSS 20f
cwire_vbc   VBC   VSS 20f
cwire_ltop  LTOP  VSS 5f
.ends
