.subckt piadac_decoder_input A Y VDDD VSS
* drives the buffer only. this and every size below up to the output inverter came from a
* search, one size at a time, for the least spread at tt (doc/notes/decoder_timing.rst)
xn Y A VSS VSS sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
xp Y A VDDD VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends piadac_decoder_input

.subckt piadac_decoder_buffer A Y VDDD VSS
* four nand and two nor inputs (72 um of gate) and the line
xn Y A VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp Y A VDDD VDDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends piadac_decoder_buffer

.subckt piadac_decoder_complement_input A Y VDDD VSS
* drives the complement line through the pass gate, with a wide pmos because the pass
* gate slows the rising edge most
xn Y A VSS VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xp Y A VDDD VDDD sg13_lv_pmos w=29.4u l=0.13u as=9.996p ad=9.996p ps=59.48u pd=59.48u
.ends piadac_decoder_complement_input

.subckt piadac_decoder_pass A Y VDDD VSS
* always-on transmission gate in place of the buffer, so the complement line is
* one inversion from its pin and arrives with the true line
xn Y VDDD A VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xp Y VSS A VDDD sg13_lv_pmos w=15.4u l=0.13u as=5.236p ad=5.236p ps=31.48u pd=31.48u
.ends piadac_decoder_pass

.subckt piadac_decoder_nand A B Y VDDD VSS
* the stack is split in two halves with the inputs in opposite order, so both inputs see
* the same stack position and a gate with B tied high times like a live one
xna1 Y A m1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnb1 m1 B VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnb2 Y B m2 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xna2 m2 A VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* wide enough that the single-input rise is not the slowest edge
xpa Y A VDDD VDDD sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=1.445p ps=9.18u pd=9.18u
xpb Y B VDDD VDDD sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=1.445p ps=9.18u pd=9.18u
.ends piadac_decoder_nand

.subckt piadac_decoder_nor A B Y VDDD VSS
* one nmos for each input, sized by the same search
xna Y A VSS VSS sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
xnb Y B VSS VSS sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
* split pmos stack, as in the nand
xpa1 Y A m1 VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpb1 m1 B VDDD VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpb2 Y B m2 VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpa2 m2 A VDDD VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends piadac_decoder_nor

.subckt piadac_decoder_output A Y VDDD VSS
* one latch input (4.5 um nmos and 8 um pmos of clocked stack) and 4 fF of line; the nmos is
* a little narrower than half the pmos, which the spread search preferred
xn Y A VSS VSS sg13_lv_nmos w=1.44u l=0.13u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
xp Y A VDDD VDDD sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
.ends piadac_decoder_output

.subckt piadac_decoder_load_nand A VDDD VSS
* gate-only copy of one nand input, the load of a gate the line does not need
xn VSS A VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp VDDD A VDDD VDDD sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=1.445p ps=9.18u pd=9.18u
.ends piadac_decoder_load_nand

.subckt piadac_decoder_load_nor A VDDD VSS
* gate-only copy of one nor input
xn VSS A VSS VSS sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
xp VDDD A VDDD VDDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends piadac_decoder_load_nor

.subckt piadac_decoder_cell A B Y VDDD VSS
xgate A B g VDDD VSS piadac_decoder_nand
xout g Y VDDD VSS piadac_decoder_output
cwg g VSS 1f
.ends piadac_decoder_cell

.subckt piadac_decoder_cellor A B Y VDDD VSS
xgate A B g VDDD VSS piadac_decoder_nor
xout g Y VDDD VSS piadac_decoder_output
cwg g VSS 1f
.ends piadac_decoder_cellor

.subckt piadac_decoder D5 D4 D3 D2 D1 D0 T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B T6 T6B T7 T7B B2 B2B B1 B1B B0 B0B VDDD VSS

* input buffers, true lines
xin5 D5 bit5n VDDD VSS piadac_decoder_input
xbuf5 bit5n bit5 VDDD VSS piadac_decoder_buffer
xin4 D4 bit4n VDDD VSS piadac_decoder_input
xbuf4 bit4n bit4 VDDD VSS piadac_decoder_buffer
xin3 D3 bit3n VDDD VSS piadac_decoder_input
xbuf3 bit3n bit3 VDDD VSS piadac_decoder_buffer
xin2 D2 bit2n VDDD VSS piadac_decoder_input
xbuf2 bit2n bit2 VDDD VSS piadac_decoder_buffer
xin1 D1 bit1n VDDD VSS piadac_decoder_input
xbuf1 bit1n bit1 VDDD VSS piadac_decoder_buffer
xin0 D0 bit0n VDDD VSS piadac_decoder_input
xbuf0 bit0n bit0 VDDD VSS piadac_decoder_buffer

* complement lines
xcin5 D5 comp5n VDDD VSS piadac_decoder_complement_input
xpass5 comp5n comp5 VDDD VSS piadac_decoder_pass
xcin4 D4 comp4n VDDD VSS piadac_decoder_complement_input
xpass4 comp4n comp4 VDDD VSS piadac_decoder_pass
xcin3 D3 comp3n VDDD VSS piadac_decoder_complement_input
xpass3 comp3n comp3 VDDD VSS piadac_decoder_pass
xcin2 D2 comp2n VDDD VSS piadac_decoder_complement_input
xpass2 comp2n comp2 VDDD VSS piadac_decoder_pass
xcin1 D1 comp1n VDDD VSS piadac_decoder_complement_input
xpass1 comp1n comp1 VDDD VSS piadac_decoder_pass
xcin0 D0 comp0n VDDD VSS piadac_decoder_complement_input
xpass0 comp0n comp0 VDDD VSS piadac_decoder_pass

* th3 = bit5 and bit4
xct1 bit5 bit4 T1 VDDD VSS piadac_decoder_cell
xct5 bit5 bit4 T5 VDDD VSS piadac_decoder_cell

* th2 = bit5
xct2 bit5 VDDD T2 VDDD VSS piadac_decoder_cell
xct6 bit5 VDDD T6 VDDD VSS piadac_decoder_cell

* th1 = bit5 or bit4
xct3 bit5 bit4 T3 VDDD VSS piadac_decoder_cellor
xct7 bit5 bit4 T7 VDDD VSS piadac_decoder_cellor

* dummy decoder
xct4 bit3 VDDD T4 VDDD VSS piadac_decoder_cell
xcb2 bit2 VDDD B2 VDDD VSS piadac_decoder_cell
xcb1 bit1 VDDD B1 VDDD VSS piadac_decoder_cell
xcb0 bit0 VDDD B0 VDDD VSS piadac_decoder_cell

* complements from the complement lines, nand and nor swapped
xct1b comp5 comp4 T1B VDDD VSS piadac_decoder_cellor
xct5b comp5 comp4 T5B VDDD VSS piadac_decoder_cellor
xct2b comp5 VDDD T2B VDDD VSS piadac_decoder_cell
xct6b comp5 VDDD T6B VDDD VSS piadac_decoder_cell
xct3b comp5 comp4 T3B VDDD VSS piadac_decoder_cell
xct7b comp5 comp4 T7B VDDD VSS piadac_decoder_cell
xct4b comp3 VDDD T4B VDDD VSS piadac_decoder_cell
xcb2b comp2 VDDD B2B VDDD VSS piadac_decoder_cell
xcb1b comp1 VDDD B1B VDDD VSS piadac_decoder_cell
xcb0b comp0 VDDD B0B VDDD VSS piadac_decoder_cell

* load balancing, so every line carries the gates of four nand and two nor inputs
xdlbit4a bit4 VDDD VSS piadac_decoder_load_nand
xdlbit4b bit4 VDDD VSS piadac_decoder_load_nand
xdlbit3a bit3 VDDD VSS piadac_decoder_load_nand
xdlbit3b bit3 VDDD VSS piadac_decoder_load_nand
xdlbit3c bit3 VDDD VSS piadac_decoder_load_nand
xdlbit3d bit3 VDDD VSS piadac_decoder_load_nor
xdlbit3e bit3 VDDD VSS piadac_decoder_load_nor
xdlbit2a bit2 VDDD VSS piadac_decoder_load_nand
xdlbit2b bit2 VDDD VSS piadac_decoder_load_nand
xdlbit2c bit2 VDDD VSS piadac_decoder_load_nand
xdlbit2d bit2 VDDD VSS piadac_decoder_load_nor
xdlbit2e bit2 VDDD VSS piadac_decoder_load_nor
xdlbit1a bit1 VDDD VSS piadac_decoder_load_nand
xdlbit1b bit1 VDDD VSS piadac_decoder_load_nand
xdlbit1c bit1 VDDD VSS piadac_decoder_load_nand
xdlbit1d bit1 VDDD VSS piadac_decoder_load_nor
xdlbit1e bit1 VDDD VSS piadac_decoder_load_nor
xdlbit0a bit0 VDDD VSS piadac_decoder_load_nand
xdlbit0b bit0 VDDD VSS piadac_decoder_load_nand
xdlbit0c bit0 VDDD VSS piadac_decoder_load_nand
xdlbit0d bit0 VDDD VSS piadac_decoder_load_nor
xdlbit0e bit0 VDDD VSS piadac_decoder_load_nor
xdlcomp4a comp4 VDDD VSS piadac_decoder_load_nand
xdlcomp4b comp4 VDDD VSS piadac_decoder_load_nand
xdlcomp3a comp3 VDDD VSS piadac_decoder_load_nand
xdlcomp3b comp3 VDDD VSS piadac_decoder_load_nand
xdlcomp3c comp3 VDDD VSS piadac_decoder_load_nand
xdlcomp3d comp3 VDDD VSS piadac_decoder_load_nor
xdlcomp3e comp3 VDDD VSS piadac_decoder_load_nor
xdlcomp2a comp2 VDDD VSS piadac_decoder_load_nand
xdlcomp2b comp2 VDDD VSS piadac_decoder_load_nand
xdlcomp2c comp2 VDDD VSS piadac_decoder_load_nand
xdlcomp2d comp2 VDDD VSS piadac_decoder_load_nor
xdlcomp2e comp2 VDDD VSS piadac_decoder_load_nor
xdlcomp1a comp1 VDDD VSS piadac_decoder_load_nand
xdlcomp1b comp1 VDDD VSS piadac_decoder_load_nand
xdlcomp1c comp1 VDDD VSS piadac_decoder_load_nand
xdlcomp1d comp1 VDDD VSS piadac_decoder_load_nor
xdlcomp1e comp1 VDDD VSS piadac_decoder_load_nor
xdlcomp0a comp0 VDDD VSS piadac_decoder_load_nand
xdlcomp0b comp0 VDDD VSS piadac_decoder_load_nand
xdlcomp0c comp0 VDDD VSS piadac_decoder_load_nand
xdlcomp0d comp0 VDDD VSS piadac_decoder_load_nor
xdlcomp0e comp0 VDDD VSS piadac_decoder_load_nor

* estimated wire loads until the block is drawn
* input stage to buffer or pass gate
cwbit5n bit5n VSS 1f
cwcomp5n comp5n VSS 1f
cwbit4n bit4n VSS 1f
cwcomp4n comp4n VSS 1f
cwbit3n bit3n VSS 1f
cwcomp3n comp3n VSS 1f
cwbit2n bit2n VSS 1f
cwcomp2n comp2n VSS 1f
cwbit1n bit1n VSS 1f
cwcomp1n comp1n VSS 1f
cwbit0n bit0n VSS 1f
cwcomp0n comp0n VSS 1f
* lines running past the ten cells, dummies at the far end
cwbit5 bit5 VSS 6f
cwcomp5 comp5 VSS 6f
cwbit4 bit4 VSS 6f
cwcomp4 comp4 VSS 6f
cwbit3 bit3 VSS 6f
cwcomp3 comp3 VSS 6f
cwbit2 bit2 VSS 6f
cwcomp2 comp2 VSS 6f
cwbit1 bit1 VSS 6f
cwcomp1 comp1 VSS 6f
cwbit0 bit0 VSS 6f
cwcomp0 comp0 VSS 6f
* output stage to the block edge, the route to the latches is outside
cwt1 T1 VSS 1f
cwt1b T1B VSS 1f
cwt5 T5 VSS 1f
cwt5b T5B VSS 1f
cwt2 T2 VSS 1f
cwt2b T2B VSS 1f
cwt6 T6 VSS 1f
cwt6b T6B VSS 1f
cwt3 T3 VSS 1f
cwt3b T3B VSS 1f
cwt7 T7 VSS 1f
cwt7b T7B VSS 1f
cwt4 T4 VSS 1f
cwt4b T4B VSS 1f
cwb2 B2 VSS 1f
cwb2b B2B VSS 1f
cwb1 B1 VSS 1f
cwb1b B1B VSS 1f
cwb0 B0 VSS 1f
cwb0b B0B VSS 1f
.ends piadac_decoder
