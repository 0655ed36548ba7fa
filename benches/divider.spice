hushspur divider bench: prescaler and counters from a differential sine

* Corner lines for hand runs (signoff supplies its own)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../analog/presc.spice
.include ../analog/counters.spice
.include ../analog/pfd.spice
.include driver.spice
.include sg13g2_stdcell.spice

.options method=trap
.param fin=5.8e9 amplitude=0.2 swallow=0

* Supplies, one a block so each power is read alone. The logic supplies ramp up in 200 ps:
* with them at their final value the operating point fails to converge, because the TSPC
* flip-flops leave floating nodes while the prescaler's output sits high.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vdd_presc vdd_presc 0 {vdd}
Vdd_counters vdd_counters 0 pwl(0 0 200p {vdd})
Ipresc vdd ibias 50u

* The oscillator is an ideal sine of 0.8 V peak-peak differential around vdd/2, each side
* driven through 100 ohm of rppd as its source impedance.
Vosc_p osc_p 0 sin({vdd/2} {amplitude} {fin} 0 0 0)
Vosc_n osc_n 0 sin({vdd/2} {amplitude} {fin} 0 0 180)
Xrsource_p osc_p inp 0 rppd w=2u l=0.5u b=0
Xrsource_n osc_n inn 0 rppd w=2u l=0.5u b=0
cwire_inp inp 0 30f
cwire_inn inn 0 30f

* divider under test
Xpresc inp inn mc ibias clk vdd_presc 0 presc
Xcounters clk s mc fb fb_cnt vdd_counters 0 counters
cwire_clk clk 0 40f
cwire_mc mc 0 20f
cwire_fb fb 0 60f
cwire_fb_cnt fb_cnt 0 100f

* Loads: the PFD's fb input, a logic input on fb_cnt, and two kit inverters for the
* frequency counter's clk pin (two NAND inputs and a latch), whose 14 bits would triple the run.
* ref is held low, so the PFD's fb flip-flop only sets.
Vref_source ref_source 0 0
Xref_driver ref_source ref vdd 0 bench_driver
Xpfd ref fb up dn vdd 0 pfd
Xfcount_load1 fcount_in1 clk vdd 0 sg13g2_inv_2
Xfcount_load2 fcount_in2 clk vdd 0 sg13g2_inv_2
Xlogic_load logic_in fb_cnt vdd 0 sg13g2_inv_1

* swallow count S through a real driver
Vs_source s_source 0 pwl(0 0 200p {swallow*vdd})
Xs_driver s_source s vdd 0 bench_driver

.control
set num_threads=1

* Vectors that live across runs are made here, before the first analysis, so that they sit
* in the const plot; a vector made after a tran vanishes when the next tran becomes current.
let n_meas = vector(2)
let s_value = 0
let fin_now = 0
let tstep = 0
let tstop = 0
let vhalf = 0
let t_first = 0
let t_last = 0
let presc_power_mw = 0
let counters_power_mw = 0
let mc_loop_ps = 0
let fb_duty = 0
let fb_rise_ps = 0
let v10 = 0
let v90 = 0
let f_max_ghz = 0
let still_good = 1
let f_try = 0
let k = 0
let k_next = 0
let t_a = 0
let t_b = 0

* division ratio at 5.8 GHz, S = 0 then S = 1
while s_value < 2
  alterparam swallow = $&s_value
  alterparam fin = 5.8e9
  reset
  let fin_now = 5.8e9
  let tstep = 1/(50*fin_now)
  let tstop = 4.7*29/fin_now
  tran $&tstep $&tstop 0 $&tstep
  meas tran vsupply avg v(vdd) from=1n to=$&tstop
  let vhalf = vsupply/2
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(fb)=$&vhalf rise=2
  meas tran t_last when v(fb)=$&vhalf rise=5
  let n_value = (t_last - t_first)/3*fin_now
  let n_meas[s_value] = n_value
  if s_value = 1
    meas tran i_presc avg i(Vdd_presc) from=$&t_first to=$&t_last
    meas tran i_counters avg i(Vdd_counters) from=$&t_first to=$&t_last
    let presc_power_mw = -i_presc*vsupply*1000
    let counters_power_mw = -i_counters*vsupply*1000
    * mc_loop_ps: from the clk rise that starts (or ends) the swallow cycle, at the counters'
    * clk pin, to the mc rise (or fall) at the prescaler's pin, the slower of the two. The
    * prescaler takes mc in about four input cycles after the edge that starts its output
    * rise, less its CML-to-CMOS delay; the f_max sweep below checks that window at speed.
    meas tran t_mc_rise when v(mc)=$&vhalf rise=2
    let t_from = t_mc_rise - 600p
    meas tran t_clk_rise when v(clk)=$&vhalf rise=1 td=$&t_from
    meas tran t_mc_fall when v(mc)=$&vhalf fall=1 td=$&t_mc_rise
    let t_from = t_mc_fall - 600p
    meas tran t_clk_fall when v(clk)=$&vhalf rise=1 td=$&t_from
    let delay_rise = t_mc_rise - t_clk_rise
    let delay_fall = t_mc_fall - t_clk_fall
    let mc_loop_ps = 1e12*delay_rise
    if delay_fall > delay_rise
      let mc_loop_ps = 1e12*delay_fall
    end
    meas tran fb_rise3 when v(fb)=$&vhalf rise=3
    meas tran fb_rise4 when v(fb)=$&vhalf rise=4
    meas tran fb_fall3 when v(fb)=$&vhalf fall=1 td=$&fb_rise3
    let fb_duty = (fb_fall3 - fb_rise3)/(fb_rise4 - fb_rise3)
    let v10 = 0.1*vsupply
    let v90 = 0.9*vsupply
    let t_from = fb_rise3 - 200p
    meas tran fb_t10 when v(fb)=$&v10 rise=1 td=$&t_from
    meas tran fb_t90 when v(fb)=$&v90 rise=1 td=$&t_from
    let fb_rise_ps = 1e12*(fb_t90 - fb_t10)
  end
  let s_value = s_value + 1
end
let n_s0 = floor(n_meas[0]*1000 + 0.5)/1000
let n_s1 = floor(n_meas[1]*1000 + 0.5)/1000
echo "n_s0 = $&n_s0"
echo "n_s1 = $&n_s1"
let presc_power_mw = floor(presc_power_mw*1000 + 0.5)/1000
let counters_power_mw = floor(counters_power_mw*1000 + 0.5)/1000
let mc_loop_ps = floor(mc_loop_ps*10 + 0.5)/10
let fb_duty = floor(fb_duty*1000 + 0.5)/1000
let fb_rise_ps = floor(fb_rise_ps*10 + 0.5)/10
echo "presc_power_mw = $&presc_power_mw"
echo "counters_power_mw = $&counters_power_mw"
echo "mc_loop_ps = $&mc_loop_ps"
echo "fb_duty = $&fb_duty"
echo "fb_rise_ps = $&fb_rise_ps"

* Highest input frequency of 6.5, 7.0, 7.5 and 8.0 GHz that still gives fb periods of exactly
* 29 input cycles. The sweep climbs from 7.0 GHz and stops at the first failure; 6.5 GHz is run
* only when 7.0 GHz fails.
let f_try = 7.0e9
while f_try > 6e9
  alterparam swallow = 1
  alterparam fin = $&f_try
  reset
  let tstep = 1/(50*f_try)
  let tstop = 4.7*29/f_try
  tran $&tstep $&tstop 0 $&tstep
  meas tran vsupply avg v(vdd) from=1n to=$&tstop
  let vhalf = vsupply/2
  let still_good = 1
  let k = 2
  while k < 5
    let k_next = k + 1
    let t_a = -1
    let t_b = -1
    meas tran t_a when v(fb)=$&vhalf rise=$&k
    meas tran t_b when v(fb)=$&vhalf rise=$&k_next
    if t_a < 0
      let still_good = 0
    end
    if abs((t_b - t_a)*f_try - 29) > 0.5
      let still_good = 0
    end
    let k = k + 1
  end
  if still_good = 1
    let f_max_ghz = f_try/1e9
    if f_try < 6.9e9
      let f_try = 0
    else
      let f_try = f_try + 0.5e9
    end
    if f_try > 8.1e9
      let f_try = 0
    end
  else
    if f_try = 7.0e9
      let f_try = 6.5e9
    else
      let f_try = 0
    end
  end
end
echo "f_max_ghz = $&f_max_ghz"
.endc
.end
