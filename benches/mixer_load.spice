* Mixer LO-port load for the LO buffer bench
.subckt mixer_load lo vss

* two switch gates, source and drain held at the 0.6 V mixer bias
vbias mixer_bias vss 0.6
XMswitch_a mixer_bias lo mixer_bias vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMswitch_b mixer_bias lo mixer_bias vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* about 10 um of route
cwire_lo lo vss 20f
.ends mixer_load
