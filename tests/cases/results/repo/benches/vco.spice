test case oscillator deck
xvco vt outp outn vdd 0 vco
xlobuf outp outn lo_p lo_n vdd 0 lobuf
.end
