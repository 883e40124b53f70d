.subckt piadac_clock CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 VDDD VSS

* every stage is skewed toward the edges that close the latches (CLK rising), so the latches
* close early for hold and open late for setup. a balanced chain left -7 ps of hold at ff_hot.
* a stronger skew widens both margins but leaves CK a runt pulse at 2 GS/s at the slow corners

* input stage
* strong nmos for CLK rising, about 20 fF at the pin
xinn clkn CLK VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xinp clkn CLK VDDD VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* middle inverter
* strong pmos for the same edge
xmidn clkp clkn VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmidp clkp clkn VDDD VDDD sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* tree driver
* ten latch clock inputs and 55 fF of tree; the latches close about 115 ps after CLK rises at tt
xdrvn root clkp VSS VSS sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xdrvp root clkp VDDD VDDD sg13_lv_pmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u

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
