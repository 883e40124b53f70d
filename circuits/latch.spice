.subckt piadac_latch_core D DB CK Q QB VDDD VSS

* local complement of the clock for the pull-up stacks
xckbn ckb CK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xckbp ckb CK VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clocked inverters, one for each side
* D and DB only reach gates and settle while the latch holds, so a cell turning on and one
* turning off flip the same mirrored circuit from the same CK edge, whatever drives D and DB.
* the nmos stack is about twice the pmos stack, so the falling side leads by about 50 ps and
* the switch gate that rises leads the one that falls.
xnqb QB CK nqb VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnqbd nqb D VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpqb QB ckb pqb VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpqbd pqb D VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnq Q CK nq VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnqd nq DB VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpq Q ckb pq VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpqd pq DB VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* keeper, only holds the state while CK is low
* long and narrow, so the clocked inverters overrule it without a fight
xkqn Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkqp Q QB VDDD VDDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkqbn QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkqbp QB Q VDDD VDDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads until the block is drawn
cwckb ckb VSS 1f
cwq Q VSS 2f
cwqb QB VSS 2f
.ends piadac_latch_core

* switch drivers
* one inverter from the core to the switch gates. the 8-unit driver takes about 50 fF (eight
* switch gates of 2 um and the line) and its gate edges are 63 ps rising and 72 ps falling at tt,
* set mostly by the core's own edge. the smaller drivers scale with their load and were trimmed
* in the latch bench until their crossings land within 2 ps of the 8-unit cells at tt. gate-only
* fill devices give every core the load of the 8-unit driver.

.subckt piadac_latch D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core
* pull-up three times the pull-down: fast rising gate, high crossing
xswn SW qb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xswp SW qb VDDD VDDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xswbn SWB q VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
.ends piadac_latch

.subckt piadac_latch4 D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core
* a little over half the 8-unit driver, since the line does not halve
xswn SW qb VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xswp SW qb VDDD VDDD sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xswbn SWB q VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* fill
xfn VSS qb VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xfp VDDD qb VDDD VDDD sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
xfbn VSS q VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xfbp VDDD q VDDD VDDD sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
.ends piadac_latch4

.subckt piadac_latch2 D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core
* a third of the 8-unit driver for a quarter of its switch gates, the line being the rest
xswn SW qb VSS VSS sg13_lv_nmos w=0.95u l=0.13u as=0.323p ad=0.323p ps=2.58u pd=2.58u
xswp SW qb VDDD VDDD sg13_lv_pmos w=2.85u l=0.13u as=0.969p ad=0.969p ps=6.38u pd=6.38u
xswbn SWB q VSS VSS sg13_lv_nmos w=0.95u l=0.13u as=0.323p ad=0.323p ps=2.58u pd=2.58u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=2.85u l=0.13u as=0.969p ad=0.969p ps=6.38u pd=6.38u
* fill
xfn VSS qb VSS VSS sg13_lv_nmos w=2.05u l=0.13u as=0.697p ad=0.697p ps=4.78u pd=4.78u
xfp VDDD qb VDDD VDDD sg13_lv_pmos w=6.15u l=0.13u as=2.091p ad=2.091p ps=12.98u pd=12.98u
xfbn VSS q VSS VSS sg13_lv_nmos w=2.05u l=0.13u as=0.697p ad=0.697p ps=4.78u pd=4.78u
xfbp VDDD q VDDD VDDD sg13_lv_pmos w=6.15u l=0.13u as=2.091p ad=2.091p ps=12.98u pd=12.98u
.ends piadac_latch2

.subckt piadac_latch1 D DB CK SW SWB VDDD VSS
xcore D DB CK q qb VDDD VSS piadac_latch_core
* a fifth of the 8-unit driver for one switch gate and 3 fF of line
xswn SW qb VSS VSS sg13_lv_nmos w=0.62u l=0.13u as=0.2108p ad=0.2108p ps=1.92u pd=1.92u
xswp SW qb VDDD VDDD sg13_lv_pmos w=1.86u l=0.13u as=0.6324p ad=0.6324p ps=4.4u pd=4.4u
xswbn SWB q VSS VSS sg13_lv_nmos w=0.62u l=0.13u as=0.2108p ad=0.2108p ps=1.92u pd=1.92u
xswbp SWB q VDDD VDDD sg13_lv_pmos w=1.86u l=0.13u as=0.6324p ad=0.6324p ps=4.4u pd=4.4u
* fill
xfn VSS qb VSS VSS sg13_lv_nmos w=2.38u l=0.13u as=0.8092p ad=0.8092p ps=5.44u pd=5.44u
xfp VDDD qb VDDD VDDD sg13_lv_pmos w=7.14u l=0.13u as=2.4276p ad=2.4276p ps=14.96u pd=14.96u
xfbn VSS q VSS VSS sg13_lv_nmos w=2.38u l=0.13u as=0.8092p ad=0.8092p ps=5.44u pd=5.44u
xfbp VDDD q VDDD VDDD sg13_lv_pmos w=7.14u l=0.13u as=2.4276p ad=2.4276p ps=14.96u pd=14.96u
.ends piadac_latch1
