.subckt piadac_bias IREF VBN VBC VDDA VSS

* reference branch
* two unit sources at IREF/2 each, gates on the cascode drain (wide-swing mirror)
xref1 nref VBN VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xref2 nref VBN VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascodes copy the array's, so the sources sit at the array's drain voltage
xrefc1 IREF VBC nref VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefc2 IREF VBC nref VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gate tie from the pin, carries no dc current
xtie IREF VBN VSS rsil w=2u l=2u

* cascode bias branch
* one unit copy sinks IREF/2 from a pmos mirror. it has no cascode of its own: a cascode biased
* from VBC made a loop with a stable state at zero current, which a failed operating point found.
xbsrc nmirror VBN VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* wide pmos keeps VSD above saturation at ss_cold
xmirror1 nmirror nmirror VDDA VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmirror2 VBC nmirror VDDA VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* diode sets VBC. at 1.5 um the drawn array's cascodes ran out of room at the lowest output at
* ss_hot and the ramp read 0.51 LSB there; 2 um lowers VBC by about 65 mV and gives 0.41 LSB
xdiode VBC VBC VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling, 2 pF each
xdecn VBN VSS cap_cmim w=36.5u l=36.5u
xdecc VBC VSS cap_cmim w=36.5u l=36.5u

* estimated wire loads
cwnref nref VSS 3f
cwnmirror nmirror VSS 4f
.ends piadac_bias
