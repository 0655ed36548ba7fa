hushspur refbuf and refdiv2 bench

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include driver.spice
.include ../analog/refbuf.spice
.include ../analog/refdiv2.spice
.include ../analog/pfd.spice

* supplies, one a block for power
vdd vdd 0 {vdd}
vdd_refbuf vdd_refbuf 0 {vdd}
vdd_refdiv2 vdd_refdiv2 0 {vdd}

* external 200 MHz reference with 50 ps edges, bond and route
vsrc src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xdref src ref_in vdd 0 bench_driver
cwire_ref_in ref_in 0 100f

* reset from the logic, released mid-cycle, asserted again while clk100 is high
vrst rstsrc 0 pwl(0 0 21.3n 0 21.35n {vdd} 127.7n {vdd} 127.75n 0)
xdrst rstsrc rst_n vdd 0 bench_driver

* blocks under test
xrefbuf ref_in ref vdd_refbuf 0 refbuf
xrefdiv2 ref clk100 rst_n vdd_refdiv2 0 refdiv2

* ref loads: the PFD, fed a feedback edge near lock, and 30 um of route
vfbsrc fbsrc 0 pulse(0 {vdd} 1.1n 50p 50p 2.45n 5n)
xdfb fbsrc fb vdd 0 bench_driver
cwire_fb fb 0 60f
xpfd ref fb up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f
cwire_ref ref 0 60f

* clock tree input of the logic
cwire_clk100 clk100 0 50f

.csparam vsup={vdd}
.options method=trap
.control
tran 10p 160n
let v20 = 0.2*vsup
let v50 = 0.5*vsup
let v80 = 0.8*vsup

* reference edges and delay
meas tran ref_rise trig v(ref) val=$&v20 rise=20 targ v(ref) val=$&v80 rise=20
meas tran ref_fall trig v(ref) val=$&v80 fall=20 targ v(ref) val=$&v20 fall=20
meas tran dly_rise trig v(ref_in) val=$&v50 rise=20 targ v(ref) val=$&v50 rise=20
meas tran dly_fall trig v(ref_in) val=$&v50 fall=20 targ v(ref) val=$&v50 fall=20
meas tran irefbuf avg i(vdd_refbuf) from=40n to=120n

* divider: eight periods, from the third after reset release
meas tran tc1 when v(clk100)=$&v50 rise=3
meas tran tc9 when v(clk100)=$&v50 rise=11
meas tran tf1 when v(clk100)=$&v50 fall=3
meas tran irefdiv2 avg i(vdd_refdiv2) from=40n to=120n
meas tran clk_reset_max max v(clk100) from=0 to=21.3n
meas tran clk_reassert_max max v(clk100) from=130n to=160n

let ref_rise_ps = ref_rise*1e12
let ref_fall_ps = ref_fall*1e12
let refbuf_delay_ps = (dly_rise+dly_fall)/2*1e12
let refbuf_power_mw = -irefbuf*vsup*1e3
let clk100_mhz = 8/(tc9-tc1)*1e-6
let clk100_duty_pct = (tf1-tc1)/((tc9-tc1)/8)*100
let refdiv2_power_mw = -irefdiv2*vsup*1e3
let clk100_reset_ok = (clk_reset_max lt 0.1*vsup) * (clk_reassert_max lt 0.1*vsup) * (tc1 gt 21.3e-9)
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "refbuf_delay_ps = $&refbuf_delay_ps"
echo "refbuf_power_mw = $&refbuf_power_mw"
echo "clk100_mhz = $&clk100_mhz"
echo "clk100_duty_pct = $&clk100_duty_pct"
echo "refdiv2_power_mw = $&refdiv2_power_mw"
echo "clk100_reset_ok = $&clk100_reset_ok"
.endc

.end
