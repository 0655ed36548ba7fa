hushspur phmon bench, UP/DN width difference swept through both windows

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include driver.spice
.include ../analog/refbuf.spice
.include ../analog/pfd.spice
.include ../analog/cp.spice
.include ../analog/phmon.spice

* fb runs 2 ps a cycle slower than ref, so the reference lead grows by 2 ps every cycle from
* far enough below zero to cross lock_lo
.param tref=5n tstep_lead=2p lead0=-100p ncycles=190
.param tfb={tref+tstep_lead}
.param tstop={(ncycles+1)*tref}

* supplies
vdd vdd 0 {vdd}
vdd_phmon vdd_phmon 0 {vdd}

* reference through the reference buffer, feedback through a copy of it so that
* the sweep starts near zero at every corner
vref refsrc 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
xdref refsrc ref_in vdd 0 bench_driver
cwire_ref_in ref_in 0 100f
xrefbuf ref_in ref vdd 0 refbuf
cwire_ref ref 0 60f
vfb fbsrc 0 pulse(0 {vdd} {2n+lead0} 50p 50p {tfb/2-50p} {tfb})
xdfb fbsrc fb_in vdd 0 bench_driver
cwire_fb_in fb_in 0 100f
xfbbuf fb_in fb vdd 0 refbuf
cwire_fb fb 0 60f

xpfd ref fb up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f

* pump at code 24, output held mid-rail, for its load on up and dn and its t_inv
iicp vdd icp 37.5u
ven en 0 {vdd}
vtest up_test 0 0
xcp up dn en up_test icp cpout vdd 0 cp
vout cpout_hold 0 {vdd/2}
rhold cpout cpout_hold 100

xdut up dn mon_early mon_late lock_early lock_late vdd_phmon 0 phmon

* routes to the logic
cwire_mon_early mon_early 0 20f
cwire_mon_late mon_late 0 20f
cwire_lock_early lock_early 0 20f
cwire_lock_late lock_late 0 20f

.csparam vsup={vdd}
.csparam tfb={tfb}
.csparam tstop={tstop}
.options method=trap

.control
tran 4p $&tstop 0 16p
let v50 = vsup/2

* t_inv of the pump's UP-path inverter, both edges, mid-sweep, as the pump bench takes it
meas tran inv_in_rise when v(xcp.up_on)=$&v50 rise=40
meas tran inv_out_fall when v(xcp.sw_p)=$&v50 fall=40
meas tran inv_in_fall when v(xcp.up_on)=$&v50 fall=40
meas tran inv_out_rise when v(xcp.sw_p)=$&v50 rise=40
let t_inv = ((inv_out_fall-inv_in_rise)+(inv_out_rise-inv_in_fall))/2

meas tran tdn1 when v(dn)=$&v50 rise=1

* each flag changes in the cycle whose width difference first crosses its edge;
* a flag that never changes reports an edge of 1 s
let edges = vector(4)
let index = 0
foreach flag lock_early mon_early mon_late lock_late
  let tflag = -1
  if index lt 2
    meas tran tflag when v($flag)=$&v50 fall=1 td=10n
  else
    meas tran tflag when v($flag)=$&v50 rise=1 td=10n
  end
  if tflag lt 0
    let edges[index] = 1
    let index = index + 1
    continue
  end
  let k = floor((tflag - tdn1)/tfb) + 1
  let kp = k - 1
  meas tran ur1 when v(up)=$&v50 rise=$&k
  meas tran uf1 when v(up)=$&v50 fall=$&k
  meas tran dr1 when v(dn)=$&v50 rise=$&k
  meas tran df1 when v(dn)=$&v50 fall=$&k
  meas tran ur0 when v(up)=$&v50 rise=$&kp
  meas tran uf0 when v(up)=$&v50 fall=$&kp
  meas tran dr0 when v(dn)=$&v50 rise=$&kp
  meas tran df0 when v(dn)=$&v50 fall=$&kp
  let edges[index] = ((uf1-ur1)-(df1-dr1) + (uf0-ur0)-(df0-dr0))/2
  let index = index + 1
end

let lock_lo_ps = edges[0]*1e12
let mon_lo_ps = edges[1]*1e12
let mon_hi_ps = edges[2]*1e12
let lock_hi_ps = edges[3]*1e12
let t_inv_ps = t_inv*1e12
let centre_error_ps = (mon_lo_ps + mon_hi_ps)/2 - 2*t_inv_ps
let lock_centre_ps = (lock_lo_ps + lock_hi_ps)/2
let mon_half_ps = (mon_hi_ps - mon_lo_ps)/2
let lock_half_ps = (lock_hi_ps - lock_lo_ps)/2
meas tran iphmon avg i(vdd_phmon) from=10n to=$&tstop
let phmon_power_mw = -iphmon*vsup*1e3
echo "t_inv_ps = $&t_inv_ps"
echo "mon_lo_ps = $&mon_lo_ps"
echo "mon_hi_ps = $&mon_hi_ps"
echo "lock_lo_ps = $&lock_lo_ps"
echo "lock_hi_ps = $&lock_hi_ps"
echo "phmon_centre_error_ps = $&centre_error_ps"
echo "phmon_lock_centre_ps = $&lock_centre_ps"
echo "phmon_mon_half_ps = $&mon_half_ps"
echo "phmon_lock_half_ps = $&lock_half_ps"
echo "phmon_power_mw = $&phmon_power_mw"
.endc

.end
