.subckt piadac_unit SW SWB OUTP OUTN VBN VBC VSS
* source: WL = 16 um2 gives sigma(I)/I near 0.9 percent with gm/Id of 8.7
xsrc src VBN VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascode: short and wide, so it stays saturated with 0.1 V across it at ss_hot
xcas com VBC src VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* switches: 2u halves the drain load that 64 units hang on each output (tau 73 ps at tt).
* at ss_hot and code 63 the switch works near triode with the output at 0.55 V, so the cascode's
* room there is set by VBC (circuits/bias.spice)
xswp OUTP SW com VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswn OUTN SWB com VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends piadac_unit

.subckt piadac_array SW1 SWB1 SW2 SWB2 SW3 SWB3 SW4 SWB4 SW5 SWB5 SW6 SWB6 SW7 SWB7 SW8 SWB8 SW9 SWB9 SW10 SWB10 OUTP OUTN VBN VBC VSS
* cell 1, T1, 8 units
xu1_1 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
xu1_2 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
xu1_3 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
xu1_4 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
xu1_5 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
xu1_6 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
xu1_7 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
xu1_8 SW1 SWB1 OUTP OUTN VBN VBC VSS piadac_unit
* cell 2, T2, 8 units
xu2_1 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
xu2_2 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
xu2_3 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
xu2_4 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
xu2_5 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
xu2_6 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
xu2_7 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
xu2_8 SW2 SWB2 OUTP OUTN VBN VBC VSS piadac_unit
* cell 3, T3, 8 units
xu3_1 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
xu3_2 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
xu3_3 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
xu3_4 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
xu3_5 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
xu3_6 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
xu3_7 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
xu3_8 SW3 SWB3 OUTP OUTN VBN VBC VSS piadac_unit
* cell 4, T4, 8 units
xu4_1 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
xu4_2 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
xu4_3 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
xu4_4 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
xu4_5 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
xu4_6 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
xu4_7 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
xu4_8 SW4 SWB4 OUTP OUTN VBN VBC VSS piadac_unit
* cell 5, T5, 8 units
xu5_1 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
xu5_2 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
xu5_3 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
xu5_4 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
xu5_5 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
xu5_6 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
xu5_7 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
xu5_8 SW5 SWB5 OUTP OUTN VBN VBC VSS piadac_unit
* cell 6, T6, 8 units
xu6_1 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
xu6_2 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
xu6_3 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
xu6_4 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
xu6_5 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
xu6_6 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
xu6_7 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
xu6_8 SW6 SWB6 OUTP OUTN VBN VBC VSS piadac_unit
* cell 7, T7, 8 units
xu7_1 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
xu7_2 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
xu7_3 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
xu7_4 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
xu7_5 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
xu7_6 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
xu7_7 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
xu7_8 SW7 SWB7 OUTP OUTN VBN VBC VSS piadac_unit
* cell 8, B2, 4 units
xu8_1 SW8 SWB8 OUTP OUTN VBN VBC VSS piadac_unit
xu8_2 SW8 SWB8 OUTP OUTN VBN VBC VSS piadac_unit
xu8_3 SW8 SWB8 OUTP OUTN VBN VBC VSS piadac_unit
xu8_4 SW8 SWB8 OUTP OUTN VBN VBC VSS piadac_unit
* cell 9, B1, 2 units
xu9_1 SW9 SWB9 OUTP OUTN VBN VBC VSS piadac_unit
xu9_2 SW9 SWB9 OUTP OUTN VBN VBC VSS piadac_unit
* cell 10, B0, 1 unit
xu10_1 SW10 SWB10 OUTP OUTN VBN VBC VSS piadac_unit
* spare unit of the 8 by 8 grid, every terminal on VSS
xspare VSS VSS VSS VSS VSS VSS VSS piadac_unit
* ring of 36 dummy units around the grid, tied off like the spare
xdummy1 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy2 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy3 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy4 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy5 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy6 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy7 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy8 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy9 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy10 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy11 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy12 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy13 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy14 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy15 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy16 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy17 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy18 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy19 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy20 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy21 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy22 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy23 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy24 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy25 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy26 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy27 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy28 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy29 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy30 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy31 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy32 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy33 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy34 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy35 VSS VSS VSS VSS VSS VSS VSS piadac_unit
xdummy36 VSS VSS VSS VSS VSS VSS VSS piadac_unit

.ends piadac_array
