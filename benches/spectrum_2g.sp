piadac spectrum, coherent tone at bin 61 of 128, 2 GS/s
.param fs=2e9 tone=61 clkon=1
.include tone.inc
.end
