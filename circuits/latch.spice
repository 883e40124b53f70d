.subckt piadac_latch_core D DB CK Q QB VDDD VSS
* pass pair on ck, sized with the decoder, whose outputs drive these sources
xpassd td CK D VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpassb tb CK DB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* pmos keeper, no nmos pair
* 1u lifts the degraded high within a few tens of ps at ss_cold and still loses to the pass pair
xkeepd td tb VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkeepb tb td VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output inverters
* low threshold, so the side that rises through the pass device switches as early as the side that falls
xqbn QB td VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xqbp QB td VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xqn Q tb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xqp Q tb VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* estimated wire loads until the block is drawn
cwtd td VSS 1f
cwtb tb VSS 1f
.ends piadac_latch_core

.subckt piadac_latch_pre A Y VDDD VSS
* strong pull-down and weak pull-up: the output rises early and falls late, for a high crossing
xn Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u as=0.234p ad=0.234p ps=2.16u pd=2.16u
xp Y A VDDD VDDD sg13_lv_pmos w=0.42u l=0.13u as=0.126p ad=0.126p ps=1.44u pd=1.44u
.ends piadac_latch_pre

.subckt piadac_latch_drive A Y VDDD VSS
* one finger drives one unit switch gate and 3 fF of line
* pull-up three times the pull-down puts the sw/swb crossing near two thirds of vddd
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp Y A VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends piadac_latch_drive

.subckt piadac_latch_fill A VDDD VSS
* gate load of one drive finger
xn VSS A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp VDDD A VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends piadac_latch_fill

.subckt piadac_latch D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core

* first stage, seven fingers in every variant so the core sees one load
xpre1 q pre VDDD VSS piadac_latch_pre
xpre2 q pre VDDD VSS piadac_latch_pre
xpre3 q pre VDDD VSS piadac_latch_pre
xpre4 q pre VDDD VSS piadac_latch_pre
xpre5 q pre VDDD VSS piadac_latch_pre
xpre6 q pre VDDD VSS piadac_latch_pre
xpre7 q pre VDDD VSS piadac_latch_pre
xpreb1 qb preb VDDD VSS piadac_latch_pre
xpreb2 qb preb VDDD VSS piadac_latch_pre
xpreb3 qb preb VDDD VSS piadac_latch_pre
xpreb4 qb preb VDDD VSS piadac_latch_pre
xpreb5 qb preb VDDD VSS piadac_latch_pre
xpreb6 qb preb VDDD VSS piadac_latch_pre
xpreb7 qb preb VDDD VSS piadac_latch_pre

* output stage, seven fingers for eight units and a trim
xdrive1 pre SW VDDD VSS piadac_latch_drive
xdrive2 pre SW VDDD VSS piadac_latch_drive
xdrive3 pre SW VDDD VSS piadac_latch_drive
xdrive4 pre SW VDDD VSS piadac_latch_drive
xdrive5 pre SW VDDD VSS piadac_latch_drive
xdrive6 pre SW VDDD VSS piadac_latch_drive
xdrive7 pre SW VDDD VSS piadac_latch_drive
xdriveb1 preb SWB VDDD VSS piadac_latch_drive
xdriveb2 preb SWB VDDD VSS piadac_latch_drive
xdriveb3 preb SWB VDDD VSS piadac_latch_drive
xdriveb4 preb SWB VDDD VSS piadac_latch_drive
xdriveb5 preb SWB VDDD VSS piadac_latch_drive
xdriveb6 preb SWB VDDD VSS piadac_latch_drive
xdriveb7 preb SWB VDDD VSS piadac_latch_drive

* load trim, drawn as a metal stub on each output
* it makes the load per finger equal to that of the 1-unit cell, whose 3 fF of line is the largest share
ctrim SW VSS 3.4f
ctrimb SWB VSS 3.4f

* estimated wire loads until the block is drawn
cwq q VSS 2f
cwqb qb VSS 2f
cwpre pre VSS 1.75f
cwpreb preb VSS 1.75f
.ends piadac_latch

.subckt piadac_latch4 D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core

* first stage, seven fingers in every variant so the core sees one load
xpre1 q pre VDDD VSS piadac_latch_pre
xpre2 q pre VDDD VSS piadac_latch_pre
xpre3 q pre VDDD VSS piadac_latch_pre
xpre4 q pre VDDD VSS piadac_latch_pre
xpre5 q pre VDDD VSS piadac_latch_pre
xpre6 q pre VDDD VSS piadac_latch_pre
xpre7 q pre VDDD VSS piadac_latch_pre
xpreb1 qb preb VDDD VSS piadac_latch_pre
xpreb2 qb preb VDDD VSS piadac_latch_pre
xpreb3 qb preb VDDD VSS piadac_latch_pre
xpreb4 qb preb VDDD VSS piadac_latch_pre
xpreb5 qb preb VDDD VSS piadac_latch_pre
xpreb6 qb preb VDDD VSS piadac_latch_pre
xpreb7 qb preb VDDD VSS piadac_latch_pre

* output stage, one finger a unit
xdrive1 pre SW VDDD VSS piadac_latch_drive
xdrive2 pre SW VDDD VSS piadac_latch_drive
xdrive3 pre SW VDDD VSS piadac_latch_drive
xdrive4 pre SW VDDD VSS piadac_latch_drive
xdriveb1 preb SWB VDDD VSS piadac_latch_drive
xdriveb2 preb SWB VDDD VSS piadac_latch_drive
xdriveb3 preb SWB VDDD VSS piadac_latch_drive
xdriveb4 preb SWB VDDD VSS piadac_latch_drive

* fill for the absent fingers, so the first stage sees one load
xfill1 pre VDDD VSS piadac_latch_fill
xfill2 pre VDDD VSS piadac_latch_fill
xfill3 pre VDDD VSS piadac_latch_fill
xfillb1 preb VDDD VSS piadac_latch_fill
xfillb2 preb VDDD VSS piadac_latch_fill
xfillb3 preb VDDD VSS piadac_latch_fill

* load trim, drawn as a metal stub on each output
* it makes the load per finger equal to that of the 1-unit cell, whose 3 fF of line is the largest share
ctrim SW VSS 5.3f
ctrimb SWB VSS 5.3f

* estimated wire loads until the block is drawn
cwq q VSS 2f
cwqb qb VSS 2f
cwpre pre VSS 1.75f
cwpreb preb VSS 1.75f
.ends piadac_latch4

.subckt piadac_latch2 D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core

* first stage, seven fingers in every variant so the core sees one load
xpre1 q pre VDDD VSS piadac_latch_pre
xpre2 q pre VDDD VSS piadac_latch_pre
xpre3 q pre VDDD VSS piadac_latch_pre
xpre4 q pre VDDD VSS piadac_latch_pre
xpre5 q pre VDDD VSS piadac_latch_pre
xpre6 q pre VDDD VSS piadac_latch_pre
xpre7 q pre VDDD VSS piadac_latch_pre
xpreb1 qb preb VDDD VSS piadac_latch_pre
xpreb2 qb preb VDDD VSS piadac_latch_pre
xpreb3 qb preb VDDD VSS piadac_latch_pre
xpreb4 qb preb VDDD VSS piadac_latch_pre
xpreb5 qb preb VDDD VSS piadac_latch_pre
xpreb6 qb preb VDDD VSS piadac_latch_pre
xpreb7 qb preb VDDD VSS piadac_latch_pre

* output stage, one finger a unit
xdrive1 pre SW VDDD VSS piadac_latch_drive
xdrive2 pre SW VDDD VSS piadac_latch_drive
xdriveb1 preb SWB VDDD VSS piadac_latch_drive
xdriveb2 preb SWB VDDD VSS piadac_latch_drive

* fill for the absent fingers, so the first stage sees one load
xfill1 pre VDDD VSS piadac_latch_fill
xfill2 pre VDDD VSS piadac_latch_fill
xfill3 pre VDDD VSS piadac_latch_fill
xfill4 pre VDDD VSS piadac_latch_fill
xfill5 pre VDDD VSS piadac_latch_fill
xfillb1 preb VDDD VSS piadac_latch_fill
xfillb2 preb VDDD VSS piadac_latch_fill
xfillb3 preb VDDD VSS piadac_latch_fill
xfillb4 preb VDDD VSS piadac_latch_fill
xfillb5 preb VDDD VSS piadac_latch_fill

* load trim, drawn as a metal stub on each output
* it makes the load per finger equal to that of the 1-unit cell, whose 3 fF of line is the largest share
ctrim SW VSS 1.9f
ctrimb SWB VSS 1.9f

* estimated wire loads until the block is drawn
cwq q VSS 2f
cwqb qb VSS 2f
cwpre pre VSS 1.75f
cwpreb preb VSS 1.75f
.ends piadac_latch2

.subckt piadac_latch1 D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core

* first stage, seven fingers in every variant so the core sees one load
xpre1 q pre VDDD VSS piadac_latch_pre
xpre2 q pre VDDD VSS piadac_latch_pre
xpre3 q pre VDDD VSS piadac_latch_pre
xpre4 q pre VDDD VSS piadac_latch_pre
xpre5 q pre VDDD VSS piadac_latch_pre
xpre6 q pre VDDD VSS piadac_latch_pre
xpre7 q pre VDDD VSS piadac_latch_pre
xpreb1 qb preb VDDD VSS piadac_latch_pre
xpreb2 qb preb VDDD VSS piadac_latch_pre
xpreb3 qb preb VDDD VSS piadac_latch_pre
xpreb4 qb preb VDDD VSS piadac_latch_pre
xpreb5 qb preb VDDD VSS piadac_latch_pre
xpreb6 qb preb VDDD VSS piadac_latch_pre
xpreb7 qb preb VDDD VSS piadac_latch_pre

* output stage, one finger a unit
xdrive1 pre SW VDDD VSS piadac_latch_drive
xdriveb1 preb SWB VDDD VSS piadac_latch_drive

* fill for the absent fingers, so the first stage sees one load
xfill1 pre VDDD VSS piadac_latch_fill
xfill2 pre VDDD VSS piadac_latch_fill
xfill3 pre VDDD VSS piadac_latch_fill
xfill4 pre VDDD VSS piadac_latch_fill
xfill5 pre VDDD VSS piadac_latch_fill
xfill6 pre VDDD VSS piadac_latch_fill
xfillb1 preb VDDD VSS piadac_latch_fill
xfillb2 preb VDDD VSS piadac_latch_fill
xfillb3 preb VDDD VSS piadac_latch_fill
xfillb4 preb VDDD VSS piadac_latch_fill
xfillb5 preb VDDD VSS piadac_latch_fill
xfillb6 preb VDDD VSS piadac_latch_fill

* estimated wire loads until the block is drawn
cwq q VSS 2f
cwqb qb VSS 2f
cwpre pre VSS 1.75f
cwpreb preb VSS 1.75f
.ends piadac_latch1
