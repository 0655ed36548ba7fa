cd /build/signoff/hushspur/spec/vco/tt && stdbuf -oL ngspice -b run.sp
