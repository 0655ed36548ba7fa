hushspur fcount long count, 3.84 us at 1.45 GHz with a late second read

* fast and hot at high supply, where the counter's nodes leak most
.param vdd=1.26
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 125

.include ../analog/fcount.spice
.include driver.spice

* count window and clock
.param fclk=1.45e9 ncount=5568 kopen=30
.param period={1/fclk}
.param topen={1n+(kopen+0.4)*period}
.param tclose={topen+ncount*period}
.param tread={tclose+20n}
.param tread_late={tclose+200n}
.param tstop={tread_late+2n}

* supplies
vdd vdd 0 {vdd}
vdd_fcount vdd_fcount 0 {vdd}

* prescaler output
vclk clksrc 0 pulse(0 {vdd} 1n 40p 40p {period/2-40p} {period})
xclk_driver clksrc clk vdd 0 bench_driver
cwire_clk clk 0 40f

* gate and clear from the logic
vgate gatesrc 0 pwl(0 0 {topen} 0 {topen+40p} {vdd} {tclose} {vdd} {tclose+40p} 0)
xgate_driver gatesrc gate vdd 0 bench_driver
vclear clearsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xclear_driver clearsrc clear vdd 0 bench_driver
cwire_gate gate 0 20f
cwire_clear clear 0 20f

xdut clk gate clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd_fcount 0 fcount

* routes to the logic
cwire_q13 q13 0 20f
cwire_q12 q12 0 20f
cwire_q11 q11 0 20f
cwire_q10 q10 0 20f
cwire_q9 q9 0 20f
cwire_q8 q8 0 20f
cwire_q7 q7 0 20f
cwire_q6 q6 0 20f
cwire_q5 q5 0 20f
cwire_q4 q4 0 20f
cwire_q3 q3 0 20f
cwire_q2 q2 0 20f
cwire_q1 q1 0 20f
cwire_q0 q0 0 20f

.csparam vsup={vdd}
.csparam tstop={tstop}
.csparam topen={topen}
.csparam tclose={tclose}
.csparam tread={tread}
.csparam tread_late={tread_late}
.csparam period={period}
.csparam ncount={ncount}
.options method=trap

.control
let tmax = period/15
tran $&tmax $&tstop 0 $&tmax
let vmid = vsup/2

* count read 20 ns and 200 ns after the gate closes
let count = 0
let count_late = 0
foreach k 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran bit$k find v(q$k) at=$&tread
  meas tran late$k find v(q$k) at=$&tread_late
  let count = count + (bit$k gt vmid)*2^$k
  let count_late = count_late + (late$k gt vmid)*2^$k
end
let tstart_pwr = topen + 50n
let tstop_pwr = tclose - 10n
meas tran icount avg i(vdd_fcount) from=$&tstart_pwr to=$&tstop_pwr
let power_mw = -icount*vsup*1e3
let error = abs(count - ncount)
if abs(count_late - ncount) gt error
  let error = abs(count_late - ncount)
end
echo "fcount_expected = $&ncount"
echo "fcount_read = $&count"
echo "fcount_read_late = $&count_late"
echo "fcount_error = $&error"
echo "fcount_power_mw = $&power_mw"
.endc

.end
