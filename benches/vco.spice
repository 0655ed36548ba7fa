hushspur VCO bench: tuning curves of all bands, overlap, K_VCO, tuning-port capacitance, power, start-up

.param vdd=1.2
.param vtone=0
.param rsource=1m
.param vstartp=0.62
.param vstartn=0.58
.param ikick=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../analog/vco_coil.spice
.include ../analog/vco.spice
.include ../analog/lobuf.spice
.include ../analog/presc.spice
.include mixer_load.spice

* bench driver inverter
.subckt bench_inv a y vdd vss wn=1 wp=2
Xn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u}
Xp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u}
.ends bench_inv

* supplies, one a block for power
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vdd_lobuf vdd_lobuf 0 {vdd}

* bias currents from a bench reference through kit PMOS mirrors
iref pbias 0 50u
XMref pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMivco ivco pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMipresc ipresc pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMilobuf ilobuf pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code from the logic
vband2 band2_src 0 0
vband1 band1_src 0 0
vband0 band0_src 0 0
Xdrv2a band2_src band2_b vdd 0 bench_inv wn=0.5 wp=1
Xdrv2b band2_b band2 vdd 0 bench_inv wn=0.5 wp=1
Xdrv1a band1_src band1_b vdd 0 bench_inv wn=0.5 wp=1
Xdrv1b band1_b band1 vdd 0 bench_inv wn=0.5 wp=1
Xdrv0a band0_src band0_b vdd 0 bench_inv wn=0.5 wp=1
Xdrv0b band0_b band0 vdd 0 bench_inv wn=0.5 wp=1

* tuning line: stiff for the curves; for the port, a 60 MHz tone from 1 kOhm
vtune_dc vtune_base 0 0.6
vtune_tone vtune_src vtune_base sin(0 {vtone} 60e6 0)
rsource vtune_src vtune_line {rsource}
cwire_vtune vtune_line 0 100f
vport vtune_line vtune 0

* block under test
Xvco vtune band2 band1 band0 ivco outp outn vdd_vco 0 vco
* a small kick, so the AC couplings downstream start near their settled charge; the start-up runs
* set both to the operating point and kick the tank with charge instead
.ic v(outp)={vstartp} v(outn)={vstartn}
* differential charge kick, 2 ps wide, off except in the start-up runs
ikick outn outp pwl(0 0 1p {ikick} 3p {ikick} 4p 0)

* next stages: prescaler held at divide by 4, LO buffer with its mixer loads, routes
vmc mc_src 0 0
Xdrvmca mc_src mc_b vdd 0 bench_inv wn=0.5 wp=1
Xdrvmcb mc_b mc vdd 0 bench_inv wn=0.5 wp=1
Xpresc outp outn mc ipresc pclk vdd 0 presc
Xcounter_in pclk counter_in vdd 0 bench_inv wn=1 wp=2
cwire_pclk pclk 0 40f
Xlobuf outp outn lo_p lo_n ilobuf vdd_lobuf 0 lobuf
Xmixer_p lo_p 0 mixer_load
Xmixer_n lo_n 0 mixer_load
cwire_outp outp 0 30f
cwire_outn outn 0 30f

.csparam vsup={vdd}
.options method=trap
.control
set num_threads=1
let vlow = 0.3
let vhigh = vsup - 0.3
let vmid = vsup/2
let vlevel = vsup/2

* result tables live in the const plot, band b at vtune point j is entry 7*b+j
setplot const
let vtv = vlow + (vhigh - vlow)*vector(7)/6
let ftab = vector(56)*0
let dutyworst = vector(1)*0 - 1
let failures = vector(1)*0
let pvco = vector(1)*0 - 1
let plobuf = vector(1)*0 - 1
let cport = vector(3)*0
let gport = vector(3)*0
echo "band,vtune,f_ghz" > vco_tuning.csv

* Settle 0.6 ns, then 10 cycles. The varactor gate feeds settle over about 10 ns, so the table
* reads about 0.2 % above a fully settled run.
let tsettle = 0.6e-9
let tduty = 11.2e-9
let tpower = 2.2e-9

* At least 50 steps a cycle: the step is the last measured period over 52. Frequency rises less
* than 1 % a vtune point and falls from band to band, so the next period is never shorter than 0.99 of it.
let tmax = vector(1)*0 + 2.8p

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let band = 4*$b2 + 2*$b1 + $b0
      let v2 = vsup*$b2
      let v1 = vsup*$b1
      let v0 = vsup*$b0
      foreach j 0 1 2 3 4 5 6
        let vt = vtv[$j]
        reset
        alter vband2 dc = $&v2
        alter vband1 dc = $&v1
        alter vband0 dc = $&v0
        alter vtune_dc dc = $&vt
        let longrun = 0
        if band = 4
          if $j = 3
            let longrun = 1
          end
        end
        if longrun = 1
          tran $&tmax 12n 0 $&tmax
        else
          tran $&tmax 3n 0 $&tmax
        end
        let vd = v(outp) - v(outn)

        let tp = -1
        meas tran tp trig vd val=0 td=$&tsettle rise=1 targ vd val=0 td=$&tsettle rise=11
        if tp <= 0
          echo "vco bench: no oscillation at band $&band vtune $&vt"
          let failures[0] = failures + 1
          let f = 0
        else
          let f = 10/tp/1e9
          let tmax[0] = tp/10/52
        end
        let ftab[7*band + $j] = f
        echo "$&band,$&vt,$&f" >> vco_tuning.csv

        * supply power and LO duty at band 4, vdd/2; the duty is read 11 ns in, since the LO buffer's input
        * couplings were still moving at 5.5 ns on the wider pair (44.97 % then at ss_hot)
        if longrun = 1
          let trise1 = -1
          let tfall = -1
          let trise2 = -1
          meas tran trise1 when v(lo_p)=$&vlevel rise=1 td=$&tduty
          meas tran tfall when v(lo_p)=$&vlevel fall=1 td=$&trise1
          meas tran trise2 when v(lo_p)=$&vlevel rise=1 td=$&tfall
          let dutyp = -1
          if trise1 > 0
            if tfall > trise1
              if trise2 > tfall
                let dutyp = 100*(tfall - trise1)/(trise2 - trise1)
              end
            end
          end
          let trise1 = -1
          let tfall = -1
          let trise2 = -1
          meas tran trise1 when v(lo_n)=$&vlevel rise=1 td=$&tduty
          meas tran tfall when v(lo_n)=$&vlevel fall=1 td=$&trise1
          meas tran trise2 when v(lo_n)=$&vlevel rise=1 td=$&tfall
          let dutyn = -1
          if trise1 > 0
            if tfall > trise1
              if trise2 > tfall
                let dutyn = 100*(tfall - trise1)/(trise2 - trise1)
              end
            end
          end
          if dutyp < 0
            echo "vco bench: lo_p duty not measured"
            let failures[0] = failures + 1
          end
          if dutyn < 0
            echo "vco bench: lo_n duty not measured"
            let failures[0] = failures + 1
          end
          let dutyworst[0] = dutyp
          if abs(dutyn - 50) > abs(dutyp - 50)
            let dutyworst[0] = dutyn
          end

          let tend = tpower + tp
          let ivco_avg = 1
          let ilobuf_avg = 1
          meas tran ivco_avg avg i(vdd_vco) from=$&tpower to=$&tend
          meas tran ilobuf_avg avg i(vdd_lobuf) from=$&tpower to=$&tend
          if ivco_avg >= 0
            echo "vco bench: VCO supply current not measured"
            let failures[0] = failures + 1
          end
          if ilobuf_avg >= 0
            echo "vco bench: LO buffer supply current not measured"
            let failures[0] = failures + 1
          end
          let pvco[0] = -ivco_avg*vsup*1e3
          let plobuf[0] = -ilobuf_avg*vsup*1e3
        end

        setplot const
        destroy all
      end
    end
  end
end

* bands in order of centre frequency, lowest first
let order = vector(8)
let used = vector(8)*0
let n = 0
while n < 8
  let bestf = 1e12
  let best = -1
  let b = 0
  while b < 8
    if used[b] = 0
      if ftab[7*b + 3] < bestf
        let bestf = ftab[7*b + 3]
        let best = b
      end
    end
    let b = b + 1
  end
  let order[n] = best
  let used[best] = 1
  let n = n + 1
end

* smallest overlap of neighbours as a share of their centre spacing
let overlap = 1e9
let n = 0
while n < 7
  let lower = order[n]
  let upper = order[n + 1]
  let ftop = ftab[7*lower]
  let fbottom = ftab[7*upper]
  let j = 1
  while j < 7
    if ftab[7*lower + j] > ftop
      let ftop = ftab[7*lower + j]
    end
    if ftab[7*upper + j] < fbottom
      let fbottom = ftab[7*upper + j]
    end
    let j = j + 1
  end
  let spacing = ftab[7*upper + 3] - ftab[7*lower + 3]
  if spacing > 0
    let share = (ftop - fbottom)/spacing
  else
    let share = -1
  end
  if share < overlap
    let overlap = share
  end
  let n = n + 1
end
let flow = ftab[7*order[0]]
let fhigh = ftab[7*order[7] + 6]

* lock point of each channel: the band whose tuning voltage lies nearest vdd/2, slope of its segment
foreach target 5.8 5.6
  let lockband = -1
  let lockv = -1
  let kvco = -1
  let b = 0
  while b < 8
    let j = 0
    while j < 6
      let fa = ftab[7*b + j]
      let fb = ftab[7*b + j + 1]
      if fa <= $target
        if fb > $target
          let v = vtv[j] + ($target - fa)/(fb - fa)*(vtv[j + 1] - vtv[j])
          if abs(v - vmid) < abs(lockv - vmid)
            let lockband = b
            let lockv = v
            let kvco = 1e3*(fb - fa)/(vtv[j + 1] - vtv[j])
          end
        end
      end
      let j = j + 1
    end
    let b = b + 1
  end
  if lockband < 0
    echo "vco bench: $target GHz is in no band"
    let failures[0] = failures + 1
  end
  if $target = 5.8
    let kvco_5g8 = kvco
    let band_5g8 = lockband
    let vtune_5g8 = lockv
  else
    let kvco_5g6 = kvco
    let band_5g6 = lockband
    let vtune_5g6 = lockv
  end
end

* Port capacitance, small-signal at 60 MHz on the 5.8 GHz band, at 0.3 V, vdd/2 and vdd - 0.3 V.
* Each point runs twice, with the 10 mV tone in opposite signs, and only the difference is used:
* the varactor gate feeds settle over about 15 ns and their current is larger than the tone's.
* The Fourier window starts and ends on rising zero crossings of outp - outn, so the port's
* ripple at twice the oscillation frequency integrates out.
let ftone = 60e6
let ttone = 1/ftone
let tstart = 3e-9
let tport = tstart + ttone + 0.4e-9
let dai = vector(3)*0
let dbi = vector(3)*0
let dav = vector(3)*0
let dbv = vector(3)*0
if band_5g8 >= 0
  let pb2 = 0
  let pb1 = 0
  let pb0 = 0
  let rest = band_5g8
  if rest >= 4
    let pb2 = vsup
    let rest = rest - 4
  end
  if rest >= 2
    let pb1 = vsup
    let rest = rest - 2
  end
  if rest >= 1
    let pb0 = vsup
  end
  let fport = ftab[7*band_5g8 + 3]*1e9
  let tmax[0] = 1/fport/52
  let halfcycle = 0.5/fport
  alterparam rsource=1k
  foreach k 0 1 2
    let vt = vlow + (vhigh - vlow)*$k/2
    foreach sgn 1 -1
      let sign = $sgn
      let amp = sign*10m
      alterparam vtone=$&amp
      reset
      alter vband2 dc = $&pb2
      alter vband1 dc = $&pb1
      alter vband0 dc = $&pb0
      alter vtune_dc dc = $&vt
      tran $&tmax $&tport 0 $&tmax
      let vd = v(outp) - v(outn)

      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=$&tstart
      let tbnear = ta + ttone - halfcycle
      meas tran tb when vd=0 rise=1 td=$&tbnear
      if ta > 0
        if tb > ta
          let phase = 2*pi*ftone*time
          let icos = i(vport)*cos(phase)
          let isin = i(vport)*sin(phase)
          let vcos = v(vtune_line)*cos(phase)
          let vsin = v(vtune_line)*sin(phase)
          let qic = 0
          let qis = 0
          let qvc = 0
          let qvs = 0
          meas tran qic integ icos from=$&ta to=$&tb
          meas tran qis integ isin from=$&ta to=$&tb
          meas tran qvc integ vcos from=$&ta to=$&tb
          meas tran qvs integ vsin from=$&ta to=$&tb
          let scale = 2*sign/(tb - ta)
          let dai[$k] = dai[$k] + scale*qic
          let dbi[$k] = dbi[$k] + scale*qis
          let dav[$k] = dav[$k] + scale*qvc
          let dbv[$k] = dbv[$k] + scale*qvs
        end
      end
      if tb <= ta
        echo "vco bench: port window not found at vtune $&vt"
        let failures[0] = failures + 1
      end

      setplot const
      destroy all
    end

    * admittance of the differences, a phasor being a - jb for a cos + b sin
    let den = dav[$k]*dav[$k] + dbv[$k]*dbv[$k]
    if den > 0
      let cport[$k] = (dai[$k]*dbv[$k] - dbi[$k]*dav[$k])/den/(2*pi*ftone)*1e12
      let gport[$k] = (dai[$k]*dav[$k] + dbi[$k]*dbv[$k])/den*1e6
    end
    if cport[$k] <= 0
      echo "vco bench: port capacitance not positive at vtune $&vt"
      let failures[0] = failures + 1
    end
  end
end

* Start-up from a 10 mV differential kick about the operating point, at bands 7 and 6 with the tuning
* line at 0 V, the two slowest cases of a hand sweep over every band at 0 V, vdd/2 and vdd at every
* corner and crossing. The kick is charge, so the coil starts with no current: a voltage set across
* it by .ic would leave its DC current flowing (3 mA for 10 mV through the coil's 3.15 Ohm) and start
* far above 10 mV. A 10 ps run at 1 mA scales the charge to 10 mV. The final swing is read over the
* last 1.5 ns and must be at least 0.2 V and within 5 % of the 1.5 ns before it, or the oscillator
* counts as not started.
let startup = vector(1)*0 - 1
let tstartup = 10e-9
let twindow = 1.5e-9
let startband = vector(2)*0
let startvt = vector(2)*0
let startband[0] = 7
let startband[1] = 6
let startvt[0] = 0
let startvt[1] = 0
foreach k 0 1
  let sb2 = 0
  let sb1 = 0
  let sb0 = 0
  let rest = startband[$k]
  if rest >= 4
    let sb2 = vsup
    let rest = rest - 4
  end
  if rest >= 2
    let sb1 = vsup
    let rest = rest - 2
  end
  if rest >= 1
    let sb0 = vsup
  end
  let vt = startvt[$k]
  let sband = startband[$k]

  * operating point of the case, which the .ic lines then hold
  alterparam vtone=0
  alterparam rsource=1m
  alterparam ikick=0
  reset
  alter vband2 dc = $&sb2
  alter vband1 dc = $&sb1
  alter vband0 dc = $&sb0
  alter vtune_dc dc = $&vt
  op
  let vop_p = v(outp)
  let vop_n = v(outn)
  alterparam vstartp=$&vop_p
  alterparam vstartn=$&vop_n
  setplot const
  destroy all

  * charge for a 10 mV kick
  alterparam ikick=1m
  reset
  alter vband2 dc = $&sb2
  alter vband1 dc = $&sb1
  alter vband0 dc = $&sb0
  alter vtune_dc dc = $&vt
  tran 1p 10p 0 1p
  let vd = v(outp) - v(outn)
  let vkick = 0
  meas tran vkick find vd at=5p
  let ik = 0
  if vkick > 1m
    let ik = 1m*10m/vkick
  else
    echo "vco bench: kick not measured at band $&sband vtune $&vt"
    let failures[0] = failures + 1
  end
  alterparam ikick=$&ik
  setplot const
  destroy all

  reset
  alter vband2 dc = $&sb2
  alter vband1 dc = $&sb1
  alter vband0 dc = $&sb0
  alter vtune_dc dc = $&vt
  tran 2.5p $&tstartup 0 2.5p
  let vd = v(outp) - v(outn)

  let tlate = tstartup - twindow
  let tearly = tstartup - 2*twindow
  let vmax = 0
  let vmin = 0
  let vmax_early = 0
  let vmin_early = 0
  meas tran vmax max vd from=$&tlate to=$&tstartup
  meas tran vmin min vd from=$&tlate to=$&tstartup
  meas tran vmax_early max vd from=$&tearly to=$&tlate
  meas tran vmin_early min vd from=$&tearly to=$&tlate
  let swing = vmax - vmin
  let swing_early = vmax_early - vmin_early
  let settled = 0
  if swing >= 0.2
    if abs(swing - swing_early) <= 0.05*swing
      let settled = 1
    end
  end
  let t90 = -1
  if settled = 1
    let level = 0.45*swing
    meas tran t90 when vd=$&level rise=1
  end
  if t90 <= 0
    echo "vco bench: no start-up at band $&sband vtune $&vt (swing $&swing V, $&swing_early V before)"
    let failures[0] = failures + 1
  else
    echo "vco bench: start-up at band $&sband vtune $&vt in $&t90 s to $&swing V"
    if t90 > startup
      let startup[0] = t90
    end
  end

  setplot const
  destroy all
end
alterparam ikick=0
alterparam vstartp=0.62
alterparam vstartn=0.58
let startup_ns = startup*1e9

if failures = 0
  echo "f_low_ghz = $&flow"
  echo "f_high_ghz = $&fhigh"
  echo "overlap_min = $&overlap"
  echo "kvco_mhz_v = $&kvco_5g8"
  echo "band_5g8 = $&band_5g8"
  echo "vtune_5g8_v = $&vtune_5g8"
  echo "kvco_5g6_mhz_v = $&kvco_5g6"
  echo "band_5g6 = $&band_5g6"
  echo "vtune_5g6_v = $&vtune_5g6"
  let cport_lo = cport[0]
  let cport_mid = cport[1]
  let cport_hi = cport[2]
  let gport_lo = gport[0]
  let gport_mid = gport[1]
  let gport_hi = gport[2]
  echo "cport_lo_pf = $&cport_lo"
  echo "cport_mid_pf = $&cport_mid"
  echo "cport_hi_pf = $&cport_hi"
  echo "gport_lo_us = $&gport_lo"
  echo "gport_mid_us = $&gport_mid"
  echo "gport_hi_us = $&gport_hi"
  echo "vco_power_mw = $&pvco"
  echo "lobuf_power_mw = $&plobuf"
  echo "lobuf_duty_pct = $&dutyworst"
  echo "startup_ns = $&startup_ns"
else
  echo "vco bench: $&failures measurements failed, no figures printed"
end
.endc

.end
