.subckt piadac D5 D4 D3 D2 D1 D0 CLK IREF OUTP OUTN VDDA VDDD VSS

* front end
xdecoder D5 D4 D3 D2 D1 D0 T1 T2 T3 T4 T5 T6 T7 B2 B1 B0 VDDD VSS piadac_decoder
xclock CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 VDDD VSS piadac_clock

* cells: master latch, de-glitch latch and switch drivers
xcell1 T1 CK1 CKB1 SW1 SWB1 VDDD VSS piadac_cell
xcell2 T2 CK2 CKB2 SW2 SWB2 VDDD VSS piadac_cell
xcell3 T3 CK3 CKB3 SW3 SWB3 VDDD VSS piadac_cell
xcell4 T4 CK4 CKB4 SW4 SWB4 VDDD VSS piadac_cell
xcell5 T5 CK5 CKB5 SW5 SWB5 VDDD VSS piadac_cell
xcell6 T6 CK6 CKB6 SW6 SWB6 VDDD VSS piadac_cell
xcell7 T7 CK7 CKB7 SW7 SWB7 VDDD VSS piadac_cell
xcell8 B2 CK8 CKB8 SW8 SWB8 VDDD VSS piadac_cell4
xcell9 B1 CK9 CKB9 SW9 SWB9 VDDD VSS piadac_cell2
xcell10 B0 CK10 CKB10 SW10 SWB10 VDDD VSS piadac_cell1

* array and bias
xarray SW1 SWB1 SW2 SWB2 SW3 SWB3 SW4 SWB4 SW5 SWB5 SW6 SWB6 SW7 SWB7 SW8 SWB8 SW9 SWB9 SW10 SWB10 OUTP OUTN VBN VBC VSS piadac_array
xbias IREF VBN VBC VDDA VSS piadac_bias

* output loads, 200 ohm each
* 2 um wide for 1 mA/um at full scale
xloadp VDDA OUTP VSS rsil w=2u l=56.4u
xloadn VDDA OUTN VSS rsil w=2u l=56.4u

* estimated wire loads between blocks
* decoder to cell, about 30 um each
cwt1 T1 VSS 3f
cwt2 T2 VSS 3f
cwt3 T3 VSS 3f
cwt4 T4 VSS 3f
cwt5 T5 VSS 3f
cwt6 T6 VSS 3f
cwt7 T7 VSS 3f
cwb2 B2 VSS 3f
cwb1 B1 VSS 3f
cwb0 B0 VSS 3f
* array to loads
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
* bias to array
cwvbn VBN VSS 10f
cwvbc VBC VSS 10f
.ends piadac
