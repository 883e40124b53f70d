.subckt piadac_clock CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 VDDD VSS

* input stage
* same pin load as a data input
xinn clkn CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinp clkn CLK VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* middle inverter
xmidn clkp clkn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmidp clkp clkn VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* tree driver
xdrvn root clkp VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xdrvp root clkp VDDD VDDD sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u

* estimated wire loads until the block is drawn
cwclkn clkn VSS 1f
cwclkp clkp VSS 2f
* trunk from the driver to the centre of the latch row
cwroot root VSS 5f
* ten equal branches, 30 um of metal 2 each
rw1 root CK1 10
rw2 root CK2 10
rw3 root CK3 10
rw4 root CK4 10
rw5 root CK5 10
rw6 root CK6 10
rw7 root CK7 10
rw8 root CK8 10
rw9 root CK9 10
rw10 root CK10 10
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
.ends piadac_clock
