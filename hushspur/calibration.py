"""The controller's band search and loop-gain trim worked out on transistor decks, as every bench takes them."""

from pathlib import Path

import numpy as np

from hushspur import fits, measure, spice, trim

ROOT = Path(__file__).resolve().parents[1]

# tuning ramps: whole, or short through one level
RAMP_LOW_V = 0.15
RAMP_TOP_MARGIN_V = 0.1
RAMP_S = 12e-9
SHORT_RAMP_V = 0.1
OSC_STEP_S = 3.4e-12
# Each ramp starts at its top, where the tank has the most gain, from a charge kick of about the
# swing: a small start takes tens of nanoseconds to grow at ss_hot, and an .ic across the tank
# leaves an inductor current that overshoots the swing and knocks the varactor feeds off bias.
OSC_START_S = 3e-9
KICK_C = 0.5e-12
KICK_S = 100e-12
SWING_SETTLED = 0.03
SWING_DEAD_V = 0.05
# the lock point's ramp reaches this far either side of its guess, and is sampled finely
LOCK_RAMP_V = 0.15
LOCK_GRID_POINTS = 1401

PREAMBLE = """{title}
.include {header}
.include {netlist}
{extra}.include {root}/benches/driver.spice
.include {root}/benches/mixer_load.spice

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
xdhigh vddb high vddb 0 bench_driver
xdlow 0 low vddb 0 bench_driver
"""

BIAS = """xbias{suffix} {code} icp{suffix} ivco{suffix} ipresc{suffix} ilobuf{suffix} vdd 0 bias
cwire_icp{suffix} icp{suffix} 0 100f
cwire_ivco{suffix} ivco{suffix} 0 100f
cwire_ipresc{suffix} ipresc{suffix} 0 100f
cwire_ilobuf{suffix} ilobuf{suffix} 0 100f
"""

# tails that a deck does not run, sunk by diodes as their blocks would sink them
SINKS = {
    "icp": "xsink_icp{suffix} icp{suffix} icp{suffix} 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n",
    "ivco": "xsink_vco{suffix} ivco{suffix} ivco{suffix} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u\n",
    "ipresc": "xsink_presc{suffix} ipresc{suffix} ipresc{suffix} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u\n",
    "ilobuf": "xsink_lobuf{suffix} ilobuf{suffix} ilobuf{suffix} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u\n",
}

OSCILLATOR_DECK = """
{band_pins}
vtune tune 0 pwl({ramp})
{bias}
xvco tune band2 band1 band0 ivco outp outn vdd 0 vco
xlobuf outp outn lo_p lo_n ilobuf vdd 0 lobuf
xpresc outp outn low ipresc pclk vdd 0 presc
* the counters' clock input stands in as its gate load
cload_counters pclk 0 15f
xmixp lo_p 0 mixer_load
xmixn lo_n 0 mixer_load
cwire_outp outp 0 30f
cwire_outn outn 0 30f
cwire_pclk pclk 0 40f

ikick outn outp pwl(0 0 {kick_half:.3e} {kick_peak:.4e} {kick_width:.3e} 0)
.ic {presc_ic}
.control
option method=trap rshunt=1e9 gmin=1e-11 itl1=400 itl2=400
save {vectors}
tran 1p {t_stop:.4e} 0 {t_max:.3e}
set wr_singlescale
wrdata {data} {vectors}
rusage all
.endc
.end
"""

# the filter in the trim's presets, the pump's UP source on at the test code for the driven level
LEVELS_DECK = """
{bias}
vtestsrc testsrc 0 0
vsel1src sel1src 0 0
vsel0src sel0src 0 0
xdtest testsrc up_test vddb 0 bench_driver
xdsel1 sel1src sel1 vddb 0 bench_driver
xdsel0 sel0src sel0 vddb 0 bench_driver
xcp low low low up_test icp cpout vdd 0 cp
vmeter cpout lfin 0
cwire_cpout cpout 0 40f
xlf lfin vtune high sel1 sel0 vdd 0 lf
cwire_vtune vtune 0 100f
* the oscillator's tuning port as a DC load, its tail off
xvco vtune low low low vco_off outp outn vdd 0 vco
.control
op
let level = v(vtune)
echo "trim_mid $&level"
alter vsel1src dc = {vdd}
alter vsel0src dc = {vdd}
op
let level = v(vtune)
echo "trim_held $&level"
alter vtestsrc dc = {vdd}
op
let level = v(vtune)
let c2 = v(xlf.c2top)
let current = i(vmeter)
let r2 = (v(lfin) - v(xlf.c2top)) / i(vmeter)
echo "trim_driven $&level"
echo "trim_c2 $&c2"
echo "trim_itest $&current"
echo "trim_r2 $&r2"
rusage all
.endc
.end
"""


def code_nets(code):
    """The six icp_code pins, MSB first, on the high or low driver."""
    if not 0 <= code <= 63:
        raise ValueError(f"pump code {code} is outside 0 to 63")
    return " ".join("high" if (code >> bit) & 1 else "low" for bit in range(5, -1, -1))


def presc_ic(prefix=""):
    """A legal prescaler state, which has no stable operating point of its own."""
    return " ".join(f"v({prefix}xpresc.{latch}p)={{vdd}} v({prefix}xpresc.{latch}n)={{vdd-0.45}}"
                    for latch in ("m1", "q1", "m2", "q2", "m3", "q3"))


def bias(code, sinks, suffix=""):
    text = BIAS.format(code=code, suffix=suffix)
    return text + "".join(SINKS[name].format(suffix=suffix) for name in sinks)


def plain_run(path, log_path):
    return spice.run_ngspice(path, path.parent, log_path)


def deck(env, name, title, body, run=plain_run, extra=""):
    """Write a deck into the run folder and run it; run(path, log_path) gives the log."""
    text = PREAMBLE.format(title=title, header=env.header, netlist=env.netlist, root=ROOT, extra=extra) + body
    path = Path(env.workdir) / f"{name}.spice"
    path.write_text(text)
    return run(path, Path(env.workdir) / f"{name}.log")


def echoed(log, name):
    """The one number that a deck echoed after a name; a missing or garbled line fails."""
    for line in log.splitlines():
        words = line.strip().strip('"').split()
        if len(words) == 2 and words[0] == name:
            try:
                value = float(words[1])
            except ValueError:
                break
            if np.isfinite(value):
                return value
            break
    raise fits.FitError(f"the log has no number after '{name}'")


def ramp(env, band, high, low, code, name, title, run=plain_run, extra=""):
    """Every whole oscillator cycle on a tuning ramp falling from high to low after a kick-started hold at high.

    Returns each cycle's frequency and the tuning voltage that its varactors see (the gate feeds'
    lag taken out), with the swing at the top and at the bottom of the ramp.
    """
    vdd = env.vdd
    rate = (vdd - RAMP_TOP_MARGIN_V - RAMP_LOW_V) / RAMP_S
    t_stop = OSC_START_S + (high - low) / rate
    pins = "\n".join(f"xdband{bit} {'vddb' if (band >> bit) & 1 else '0'} band{bit} vddb 0 bench_driver"
                     for bit in range(3))
    vectors = ("v(outp) v(outn) v(tune) v(xvco.var_high_p) v(xvco.var_high_n) "
               "v(xvco.var_low_p) v(xvco.var_low_n)")
    body = OSCILLATOR_DECK.format(
        band_pins=pins, ramp=f"0 {high:.4f} {OSC_START_S:.4e} {high:.4f} {t_stop:.4e} {low:.4f}",
        bias=bias(code_nets(code), ["icp"]), presc_ic=presc_ic(), vectors=vectors,
        kick_half=KICK_S / 2, kick_peak=2 * KICK_C / KICK_S, kick_width=KICK_S,
        t_stop=t_stop, t_max=OSC_STEP_S, data=f"{name}.txt")
    deck(env, name, title, body, run, extra)
    wave = measure.read_wrdata(Path(env.workdir) / f"{name}.txt",
                               ["outp", "outn", "tune", "hp", "hn", "lp", "ln"], single_scale=True)
    t = wave["time"]
    differential = wave["outp"] - wave["outn"]
    starts, periods, (tune, hp, hn, lp, ln) = fits.cycle_means(
        t, differential, wave["tune"], wave["hp"], wave["hn"], wave["lp"], wave["ln"])

    def swing(begin, end):
        window = (t >= begin) & (t <= end)
        return float(0.5 * (differential[window].max() - differential[window].min()))

    # the swing must have settled at the top before the ramp, and must last to its bottom
    held = swing(OSC_START_S - 1e-9, OSC_START_S)
    if abs(swing(OSC_START_S - 2e-9, OSC_START_S - 1e-9) / held - 1) > SWING_SETTLED:
        raise fits.FitError(f"band {band}: the swing has not settled {OSC_START_S * 1e9:.0f} ns after the kick")
    last = swing(t_stop - 0.5e-9, t_stop)
    if last < SWING_DEAD_V:
        raise fits.FitError(f"band {band}: the oscillator stops on the way down to {low:.2f} V "
                            f"(swing {last * 1e3:.0f} mV)")

    # the gate feeds' bias is their operating point, before the tank swings
    high_shift = 0.5 * (hp + hn) - 0.5 * (wave["hp"][0] + wave["hn"][0])
    low_shift = 0.5 * (lp + ln) - 0.5 * (wave["lp"][0] + wave["ln"][0])
    effective = fits.effective_tuning(tune, high_shift, low_shift)
    inside = starts >= OSC_START_S
    return {"effective": effective[inside], "frequency": 1 / periods[inside], "swing": held, "swing_bottom": last}


def trim_levels(env, run=plain_run, extra=""):
    """Tuning line at the vdd/2 preset of the band search, and held and driven in the trim's preset."""
    body = LEVELS_DECK.format(bias=bias(code_nets(trim.TEST_CODE), ["ivco", "ipresc", "ilobuf"]), vdd=env.vdd)
    log = deck(env, "trim_levels", "hushspur trim levels, filter presets and the test current", body, run, extra)
    levels = {key: echoed(log, f"trim_{key}") for key in ("mid", "held", "driven", "c2", "itest", "r2")}
    if not (levels["itest"] > 0 and levels["r2"] > 0 and levels["driven"] > levels["held"]):
        raise fits.FitError(f"the test current {levels['itest']:g} A through R2 {levels['r2']:g} ohm does not "
                            f"raise the tuning line ({levels['held']:.4f} to {levels['driven']:.4f} V)")
    return levels


def lock_point(voltages, frequencies, target):
    """Tuning voltage at which a rising table reaches the target, and the slope there."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 3 or voltages.shape != frequencies.shape or np.any(np.diff(voltages) <= 0):
        raise fits.FitError("the table needs three or more rising voltages, one frequency each")
    if np.any(np.diff(frequencies) <= 0) or not frequencies[0] <= target <= frequencies[-1]:
        raise fits.FitError(f"the band does not reach {target / 1e9:.3f} GHz on a rising curve between "
                            f"{voltages[0]:.3f} and {voltages[-1]:.3f} V")
    vlock = float(np.interp(target, frequencies, voltages))
    slopes = np.gradient(frequencies, voltages)
    return vlock, float(np.interp(vlock, voltages, slopes))


def point(env, band, vtune, name, title, run=plain_run, extra="", span=SHORT_RAMP_V):
    """The oscillator at one tuning voltage, from a straight line through a short ramp around it.

    Returns the frequency there, and the ramp's cycles for any further use.
    """
    cycles = ramp(env, band, vtune + span, vtune - span, trim.TEST_CODE, name, title, run, extra)
    value, _ = fits.oscillator_table(cycles["effective"], cycles["frequency"], [vtune], degree=1)
    return float(value[0]), cycles


def controller_trim(env, modulus=29, g0=None, clamp=False, run=plain_run, extra=""):
    """Band, trim levels and code that the controller takes, with the lock point on that band.

    The levels come from one operating-point deck of the filter in its presets with the pump's UP
    source at the test code. Every frequency comes from a short ramp through its own voltage,
    since a line through a whole ramp misses by a few MHz there: the band search asks only for the
    bands that the sequencer counts, at the vdd/2 preset's level, and the chosen band is then read
    at the held and driven levels. A last ramp through the voltage where the line through those two
    reaches the channel gives the lock point and K_VCO. With clamp, a code outside 8 to 63 is taken
    at the limit that the controller leaves in icp_code as it fails.
    """
    g0 = trim.g0_reset() if g0 is None else g0
    vdd = env.vdd
    levels = trim_levels(env, run, extra)
    mid, held, driven = levels["mid"], levels["held"], levels["driven"]

    searched = {}

    def at_mid(band):
        searched[band], _ = point(env, band, mid, f"trim_search_band{band}",
                                  f"hushspur trim, band {band} through the vdd/2 preset's level", run, extra)
        return searched[band]

    band, counts = trim.search_band(at_mid, modulus)
    f_held, _ = point(env, band, held, f"trim_held_band{band}",
                      f"hushspur trim, band {band} through the held level", run, extra)
    f_driven, _ = point(env, band, driven, f"trim_driven_band{band}",
                        f"hushspur trim, band {band} through the driven level", run, extra)
    code, delta = trim.trim(f_held, f_driven, modulus, g0, clamp)

    # the lock point, from a quadratic through a wider ramp around the straight line's guess
    target = modulus * trim.F_REF
    guess = held + (target - f_held) * (driven - held) / (f_driven - f_held)
    guess = min(max(guess, RAMP_LOW_V + LOCK_RAMP_V), vdd - RAMP_TOP_MARGIN_V - LOCK_RAMP_V)
    cycles = ramp(env, band, guess + LOCK_RAMP_V, guess - LOCK_RAMP_V, trim.TEST_CODE, f"trim_lock_band{band}",
                  f"hushspur trim, band {band} through the lock point", run, extra)
    span = np.linspace(cycles["effective"].min(), cycles["effective"].max(), LOCK_GRID_POINTS)
    values, _ = fits.oscillator_table(cycles["effective"], cycles["frequency"], span, degree=2)
    vlock, kv = lock_point(span, values, target)
    return {
        "band": band, "code": code, "delta": delta, "g0": g0,
        "mid_v": mid, "held_v": held, "driven_v": driven, "c2_v": levels["c2"],
        "itest": levels["itest"], "r2": levels["r2"], "f_held": f_held, "f_driven": f_driven,
        "searched": searched, "counts": counts, "vlock": vlock, "kv": kv,
    }


def window_lock_point(env, band, target, low, high, past, name, run=plain_run, extra=""):
    """Lock point and K_VCO of a band inside the tuning window [low, high], or None where it does not reach the target there.

    The ramp runs past each end of the window by past volts, so that the gate feeds' lag leaves the
    whole window inside the measured span.
    """
    cycles = ramp(env, band, high + past, low - past, trim.TEST_CODE, name,
                  f"hushspur band {band} across the tuning window", run, extra)
    grid = np.linspace(low, high, LOCK_GRID_POINTS)
    values, _ = fits.oscillator_table(cycles["effective"], cycles["frequency"], grid, degree=3)
    if not values[0] <= target <= values[-1]:
        return None
    return lock_point(grid, values, target)
