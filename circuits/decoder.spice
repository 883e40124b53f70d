.subckt piadac_decoder_input A Y VDDD VSS
* the only gate on a D pin: 3.6 um of gate and its wire stay under 10 fF, and it drives the buffer alone
xn Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp Y A VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.28u pd=5.28u
.ends piadac_decoder_input

.subckt piadac_decoder_buffer A Y VDDD VSS
* four nand and two nor inputs (44 um of gate) and the line
xn Y A VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp Y A VDDD VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends piadac_decoder_buffer

.subckt piadac_decoder_output A Y VDDD VSS
* one cell input (the master's transmission gate, its node and the local inverter) and 4 fF of
* wire; a sharp edge shortens the master's setup time
xn Y A VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp Y A VDDD VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends piadac_decoder_output

.subckt piadac_decoder_nand A B Y VDDD VSS
* the stack is split in two halves with the inputs in opposite order, so both inputs see
* the same stack position and a gate with B tied high times like a live one
* sized against the output inverter (9 um of gate)
xna1 Y A m1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb1 m1 B VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb2 Y B m2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna2 m2 A VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa Y A VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb Y B VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends piadac_decoder_nand

.subckt piadac_decoder_nor A B Y VDDD VSS
* pull-downs and pull-ups sized together, so rising and falling paths match (27 ps apart before)
xna Y A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb Y B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* split pmos stack, as in the nand
xpa1 Y A m1 VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb1 m1 B VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb2 Y B m2 VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpa2 m2 A VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends piadac_decoder_nor

.subckt piadac_decoder_load_nand A VDDD VSS
* gate-only copy of one nand input, the load of a gate the line does not need
xn VSS A VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp VDDD A VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends piadac_decoder_load_nand

.subckt piadac_decoder_load_nor A VDDD VSS
* gate-only copy of one nor input
xn VSS A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp VDDD A VDDD VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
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

.subckt piadac_decoder D5 D4 D3 D2 D1 D0 T1 T2 T3 T4 T5 T6 T7 B2 B1 B0 VDDD VSS

* input buffers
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

* th3 = D5 and D4
xct1 bit5 bit4 T1 VDDD VSS piadac_decoder_cell
xct5 bit5 bit4 T5 VDDD VSS piadac_decoder_cell

* th2 = D5
xct2 bit5 VDDD T2 VDDD VSS piadac_decoder_cell
xct6 bit5 VDDD T6 VDDD VSS piadac_decoder_cell

* th1 = D5 or D4
xct3 bit5 bit4 T3 VDDD VSS piadac_decoder_cellor
xct7 bit5 bit4 T7 VDDD VSS piadac_decoder_cellor

* dummy decoder
xct4 bit3 VDDD T4 VDDD VSS piadac_decoder_cell
xcb2 bit2 VDDD B2 VDDD VSS piadac_decoder_cell
xcb1 bit1 VDDD B1 VDDD VSS piadac_decoder_cell
xcb0 bit0 VDDD B0 VDDD VSS piadac_decoder_cell

* load balancing, so every line carries the gates of four nand and two nor inputs as bit5 does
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

* estimated wire loads until the block is drawn
* D pins to the input inverters
cwd5 D5 VSS 1f
cwd4 D4 VSS 1f
cwd3 D3 VSS 1f
cwd2 D2 VSS 1f
cwd1 D1 VSS 1f
cwd0 D0 VSS 1f
* input inverter to buffer
cwbit5n bit5n VSS 1f
cwbit4n bit4n VSS 1f
cwbit3n bit3n VSS 1f
cwbit2n bit2n VSS 1f
cwbit1n bit1n VSS 1f
cwbit0n bit0n VSS 1f
* lines running past the ten gates, dummies at the far end
cwbit5 bit5 VSS 6f
cwbit4 bit4 VSS 6f
cwbit3 bit3 VSS 6f
cwbit2 bit2 VSS 6f
cwbit1 bit1 VSS 6f
cwbit0 bit0 VSS 6f
* output inverters to the block edge, the route to the cells is outside
cwt1 T1 VSS 1f
cwt2 T2 VSS 1f
cwt3 T3 VSS 1f
cwt4 T4 VSS 1f
cwt5 T5 VSS 1f
cwt6 T6 VSS 1f
cwt7 T7 VSS 1f
cwb2 B2 VSS 1f
cwb1 B1 VSS 1f
cwb0 B0 VSS 1f
.ends piadac_decoder
