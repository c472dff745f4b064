sabrereadout loop spectrum, 250 Hz at -6 dBFS, 8192 cycles
.param amplitude=0.0501187 tone_hz=250 cycles=8192
.include spectrum.inc
.end
