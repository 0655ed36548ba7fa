cd /build/signoff/hushspur/spec/vco/ff_cold && stdbuf -oL ngspice -b run.sp
