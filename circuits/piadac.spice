.subckt piadac D5 D4 D3 D2 D1 D0 CLK IREF OUTP OUTN VDDA VDDD VSS

* front end
xdecoder D5 D4 D3 D2 D1 D0 T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B T6 T6B T7 T7B B2 B2B B1 B1B B0 B0B VDDD VSS piadac_decoder
xclock CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 VDDD VSS piadac_clock

* de-glitch latches, one a cell
xlatch1 T1 T1B CK1 SW1 SWB1 VDDD VSS piadac_latch
xlatch2 T2 T2B CK2 SW2 SWB2 VDDD VSS piadac_latch
xlatch3 T3 T3B CK3 SW3 SWB3 VDDD VSS piadac_latch
xlatch4 T4 T4B CK4 SW4 SWB4 VDDD VSS piadac_latch
xlatch5 T5 T5B CK5 SW5 SWB5 VDDD VSS piadac_latch
xlatch6 T6 T6B CK6 SW6 SWB6 VDDD VSS piadac_latch
xlatch7 T7 T7B CK7 SW7 SWB7 VDDD VSS piadac_latch
xlatch8 B2 B2B CK8 SW8 SWB8 VDDD VSS piadac_latch4
xlatch9 B1 B1B CK9 SW9 SWB9 VDDD VSS piadac_latch2
xlatch10 B0 B0B CK10 SW10 SWB10 VDDD VSS piadac_latch1

* array and bias
xarray SW1 SWB1 SW2 SWB2 SW3 SWB3 SW4 SWB4 SW5 SWB5 SW6 SWB6 SW7 SWB7 SW8 SWB8 SW9 SWB9 SW10 SWB10 OUTP OUTN VBN VBC VSS piadac_array
xbias IREF VBN VBC VDDA VSS piadac_bias

* output loads, 200 ohm each
* 2 um wide for 1 mA/um at full scale
xloadp VDDA OUTP VSS rsil w=2u l=56.4u
xloadn VDDA OUTN VSS rsil w=2u l=56.4u

* estimated wire loads between blocks
* decoder to latch, about 30 um each
cwt1 T1 VSS 3f
cwt1b T1B VSS 3f
cwt2 T2 VSS 3f
cwt2b T2B VSS 3f
cwt3 T3 VSS 3f
cwt3b T3B VSS 3f
cwt4 T4 VSS 3f
cwt4b T4B VSS 3f
cwt5 T5 VSS 3f
cwt5b T5B VSS 3f
cwt6 T6 VSS 3f
cwt6b T6B VSS 3f
cwt7 T7 VSS 3f
cwt7b T7B VSS 3f
cwb2 B2 VSS 3f
cwb2b B2B VSS 3f
cwb1 B1 VSS 3f
cwb1b B1B VSS 3f
cwb0 B0 VSS 3f
cwb0b B0B VSS 3f
* array to loads
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
* bias to array
cwvbn VBN VSS 10f
cwvbc VBC VSS 10f
.ends piadac
