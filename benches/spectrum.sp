piadac spectrum, coherent tone at bin 61 of 128, 1 GS/s
.param fs=1e9 tone=61 clkon=1
.include tone.inc
.end
