bias bench: pump-current DAC, tails, power, start-up, temperature and supply

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../analog/bias.spice
.include driver.spice

.param vdd=1.2

* supplies ramp in 100 ns for the start-up run, op uses the dc value
Vdd vdd 0 DC {vdd} PWL(0 0 100n {vdd})
Vlogic vlogic 0 DC {vdd} PWL(0 0 100n {vdd})

* code bits, each scaled 0 or 1 from the logic supply and restored by two inverters
Ecode5 code5_in 0 vlogic 0 0
Ecode4 code4_in 0 vlogic 0 1
Ecode3 code3_in 0 vlogic 0 1
Ecode2 code2_in 0 vlogic 0 0
Ecode1 code1_in 0 vlogic 0 0
Ecode0 code0_in 0 vlogic 0 0
xdrive5 code5_in icp_code5 vlogic 0 bench_driver
xdrive4 code4_in icp_code4 vlogic 0 bench_driver
xdrive3 code3_in icp_code3 vlogic 0 bench_driver
xdrive2 code2_in icp_code2 vlogic 0 bench_driver
xdrive1 code1_in icp_code1 vlogic 0 bench_driver
xdrive0 code0_in icp_code0 vlogic 0 bench_driver

xdut icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 icp ivco ipresc ilobuf vdd 0 bias

* route to each consumer
cwire_icp icp 0 100f
cwire_ivco ivco 0 100f
cwire_ipresc ipresc 0 100f
cwire_ilobuf ilobuf 0 100f

* consumer diodes behind current probes
Vprobe_icp icp icp_load 0
Vprobe_ivco ivco ivco_load 0
Vprobe_ipresc ipresc ipresc_load 0
Vprobe_ilobuf ilobuf ilobuf_load 0
xload_icp icp_load icp_load 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ivco ivco_load ivco_load 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ipresc ipresc_load ipresc_load 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ilobuf ilobuf_load ilobuf_load 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loop-filter resistor R2 for the Icp*R2 spread
Vr2 r2_top 0 DC 1
xr2 r2_top 0 0 rppd w=1u l=32.8u b=0

.control
set num_threads=1
option method=trap
if $?temp
  set deck_temp = $temp
else
  set deck_temp = 27
end

* every code, 0 to 63
let codes = vector(64)
let icp_all = 0*codes
let steps = 0*codes
let before = 0
let k = 0
while k < 64
  let b5 = floor(k/32)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alter ecode5 gain = $&b5
  alter ecode4 gain = $&b4
  alter ecode3 gain = $&b3
  alter ecode2 gain = $&b2
  alter ecode1 gain = $&b1
  alter ecode0 gain = $&b0
  op
  let now = i(vprobe_icp)
  let icp_all = icp_all + (codes eq k)*now
  if k > 0
    let steps = steps + (codes eq k)*(now - before)
  end
  let before = now
  let k = k + 1
end

* linearity over the codes in use
let icp8 = icp_all[8]*1e6
let icp24 = icp_all[24]*1e6
let icp63 = icp_all[63]*1e6
let lsb = (icp_all[63] - icp_all[0])/63
let dnl = (steps/lsb - 1)*(codes gt 0)
let dnl_max = vecmax(abs(dnl))
let in_use = codes ge 8
let ideal = (codes + (codes eq 0))*icp_all[24]/24
let proportion_error = 100*vecmax(abs((icp_all/ideal - 1)*in_use))
let monotonic = vecmin(steps + (codes eq 0)*lsb) gt 0
echo "icp8_ua = $&icp8"
echo "icp24_ua = $&icp24"
echo "icp63_ua = $&icp63"
echo "dnl_lsb_max = $&dnl_max"
echo "icp_proportion_err_pct = $&proportion_error"
echo "icp_monotonic = $&monotonic"

* code 24 for tails and power
alter ecode5 gain = 0
alter ecode4 gain = 1
alter ecode3 gain = 1
alter ecode2 gain = 0
alter ecode1 gain = 0
alter ecode0 gain = 0
op
set nominal_plot = $curplot
setplot const
let icp_final = {$nominal_plot}.i(vprobe_icp)
let ivco_final = {$nominal_plot}.i(vprobe_ivco)
let ipresc_final = {$nominal_plot}.i(vprobe_ipresc)
let ilobuf_final = {$nominal_plot}.i(vprobe_ilobuf)
let ivco = ivco_final*1e6
let ipresc = ipresc_final*1e6
let ilobuf = ilobuf_final*1e6
let power = -{$nominal_plot}.v(vdd)*{$nominal_plot}.i(vdd)*1e3
let vdd_nominal = {$nominal_plot}.v(vdd)
echo "ivco_ua = $&ivco"
echo "ipresc_ua = $&ipresc"
echo "ilobuf_ua = $&ilobuf"
echo "bias_power_mw = $&power"

* supply at both ends of the range
setplot const
let supply_spread = 0
foreach supply 1.14 1.26
  alter vdd dc = $supply
  alter vlogic dc = $supply
  op
  foreach probe vprobe_icp vprobe_ivco vprobe_ipresc vprobe_ilobuf
    let change = abs(i($probe)/{$nominal_plot}.i($probe) - 1)
    let supply_spread = (supply_spread + change + abs(supply_spread - change))/2
  end
end
let supply_spread = 100*supply_spread
echo "supply_spread_pct = $&supply_spread"
alter vdd dc = $&vdd_nominal
alter vlogic dc = $&vdd_nominal

* start-up from a 100 ns supply ramp, last time any output is outside 2 %
tran 1n 3u 0 1n
let miss_icp = abs(i(vprobe_icp)/icp_final - 1) gt 0.02
let miss_ivco = abs(i(vprobe_ivco)/ivco_final - 1) gt 0.02
let miss_ipresc = abs(i(vprobe_ipresc)/ipresc_final - 1) gt 0.02
let miss_ilobuf = abs(i(vprobe_ilobuf)/ilobuf_final - 1) gt 0.02
let miss = (miss_icp + miss_ivco + miss_ipresc + miss_ilobuf) gt 0
let startup = vecmax(time*miss)*1e6
let end_error = 100*abs(i(vprobe_icp)[length(time) - 1]/icp_final - 1)
echo "startup_us = $&startup"
echo "startup_end_err_pct = $&end_error"

* temperature sweep at code 24
setplot const
let icp_temp = vector(3)*0
let r2_temp = vector(3)*0
let n = 0
foreach celsius -40 27 125
  option temp=$celsius
  op
  let icp_temp = icp_temp + (vector(3) eq n)*i(vprobe_icp)*1e6
  let r2_temp = r2_temp + (vector(3) eq n)*(-1/i(vr2))
  let n = n + 1
end
option temp=$deck_temp
let product = icp_temp*r2_temp
let product_spread = 100*vecmax(abs(product/product[1] - 1))
let icp_cold = icp_temp[0]
let icp_room = icp_temp[1]
let icp_hot = icp_temp[2]
let rise_hot = icp_temp[2]/icp_temp[1]
let r2_m40 = r2_temp[0]/r2_temp[1]
let r2_125 = r2_temp[2]/r2_temp[1]
let r2_room = r2_temp[1]/1e3
echo "icp24_m40_ua = $&icp_cold"
echo "icp24_27_ua = $&icp_room"
echo "icp24_125_ua = $&icp_hot"
echo "icp24_rise_125 = $&rise_hot"
echo "r2_27_kohm = $&r2_room"
echo "r2_ratio_m40 = $&r2_m40"
echo "r2_ratio_125 = $&r2_125"
echo "icpr2_spread_pct = $&product_spread"

reset
.endc

.end
