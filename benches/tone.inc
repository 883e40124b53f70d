* coherent tone: code = round(31.5 + 31.5 sin(2 pi tone n / 128)), 8 periods to settle, 128 to measure
* the short pi rounds the two zero crossings of the measured record to 32 and 31, which keeps it odd-symmetric;
* rounding both to 32 would add an even-order spur of its own
.func code_at(n) {floor(31.5 + 31.5*sin(2*3.14159265358979*tone*n/128) + 0.5)}
.include harness.inc

.save v(outp) v(outn) v(vdda) v(vddd) i(vdda) i(vddd)
.option method=gear reltol=1e-3
* 20 ps steps at most at 1 GS/s and 10 ps at 2 GS/s; the error control refines the edges
.csparam tstop={136.1/fs}
.csparam tmax={20e-12*min(1, 1e9/fs)}

.control
set num_threads=1
tran 2p $&tstop 0 $&tmax
let vdiff = v(outn) - v(outp)
let power_vdda = -v(vdda)*i(vdda)
let power_vddd = -v(vddd)*i(vddd)
write spectrum.raw vdiff power_vdda power_vddd
.endc
