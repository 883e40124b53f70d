.subckt piadac_clock CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 VDDD VSS

* the pmos is about twice the nmos in every stage and near three times in the tree drivers, so
* rising and falling delays match and CK keeps the duty of CLK at the cells

* insertion, the decoder's own gates
* an input inverter, a nor and a nand with one input tied and inverters, as on the decoder's
* paths, so the insertion follows the decoder over the corners
* 9 um of gate keeps the CLK pin under 30 fF (17.6 fF in the timing bench at tt)
xinn s1 CLK VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinp s1 CLK VDDD VDDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnor s2 s1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnortie s2 VSS VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnorp1 s2 s1 m1 VDDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnorp2 m1 VSS VDDD VDDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* s5 and s6 set the insertion between the 1 GS/s setup limit at ff_hot and the 2 GS/s hold
* limit at ss_hot, where the window is narrowest
xnandn s3 s2 m2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnandtie m2 VDDD VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnandp s3 s2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnandptie s3 VDDD VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs5n s5 s3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xs5p s5 s3 VDDD VDDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xs6n s6 s5 VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xs6p s6 s5 VDDD VDDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xs4n s4 s6 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs4p s4 s6 VDDD VDDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* phase split
* CK takes one inverter where CKB takes an always-on transmission gate, so both have three
* stages from s4
* a1 and the gate are sized so that CK and CKB leave the pre-drivers within a few ps
xan a1 s4 VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xap a1 s4 VDDD VDDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtgn b1 VDDD s4 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtgp b1 VSS s4 VDDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* pre-drivers
* they drive 44 and 49 um of tree-driver gate with edges well inside a half period at 2 GS/s
xa2n a2 a1 VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa2p a2 a1 VDDD VDDD sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xb2n b2 b1 VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb2p b2 b1 VDDD VDDD sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
* cross-coupled pair that pulls the two crossings together
xxan b2 a2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxap b2 a2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxbn a2 b2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxbp a2 b2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tree drivers
* CK carries 14 um of clocked gate a cell and CKB 16 um. a single pmos finger wider than about
* 16 um loses most of its drive in the kit's model, so the pmos are drawn in fingers
xckn ck a2 VSS VSS sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xckp ck a2 VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xckbn ckb b2 VSS VSS sg13_lv_nmos w=13u l=0.13u as=4.42p ad=4.42p ps=26.68u pd=26.68u
xckbp ckb b2 VDDD VDDD sg13_lv_pmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* estimated wire loads until the block is drawn
cws1 s1 VSS 1f
cws2 s2 VSS 1f
cws3 s3 VSS 1f
cws5 s5 VSS 1f
cws6 s6 VSS 1f
cws4 s4 VSS 1f
cwa1 a1 VSS 1f
cwb1 b1 VSS 1f
cwa2 a2 VSS 2f
cwb2 b2 VSS 2f
* trunks from the drivers to the centre of the cell row
cwck ck VSS 5f
cwckb ckb VSS 5f
* ten equal branches a phase, 30 um of metal 2 each
rwck1 ck CK1 10
rwck2 ck CK2 10
rwck3 ck CK3 10
rwck4 ck CK4 10
rwck5 ck CK5 10
rwck6 ck CK6 10
rwck7 ck CK7 10
rwck8 ck CK8 10
rwck9 ck CK9 10
rwck10 ck CK10 10
cwck1 CK1 VSS 5f
cwck2 CK2 VSS 5f
cwck3 CK3 VSS 5f
cwck4 CK4 VSS 5f
cwck5 CK5 VSS 5f
cwck6 CK6 VSS 5f
cwck7 CK7 VSS 5f
cwck8 CK8 VSS 5f
cwck9 CK9 VSS 5f
cwck10 CK10 VSS 5f
rwckb1 ckb CKB1 10
rwckb2 ckb CKB2 10
rwckb3 ckb CKB3 10
rwckb4 ckb CKB4 10
rwckb5 ckb CKB5 10
rwckb6 ckb CKB6 10
rwckb7 ckb CKB7 10
rwckb8 ckb CKB8 10
rwckb9 ckb CKB9 10
rwckb10 ckb CKB10 10
cwckb1 CKB1 VSS 5f
cwckb2 CKB2 VSS 5f
cwckb3 CKB3 VSS 5f
cwckb4 CKB4 VSS 5f
cwckb5 CKB5 VSS 5f
cwckb6 CKB6 VSS 5f
cwckb7 CKB7 VSS 5f
cwckb8 CKB8 VSS 5f
cwckb9 CKB9 VSS 5f
cwckb10 CKB10 VSS 5f
.ends piadac_clock
