piadac static transfer, 64 codes as a staircase at 1 GS/s with the clock running
* the master and de-glitch latches in series pass nothing with CLK stopped, so each level is
* captured by a CK edge and read just before the edge that captures the next code
.param fs=1e9 clkon=1
* one code a period from the first launch, two where VDDA is 1.08 V (ss): at ss, 85 C one period
* left the larger carries up to 0.05 LSB short of their level
.param periods={vdd < 1.15 ? 2 : 1}
.func code_at(n) {max(0, min(63, floor(n/periods + 1e-6)))}
.csparam tstop={64*periods/fs + 1.3n}
.include harness.inc

* the load currents are inner vectors of the rsil model, which a named .save does not reach,
* so everything is kept and only the needed vectors are written
.save all
.option method=gear reltol=1e-3

.control
set num_threads=1
tran 20p $&tstop 0 20p
let vdiff = v(outn) - v(outp)
let iarray = "n.xdut.xloadp.nr1#flow(b_re1)" + "n.xdut.xloadn.nr1#flow(b_re1)"
let ck = v(xdut.ck1)
let gate1 = v(xdut.sw1)
let gate2 = v(xdut.swb1)
let gate3 = v(xdut.sw2)
let gate4 = v(xdut.swb2)
let gate5 = v(xdut.sw3)
let gate6 = v(xdut.swb3)
let gate7 = v(xdut.sw4)
let gate8 = v(xdut.swb4)
let gate9 = v(xdut.sw5)
let gate10 = v(xdut.swb5)
let gate11 = v(xdut.sw6)
let gate12 = v(xdut.swb6)
let gate13 = v(xdut.sw7)
let gate14 = v(xdut.swb7)
let gate15 = v(xdut.sw8)
let gate16 = v(xdut.swb8)
let gate17 = v(xdut.sw9)
let gate18 = v(xdut.swb9)
let gate19 = v(xdut.sw10)
let gate20 = v(xdut.swb10)
write static.raw vdiff iarray ck vddd gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 gate16 gate17 gate18 gate19 gate20
.endc
.end
