hushspur fcount bench, 1.28 us count at 1.45 GHz, shorter count at 1.2 GHz

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../analog/fcount.spice
.include driver.spice

* count window and clock
.param fclk=1.45e9 ncount=1856 kopen=30
.param period={1/fclk}
.param topen={1n+(kopen+0.4)*period}
.param tclose={topen+ncount*period}
.param tread={tclose+20n}
.param tstop={tread+2n}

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
.csparam period={period}
.csparam ncount={ncount}
.options method=trap

.control
let worst_error = 0
foreach run 1 2
  if $run = 2
    alterparam fclk=1.2e9
    alterparam ncount=768
    reset
  end
  let tmax = period/15
  tran $&tmax $&tstop 0 $&tmax
  let vmid = vsup/2
  let count = 0
  foreach k 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran bit$k find v(q$k) at=$&tread
    let count = count + (bit$k gt vmid)*2^$k
  end
  let tstart_pwr = topen + 50n
  let tstop_pwr = tclose - 10n
  let tidle = tclose + 10n
  let tidle_end = tidle + 10*period
  meas tran icount avg i(vdd_fcount) from=$&tstart_pwr to=$&tstop_pwr
  meas tran iidle avg i(vdd_fcount) from=$&tidle to=$&tidle_end
  let error = count - ncount
  let power_mw = -icount*vsup*1e3
  let idle_mw = -iidle*vsup*1e3
  if abs(error) gt worst_error
    let worst_error = abs(error)
  end
  if $run = 1
    echo "fcount_expected = $&ncount"
    echo "fcount_read = $&count"
    echo "fcount_power_mw = $&power_mw"
    echo "fcount_idle_mw = $&idle_mw"
  else
    echo "fcount_expected_1g2 = $&ncount"
    echo "fcount_read_1g2 = $&count"
    echo "fcount_power_1g2_mw = $&power_mw"
  end
end
echo "fcount_error = $&worst_error"
.endc

.end
