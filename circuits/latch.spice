.subckt piadac_latch_core D DB CK CKB Q QB VDDD VSS

* clocked inverters, one for each side, transparent while CK is high
* D and DB only reach gates and settle while the latch holds, so a cell turning on and one
* turning off flip the same mirrored circuit from the same CK edge, whatever drives D and DB.
* clocked devices 3 and 6 um, data devices 1.5 and 3 um: CK and CKB carry every clocked gate of
* the ten cells and the data gates load the master's transmission gates, so both are as small as
* the 300 ps latch delay allows (250 ps at ss_hot). the pmos stacks are twice the nmos since the
* rising core output starts the falling switch gate, the slower edge
xnqb QB CK nqb VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnqbd nqb D VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpqb QB CKB pqb VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpqbd pqb D VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnq Q CK nq VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnqd nq DB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpq Q CKB pq VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpqd pq DB VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* keeper, holds the state while CK is low
* long and narrow, so the clocked inverters overrule it without a fight
xkqn Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkqp Q QB VDDD VDDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkqbn QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkqbp QB Q VDDD VDDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads until the block is drawn
cwq Q VSS 2f
cwqb QB VSS 2f
.ends piadac_latch_core

.subckt piadac_master D CK CKB M MB VDDD VSS

* local complement of the data
* its delay adds to the setup time of the MB side, so it matches the gate and data gates it drives
xdbn db D VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdbp db D VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* transmission gates, transparent while CK is low
* the gates drive the de-glitch latch's data gates directly, since every stage here comes off
* the setup window at 2 GS/s
xtgn MB CKB db VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp MB CK db VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgbn M CKB D VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgbp M CK D VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* keeper, holds M and MB while CK is high
* long and narrow, so the gates overrule it without a fight
xkn M MB VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkp M MB VDDD VDDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbn MB M VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbp MB M VDDD VDDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads until the block is drawn
cwdb db VSS 0.5f
cwm M VSS 1f
cwmb MB VSS 1f
.ends piadac_master

* switch drivers
* one inverter from the core to the switch gates, pull-up twice the pull-down, so the rising gate
* leads and the pair crosses high. the extracted line loads set the widths, and the three binary
* drivers were trimmed in the latch bench until their crossings land within 1 ps of the 8-unit
* cells at tt with the first latch core, which had the same output load. gate-only fill gives
* every core the load of the 4-unit driver, the largest.

.subckt piadac_cell D CK CKB SW SWB VDDD VSS
xmaster D CK CKB m mb VDDD VSS piadac_master
xcore m mb CK CKB q qb VDDD VSS piadac_latch_core
* 8 units: 41 fF of drawn line, 17 fF of it to its own complement, and eight switch gates
xswn SW qb VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xswp SW qb VDDD VDDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xswbn SWB q VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* fill
xfn VSS qb VSS VSS sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xfp VDDD qb VDDD VDDD sg13_lv_pmos w=2.3u l=0.13u as=0.782p ad=0.782p ps=5.28u pd=5.28u
xfbn VSS q VSS VSS sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xfbp VDDD q VDDD VDDD sg13_lv_pmos w=2.3u l=0.13u as=0.782p ad=0.782p ps=5.28u pd=5.28u
.ends piadac_cell

.subckt piadac_cell4 D CK CKB SW SWB VDDD VSS
xmaster D CK CKB m mb VDDD VSS piadac_master
xcore m mb CK CKB q qb VDDD VSS piadac_latch_core
* 4 units: the line reaches a unit in each quadrant, so it carries 57 fF, more than the 8-unit line
xswn SW qb VSS VSS sg13_lv_nmos w=6.15u l=0.13u as=2.091p ad=2.091p ps=12.98u pd=12.98u
xswp SW qb VDDD VDDD sg13_lv_pmos w=12.3u l=0.13u as=4.182p ad=4.182p ps=25.28u pd=25.28u
xswbn SWB q VSS VSS sg13_lv_nmos w=6.15u l=0.13u as=2.091p ad=2.091p ps=12.98u pd=12.98u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=12.3u l=0.13u as=4.182p ad=4.182p ps=25.28u pd=25.28u
.ends piadac_cell4

.subckt piadac_cell2 D CK CKB SW SWB VDDD VSS
xmaster D CK CKB m mb VDDD VSS piadac_master
xcore m mb CK CKB q qb VDDD VSS piadac_latch_core
* 2 units: 45 fF of line
xswn SW qb VSS VSS sg13_lv_nmos w=4.7u l=0.13u as=1.598p ad=1.598p ps=10.08u pd=10.08u
xswp SW qb VDDD VDDD sg13_lv_pmos w=9.4u l=0.13u as=3.196p ad=3.196p ps=19.48u pd=19.48u
xswbn SWB q VSS VSS sg13_lv_nmos w=4.7u l=0.13u as=1.598p ad=1.598p ps=10.08u pd=10.08u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=9.4u l=0.13u as=3.196p ad=3.196p ps=19.48u pd=19.48u
* fill
xfn VSS qb VSS VSS sg13_lv_nmos w=1.45u l=0.13u as=0.493p ad=0.493p ps=3.58u pd=3.58u
xfp VDDD qb VDDD VDDD sg13_lv_pmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
xfbn VSS q VSS VSS sg13_lv_nmos w=1.45u l=0.13u as=0.493p ad=0.493p ps=3.58u pd=3.58u
xfbp VDDD q VDDD VDDD sg13_lv_pmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
.ends piadac_cell2

.subckt piadac_cell1 D CK CKB SW SWB VDDD VSS
xmaster D CK CKB m mb VDDD VSS piadac_master
xcore m mb CK CKB q qb VDDD VSS piadac_latch_core
* 1 unit: 25 fF of line, fed from the right side of the array
xswn SW qb VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xswp SW qb VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u
xswbn SWB q VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u
* fill
xfn VSS qb VSS VSS sg13_lv_nmos w=3.45u l=0.13u as=1.173p ad=1.173p ps=7.58u pd=7.58u
xfp VDDD qb VDDD VDDD sg13_lv_pmos w=6.9u l=0.13u as=2.346p ad=2.346p ps=14.48u pd=14.48u
xfbn VSS q VSS VSS sg13_lv_nmos w=3.45u l=0.13u as=1.173p ad=1.173p ps=7.58u pd=7.58u
xfbp VDDD q VDDD VDDD sg13_lv_pmos w=6.9u l=0.13u as=2.346p ad=2.346p ps=14.48u pd=14.48u
.ends piadac_cell1
