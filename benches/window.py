# Tracking window: the tune monitor's two thresholds from a slow ramp of vtune up and back
import re

from measure import MeasureError

RAMP_FROM = 0.33
RAMP_TO = 0.75
RAMP_V_PER_S = 2.5e3
HOLD = 10e-6
NAMES = ("window_low_v", "window_high_v", "window_low_release_v", "window_high_release_v")


class WindowError(MeasureError):
    pass


def ramp(vdd):
    """Corners of the vtune ramp: (time, volts) pairs up from RAMP_FROM * vdd to RAMP_TO * vdd and back."""
    low, high = RAMP_FROM * vdd, RAMP_TO * vdd
    top = HOLD + (high - low) / RAMP_V_PER_S
    stop = top + HOLD + (high - low) / RAMP_V_PER_S
    return [(0.0, low), (HOLD, low), (top, high), (top + HOLD, high), (stop, low)]


def ramp_source(vdd):
    points = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in ramp(vdd))
    return f"vwindow_tune window_tune 0 pwl({points})"


def threshold_control(vdd):
    """The .control section that reads the four switching levels from window_tune, window_hi and window_lo."""
    half = vdd / 2
    stop = ramp(vdd)[-1][0]
    return f""".control
* A DC sweep loses the hysteresis branch here: inside the band ngspice's Newton step fails now and
* then, the fallback operating point starts afresh and lands in either state, and the sweep's
* predictor then flips the state at every point. A slow ramp keeps each comparator in its state.
* Gear at 20 ns, since at 100 ns steps vt_hi rang at its edge in some mismatch samples.
option method=gear
tran 20n {stop:.6g}
meas tran window_high_rise find v(window_tune) when v(window_hi)={half:.6g} rise=1
meas tran window_high_fall find v(window_tune) when v(window_hi)={half:.6g} fall=1
meas tran window_low_rise find v(window_tune) when v(window_lo)={half:.6g} fall=1
meas tran window_low_fall find v(window_tune) when v(window_lo)={half:.6g} rise=1
echo "window_low_v = $&window_low_fall"
echo "window_high_v = $&window_high_rise"
echo "window_low_release_v = $&window_low_rise"
echo "window_high_release_v = $&window_high_fall"
.endc
"""


def threshold_body(vdd):
    """Netlist and .control section of a deck that prints the monitor's thresholds at supply vdd. The
    caller adds the title line, $SIGNOFF_HEADER and the cells."""
    if not 1.0 < vdd < 2.5:
        raise WindowError(f"a supply of {vdd} V is outside what the monitor runs on")
    return f"""vwindow_supply window_vdd 0 {vdd:.6g}

* flip-flop input on each monitor output
.subckt window_flop_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends window_flop_load

* mirror input on each bias output that the monitor does not use
.subckt window_bias_user in vss
xn in in vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends window_bias_user

xwindow_bias window_vdd 0 window_tail window_buf window_cml window_pump window_mon window_bank bias
xwindow_user_tail window_tail 0 window_bias_user
xwindow_user_buf window_buf 0 window_bias_user
xwindow_user_cml window_cml 0 window_bias_user
xwindow_user_pump window_pump 0 window_bias_user
xwindow_user_bank window_bank 0 window_bias_user
xwindow_monitor window_tune window_hi window_lo window_mon window_vdd 0 tune_monitor
xwindow_load_hi window_hi window_vdd 0 window_flop_load
xwindow_load_lo window_lo window_vdd 0 window_flop_load

* vtune up and back at the monitor bench's 2.5 mV/us
{ramp_source(vdd)}

{threshold_control(vdd)}"""


def _value(output_text, name):
    found = re.findall(rf"^{name}[ \t]*=[ \t]*(\S*)[ \t]*$", output_text, re.M)
    if len(found) != 1:
        raise WindowError(f"{name} was printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise WindowError(f"{name} = {found[0]!r} is not a number") from None
    if not 0 < value < 2.5:
        raise WindowError(f"{name} = {value} V is not a threshold on vtune")
    return value


def levels(output_text):
    """The four switching levels (vt_lo assert and release, vt_hi assert and release) that the deck printed."""
    return tuple(_value(output_text, name) for name in NAMES)


def thresholds(output_text):
    """(low_v, high_v): vtune at which vt_lo asserts on a falling sweep and vt_hi on a rising one."""
    low, high, low_release, high_release = levels(output_text)
    if low >= high:
        raise WindowError(f"the low threshold {low} V is not below the high one {high} V")

    # Each release must lie inside the window. A release on the wrong side means that a sweep did not
    # follow the comparator's branch, so neither of its levels can be trusted.
    if not low < low_release < high:
        raise WindowError(f"vt_lo releases at {low_release} V, outside {low} to {high} V")
    if not low < high_release < high:
        raise WindowError(f"vt_hi releases at {high_release} V, outside {low} to {high} V")
    return low, high
