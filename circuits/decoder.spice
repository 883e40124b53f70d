.subckt piadac_decoder_input A Y VDDD VSS
* pin load stays small while the buffer can drive its own distribution stage
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp Y A VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends piadac_decoder_input

.subckt piadac_decoder_buffer A Y VDDD VSS
* drives six gate inputs and the distribution wire
xn Y A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp Y A VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends piadac_decoder_buffer

.subckt piadac_decoder_nand A B Y VDDD VSS
* A is next to the output, so a gate with B tied high has the timing of A in a live gate
xna Y A mid VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnb mid B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* single pmos pull-up matches the two stacked nmos
xpa Y A VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpb Y B VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends piadac_decoder_nand

.subckt piadac_decoder_nor A B Y VDDD VSS
* half the nand pull-down width, since a single nmos pulls down
xna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* stacked pmos at twice the width of the nand pull-up
xpa Y A mid VDDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpb mid B VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends piadac_decoder_nor

.subckt piadac_decoder_output A Y VDDD VSS
* light latch input, so a small inverter keeps the gate load low
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp Y A VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends piadac_decoder_output

.subckt piadac_decoder D5 D4 D3 D2 D1 D0 T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B T6 T6B T7 T7B B2 B2B B1 B1B B0 B0B VDDD VSS

* input buffers
xin5 D5 d5n VDDD VSS piadac_decoder_input
xin4 D4 d4n VDDD VSS piadac_decoder_input
xin3 D3 d3n VDDD VSS piadac_decoder_input
xin2 D2 d2n VDDD VSS piadac_decoder_input
xin1 D1 d1n VDDD VSS piadac_decoder_input
xin0 D0 d0n VDDD VSS piadac_decoder_input
xbuf5 d5n d5 VDDD VSS piadac_decoder_buffer
xbuf4 d4n d4 VDDD VSS piadac_decoder_buffer
xbuf3 d3n d3 VDDD VSS piadac_decoder_buffer
xbuf2 d2n d2 VDDD VSS piadac_decoder_buffer
xbuf1 d1n d1 VDDD VSS piadac_decoder_buffer
xbuf0 d0n d0 VDDD VSS piadac_decoder_buffer

* th3 = d5 and d4
xg1 d5 d4 T1B VDDD VSS piadac_decoder_nand
xo1 T1B T1 VDDD VSS piadac_decoder_output
xg5 d5 d4 T5B VDDD VSS piadac_decoder_nand
xo5 T5B T5 VDDD VSS piadac_decoder_output

* th2 = d5
xg2 d5 VDDD T2B VDDD VSS piadac_decoder_nand
xo2 T2B T2 VDDD VSS piadac_decoder_output
xg6 d5 VDDD T6B VDDD VSS piadac_decoder_nand
xo6 T6B T6 VDDD VSS piadac_decoder_output

* th1 = d5 or d4
xg3 d5 d4 T3B VDDD VSS piadac_decoder_nor
xo3 T3B T3 VDDD VSS piadac_decoder_output
xg7 d5 d4 T7B VDDD VSS piadac_decoder_nor
xo7 T7B T7 VDDD VSS piadac_decoder_output

* dummy decoder
xg4 d3 VDDD T4B VDDD VSS piadac_decoder_nand
xo4 T4B T4 VDDD VSS piadac_decoder_output
xg8 d2 VDDD B2B VDDD VSS piadac_decoder_nand
xo8 B2B B2 VDDD VSS piadac_decoder_output
xg9 d1 VDDD B1B VDDD VSS piadac_decoder_nand
xo9 B1B B1 VDDD VSS piadac_decoder_output
xg10 d0 VDDD B0B VDDD VSS piadac_decoder_nand
xo10 B0B B0 VDDD VSS piadac_decoder_output

* load balancing: every buffer drives four nand and two nor inputs
xdl4a VDDD d4 dl4a VDDD VSS piadac_decoder_nand
xdl4b VDDD d4 dl4b VDDD VSS piadac_decoder_nand
xdl3a d3 VDDD dl3a VDDD VSS piadac_decoder_nand
xdl3b d3 VDDD dl3b VDDD VSS piadac_decoder_nand
xdl3c d3 VDDD dl3c VDDD VSS piadac_decoder_nand
xdl3d d3 VSS dl3d VDDD VSS piadac_decoder_nor
xdl3e d3 VSS dl3e VDDD VSS piadac_decoder_nor
xdl2a d2 VDDD dl2a VDDD VSS piadac_decoder_nand
xdl2b d2 VDDD dl2b VDDD VSS piadac_decoder_nand
xdl2c d2 VDDD dl2c VDDD VSS piadac_decoder_nand
xdl2d d2 VSS dl2d VDDD VSS piadac_decoder_nor
xdl2e d2 VSS dl2e VDDD VSS piadac_decoder_nor
xdl1a d1 VDDD dl1a VDDD VSS piadac_decoder_nand
xdl1b d1 VDDD dl1b VDDD VSS piadac_decoder_nand
xdl1c d1 VDDD dl1c VDDD VSS piadac_decoder_nand
xdl1d d1 VSS dl1d VDDD VSS piadac_decoder_nor
xdl1e d1 VSS dl1e VDDD VSS piadac_decoder_nor
xdl0a d0 VDDD dl0a VDDD VSS piadac_decoder_nand
xdl0b d0 VDDD dl0b VDDD VSS piadac_decoder_nand
xdl0c d0 VDDD dl0c VDDD VSS piadac_decoder_nand
xdl0d d0 VSS dl0d VDDD VSS piadac_decoder_nor
xdl0e d0 VSS dl0e VDDD VSS piadac_decoder_nor

* estimated wire loads until the block is drawn
* input inverter to buffer, local
cwd5n d5n VSS 1f
cwd4n d4n VSS 1f
cwd3n d3n VSS 1f
cwd2n d2n VSS 1f
cwd1n d1n VSS 1f
cwd0n d0n VSS 1f
* buffer lines running past the ten gates, dummies at the far end
cwd5 d5 VSS 6f
cwd4 d4 VSS 6f
cwd3 d3 VSS 6f
cwd2 d2 VSS 6f
cwd1 d1 VSS 6f
cwd0 d0 VSS 6f
* gate to output inverter and to the latch row
cwt1b T1B VSS 3f
cwt2b T2B VSS 3f
cwt3b T3B VSS 3f
cwt4b T4B VSS 3f
cwt5b T5B VSS 3f
cwt6b T6B VSS 3f
cwt7b T7B VSS 3f
cwb2b B2B VSS 3f
cwb1b B1B VSS 3f
cwb0b B0B VSS 3f
* output inverter to the latch row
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
.ends piadac_decoder
