cd /build/signoff/hushspur/spec/vco/ss_hot && stdbuf -oL ngspice -b run.sp
