hushspur loop on behavioural blocks (debugging deck, not the IP)

* loop values under test
.param vdd=1.2 fref=200e6 ndiv=29 kv=300e6 vlock=0.6 f0=5.8e9
.param icp=300e-6 ratio=1.2 tinv=20e-12 tpfd=200e-12
.param c1=1p r2=8.5k c2=21p r3=2k c3=0.4p cport=0.35p
.param tlate=100e-12 vstart=0.62

* reference, 100 ps late against the first feedback edge at 2.5 ns
vref ref 0 pulse(0 {vdd} {2.5n+tlate-10p} 20p 20p {0.5/fref-20p} {1/fref})

* oscillator phase in cycles, integrated from the tuning voltage
bfreq 0 ph i={f0 + kv*(v(vtune)-vlock)}
cph ph 0 1 ic={-2.5n*f0}
* feedback edge where the divided phase wraps
bfb fb 0 v={vdd/2*(1+tanh(40*sin(2*pi*(v(ph)/ndiv))))}

* tristate PFD with reset delay
aref [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-13 fall_delay=1e-13)
aup one dref nul rst dup dupb dff1
adn one dfb nul rst ddn ddnb dff1
.model dff1 d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
aone one done
.model done d_pullup
anul nul dnul
.model dnul d_pulldown
aand [dup ddn] rst and1
.model and1 d_and(rise_delay={tpfd} fall_delay=1e-13)
* UP current starts t_inv late
adly dup dupd buf1
.model buf1 d_buffer(rise_delay={tinv} fall_delay={tinv})
abr [dupd ddn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)

* ratioed pump
bcp 0 cpout i={icp*v(upa) - icp*ratio*v(dna)}

* third-order filter
* tuning line preset off lock
cc1 cpout 0 {c1} ic={vstart}
rr2 cpout n2 {r2}
cc2 n2 0 {c2} ic={vstart}
rr3 cpout vtune {r3}
cc3 vtune 0 {c3+cport} ic={vstart}

.control
set num_threads=1
tran 5p 3u 0 5p uic
wrdata loop_behavioural.txt v(ref) v(fb) v(vtune)
.endc
.end
