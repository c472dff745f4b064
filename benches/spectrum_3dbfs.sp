sabrereadout loop spectrum, 500 Hz at -3 dBFS, 4096 cycles
.param amplitude=0.0707946 tone_hz=500 cycles=4096
.include spectrum.inc
.end
