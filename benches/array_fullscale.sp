piadac array full-scale current, every switch pair steered to OUTP, outputs held at 0.8 V
.include ../circuits/bias.spice

* supplies, reference current and bias
vdda vdda 0 {vdd}
iref vdda iref 63.5u
xbias iref vbn vbc vdda 0 piadac_bias

* switch gates at VDDD levels: SWk high, SWBk low
vhigh high 0 {vddd}
xdut high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 outp outn vbn vbc 0 piadac_array

* outputs held where the 200 ohm loads put them near full scale
voutp outp 0 0.8
voutn outn 0 0.8

.option method=gear reltol=1e-3

.control
set num_threads=1
op
* OUTP alone, so that an array whose outputs are swapped or shorted does not pass
let fullscale_ma = -i(voutp)*1e3
print fullscale_ma
.endc
.end
