import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spicerun  # noqa: E402
from measure import read_wrdata  # noqa: E402
from measure.cells import load_copy  # noqa: E402
from measure.offset import (flip_point, null_point, offset_from_null, read_charges, read_trials,  # noqa: E402
                            ring_crossing)

TARGET_HZ = 600e6
RING_BAND = 4
RING_FINE = 512
RING_STOP = 6e-9
RING_EARLY_STOP = 4.2e-9
RING_SETTLE = 1.2e-9
RING_STEP = 20e-12

# searches in ps of input crossing against the injection clock's crossing
RAW_SPAN = 24.0
RAW_STEPS = 4
TRIMMED_SPAN = 6.0
TRIMMED_STEPS = 4

# runs
STEP = "20p"
MAX_STEP = "50p"
FIRST_STOP = 10e-9
PIN_WINDOW = (3.8e-9, 4.2e-9)
RESOLVE_TIME = 3e-9
HISTORY_PERIODS = 0.5
START_MARGIN = 0.3e-9
RESTART_TOLERANCE = 0.1

# the injector's null, in ps of input crossing against the injection clock's crossing: two first points,
# then two secant steps, each run held at rest long enough after the sine for the injector to settle
NULL_FIRST = (-90.0, -30.0)
NULL_RANGE = (-150.0, 60.0)
NULL_SETTLE = 0.4e-9

# the ring and its dummies leave the core, so that its injector alone loads the clocks and the input pair
RING_DEVICES = ([f"XM{kind}{side}{stage}" for kind in ("P", "N", "XP", "XN") for side in "pn" for stage in (1, 2, 3)]
                + [f"XMND{path}{stage}{part}" for path in "ab" for stage in (2, 3) for part in ("s1", "1", "2", "s2")]
                + [f"XCD{path}{stage}" for path in "ab" for stage in (2, 3)])

# the sampler cell's latch, trim and output stage, which a sampler that only loads its clock and inputs leaves out
SAMPLER_CORE = (["XM3", "XM4", "XM5", "XM6", "XMTR1", "XMTR2"]
                + [f"XMTD{bit}{side}" for bit in range(6) for side in "PN"]
                + [f"XMT{bit}" for bit in range(6)]
                + [f"XMS{number}" for number in range(1, 9)])

# nodes held at the edge run's state when a trial starts
FRONT_END = ("xdcc.", "xs2d.")
FRONT_END_NETS = ("ref_in", "ref_dc", "clk_logic", "inj", "injb", "inj_a", "injb_b")


def bits(name, value, width, vdd, drive="2k"):
    lines = []
    for bit in range(width):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"V{name}{bit} {name}_drive{bit} 0 {level}")
        lines.append(f"R{name}{bit} {name}_drive{bit} {name}[{bit}] {drive}")
    return "\n".join(lines)


def bus(name, width):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(width)))


def sampler_load():
    """The sampler cell as a load on its clock, short line and inputs, without its latch, trim and output stage."""
    return load_copy(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "sampler", "sampler_load", SAMPLER_CORE)


def injector():
    """The core without its ring and dummies, as the injector on the input pair and the load on the clocks."""
    return load_copy(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "dco_core", "injector", RING_DEVICES)


def nominal_header():
    """The run's header with the corner's plain models, so that every sample sees the same ring."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    path = spicerun.folder() / "ring_header.spice"
    path.write_text(re.sub(r"(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", header))
    return path


def ring_deck(vdd):
    parents = "\n".join(f'.include "{HERE.parent / parent}"' for parent in ("spice/dco.spice",))
    return f""".include "{nominal_header()}"
.include "{os.environ["SIGNOFF_NETLIST"]}"
{parents}

* a 1 Tohm shunt on every node, because without it the operating point fails to converge at ss and -40 C
.option rshunt=1e12

Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vstartup startup 0 0
Xbias vdd 0 pd iref bias
Xw_iref iref 0 cparasitic c=8f
{bits("band", RING_BAND, 5, vdd)}
{bits("fine", RING_FINE, 10, vdd)}

* reference held low, injection enabled
Vinj inj 0 0
Vinjb injb 0 {vdd}
Ven inj_en_drive 0 {vdd}
Ren inj_en_drive inj_en 2k
Xdco vdd 0 iref pd inj injb inj_en p1 n1 p2 n2 p3 n3 {bus("band", 5)} {bus("fine", 10)} startup dco

* loads as in the top
Vtrim trim_mid 0 {vdd}
Xsa vdd 0 p1 n1 inj 0 trim_mid 0 0 0 0 0 early_rise sampler
Xsb vdd 0 p1 n1 injb 0 trim_mid 0 0 0 0 0 early_fall sampler
Xsc vdd 0 p2 n2 inj 0 trim_mid 0 0 0 0 0 early_cross sampler
Xob vdd 0 p2 n2 clk_out clk_div outbuf
Xload clk_out 0 cap_cmim w=11.55u l=11.55u
Xw_clk_div clk_div 0 cparasitic c=4f
Xps vdd 0 clk_div div8 prescaler
Xw_div8 div8 0 cparasitic c=10f

.ic v(p1)=0 v(n1)={0.7 * vdd:.3f} v(p2)={0.7 * vdd:.3f} v(n2)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(p1) v(n1) v(xdco.vring)

* two rising crossings after the settling time are enough, so the run stops early and goes on only without them
stop when time > {RING_EARLY_STOP:.4g}
tran {RING_STEP:.4g} {RING_STOP:.4g} 0 {RING_STEP:.4g}
let second_rise = 0
meas tran second_rise when v(p1)=v(n1) rise=2 from={RING_SETTLE:.4g}
if second_rise eq 0
  delete all
  resume
end
let end_value = time[length(time) - 1]*1e9
echo "ring_end_ns = $&end_value"

* linearize fills the whole span up to the tran's stop, so the points after ring_end_ns are dropped
linearize v(p1) v(n1) v(xdco.vring)
wrdata ring.txt v(p1) v(n1) v(xdco.vring)
.endc
"""


def ring_reference(vdd):
    """Free-running ring at one code: its frequency, crossing level, swing, and slope scaled to 600 MHz.

    The ring runs without mismatch, so that only the sampler's own mismatch differs between samples.
    """
    values = spicerun.run("ring", ring_deck(vdd), may_fail=["second_rise"])
    if "ring_end_ns" not in values:
        raise spicerun.SimulationError("the ring run printed no end time")
    waves = read_wrdata(spicerun.folder() / "ring.txt")
    time = waves["time"]
    keep = (time > RING_SETTLE) & (time <= values["ring_end_ns"] * 1e-9 + 1e-15)
    crossing = ring_crossing(time[keep], waves["v(p1)"][keep], waves["v(n1)"][keep])
    return {
        "frequency": crossing.frequency,
        "level": crossing.level,
        "swing": crossing.swing,
        "slope": crossing.slope * TARGET_HZ / crossing.frequency,
        "vring": float(waves["v(xdco.vring)"][keep].mean()),
        "cpu": values.cpu_seconds,
    }


def decision(vdd):
    """One run from the operating point; decided is 2 when the latch nodes have not parted.

    The run stops once the latch nodes are half a supply apart, or at $tstop. The decision is
    read from the latch nodes (early_rise follows sb), because the output stage may not have
    switched by the stop. An unresolved latch means an input at the flip itself; the
    search carries on as if it were late.
    """
    return f"""tran {STEP} $tstop 0 {MAX_STEP}
if length(time) lt 3
  echo "error: the trial stopped at its first point"
end
let sa_end = v(xsa.sa)[length(time) - 1]
let sb_end = v(xsa.sb)[length(time) - 1]
let decided = sb_end gt sa_end
if abs(sa_end - sb_end) lt {0.5 * vdd:.4g}
  echo "unresolved decision"
  let decided = 2
end"""


def trial(name, vdd):
    return f"""let skew_value = ($low + $high)/2
set middle = "$&skew_value"
let skew_value = $centre_ns + ($middle + $offset)*1e-3
set skew_text = "$&skew_value"
alter vcentre dc = $skew_text
{decision(vdd)}
meas tran input_cross when v(ringp)=v(ringn) cross=1 from=$window_from
meas tran clock_at when v(inj)=v(injb) rise=1
let trial_ps = (input_cross - clock_at)*1e12
echo "{name} = $&trial_ps $&decided"
"""


def search(name, polarity, span, steps, vdd, centre="0"):
    """Bisection over the input crossing, each trial printed as 'NAME = PS DECISION'.

    The final bracket is the one that a bisection of STEPS trials over CENTRE +- SPAN
    would give. The search starts on the inner half, where the flip nearly always is,
    and tries an end of that half only when no trial has landed beyond the flip on that
    side, going on into the outer quarter if the flip lies there. A flip outside the
    span leaves every trial on one side, which the extraction rejects.
    """
    direction = 1 if polarity > 0 else 0

    def bisect():
        return [trial(name, vdd),
                f"if decided eq {direction}", '  set low = "$middle"', "  set seen_low = 1",
                "else", '  set high = "$middle"', "  set seen_high = 1", "end",
                "destroy all"]

    lines = [f"alter vpolarity dc = {polarity}",
             f"let edge_value = {centre} - {span / 2}", 'set low = "$&edge_value"',
             f"let edge_value = {centre} + {span / 2}", 'set high = "$&edge_value"',
             "set seen_low = 0", "set seen_high = 0"]
    for _ in range(steps - 1):
        lines += bisect()

    # an unseen end of the inner half is tried, and the outer quarter searched beyond it
    for side, other, outer, early in (("low", "high", f"{centre} - {span}", True),
                                      ("high", "low", f"{centre} + {span}", False)):
        closed = f"decided eq {direction}" if early else f"decided ne {direction}"
        lines += [f"if $seen_{side} eq 0",
                  f'  set kept = "${other}"', f'  set {other} = "${side}"',
                  trial(name, vdd),
                  f"  if {closed}", f'    set {other} = "$kept"', "    destroy all", "  else",
                  f'    set {other} = "${side}"', f"    let edge_value = {outer}",
                  f'    set {side} = "$&edge_value"', "    destroy all"]
        for _ in range(steps - 2):
            lines += bisect()
        lines += ["  end", "end"]
    return "\n".join(lines)


def charge_run(name, index, stop):
    """One run with the input crossing at $point (ps from the clock), printed as 'NAME = PS CHARGE'.

    The charge (fC) is what the injector takes in at inj_p less inj_n over the whole run, from rest to rest.
    """
    return f"""let skew_value = $centre_ns + ($point + $offset)*1e-3
set skew_text = "$&skew_value"
alter vcentre dc = $skew_text
tran {STEP} {stop:.6f}n 0 {MAX_STEP}
meas tran input_cross when v(ringp)=v(ringn) cross=1 from=$window_from
meas tran clock_at when v(inj)=v(injb) rise=1
meas tran charge_p integ i(vcharge_p) from=0 to={stop:.6f}n
meas tran charge_n integ i(vcharge_n) from=0 to={stop:.6f}n
let point_ps = (input_cross - clock_at)*1e12
let charge_fc = (charge_p - charge_n)*1e15
let clock_ns = clock_at*1e9
echo "{name} = $&point_ps $&charge_fc"
echo "null_clock_ns = $&clock_ns"
set null_r{index} = "$point"
set null_q{index} = "$&charge_fc"
destroy all"""


def null_search(name, polarity, stop):
    """Four runs about the injector's null: two first points, then two secant steps within NULL_RANGE.

    The secant steps work on the requested crossing, not the measured one, since the two can differ by
    10 ps (fast corner) and the next run can only be requested.
    """

    def secant(early, late):
        return [f"let next_value = ($null_r{late}) - ($null_q{late})*(($null_r{late}) - ($null_r{early}))"
                f"/(($null_q{late}) - ($null_q{early}))",
                f"if next_value lt {NULL_RANGE[0]}", f"  let next_value = {NULL_RANGE[0]}", "end",
                f"if next_value gt {NULL_RANGE[1]}", f"  let next_value = {NULL_RANGE[1]}", "end",
                'set point = "$&next_value"']

    lines = [f"alter vpolarity dc = {polarity}"]
    for index, point in enumerate(NULL_FIRST, 1):
        lines += [f'set point = "{point}"', charge_run(name, index, stop)]
    lines += secant(1, 2) + [charge_run(name, 3, stop)]

    # the fourth point goes between the third and whichever first point lies across the null from it
    lines += ["let across = ($null_q3)*($null_q1)", "if across lt 0"] + secant(1, 3) + ["else"] + secant(2, 3) + ["end"]
    lines += [charge_run(name, 4, stop)]
    return "\n".join(lines)


def trim_code(text, vdd):
    """Lines that set the trim sources of sampler A to the code held in the variable TEXT."""
    lines = []
    for bit in range(6):
        lines += [f"let bit_value = {vdd}*(floor(${text}/{2 ** bit}) - 2*floor(${text}/{2 ** (bit + 1)}))",
                  'set bit_text = "$&bit_value"',
                  f"alter vtrim{bit} dc = $bit_text"]
    return "\n".join(lines)


def sine_frequency(ring):
    """A sine of this frequency has the ring's swing and its crossing slope at 600 MHz."""
    return ring["slope"] / 2 / (6.283185 * ring["swing"] / 2)


def sampler_circuit(vdd, ring, reference):
    amplitude = ring["swing"] / 2
    frequency = sine_frequency(ring)
    phase = f"6.283185*{frequency:.6g}*(time - v(centre)*1e-9)"
    swing = f"sin(max({-6.283185 * HISTORY_PERIODS:.6g}, min(3.141593, {phase})))"
    return f"""{spicerun.includes()}

* the same shunt as in the ring deck, since at ss and -40 C the edge and trial runs failed their operating points too
.option rshunt=1e12

Vsupply vdd 0 {vdd}

* reference, 300 ps edges behind 500 ohm, duty code zero
Vreference source 0 {reference}
Rreference source ref_in 500
{bits("lengthen", 0, 6, vdd)}
{bits("shorten", 0, 6, vdd)}
Xdcc vdd 0 ref_in {bus("lengthen", 6)} {bus("shorten", 6)} ref_dc dcc
Xw_ref_dc ref_dc 0 cparasitic c=3f
Xs2d vdd 0 ref_dc inj injb clk_logic s2d
Xw_clk_logic clk_logic 0 cparasitic c=15f

* injection clocks as wired in the top, with the injector at their far end
Xw_inj inj 0 cparasitic c=9f
Xw_injb injb 0 cparasitic c=9f
Xr_inj_a inj inj_a Rparasitic r=4
Xr_injb_b injb injb_b Rparasitic r=4
Xw_inj_a inj_a 0 cparasitic c=3f
Xw_injb_b injb_b 0 cparasitic c=3f
Ven inj_en 0 {vdd}
Vring vring 0 0
{injector()}
Xcore vring 0 inj_p inj_n p2 n2 p3 n3 inj injb inj_en vdd injector

* the injector's pin currents, for its net charge at the edge
Vcharge_p ringp inj_p 0
Vcharge_n ringn inj_n 0

* ring-like pair, the ring's crossing level and swing, behind a ring stage's drive
* the sine runs for half a period before the sampling edge so that the hold nodes have a ring's history,
* and rests at the crossing level half a period after it, so that the injector's net charge is read from rest to rest
* its centre (ns) and sense are node voltages, so that a trial alters a source and needs no reset
Vcentre centre 0 4
Vpolarity polarity 0 1
Bringp sourcep 0 V = {ring["level"]:.4f} + v(polarity)*{amplitude:.4f}*{swing}
Bringn sourcen 0 V = {ring["level"]:.4f} - v(polarity)*{amplitude:.4f}*{swing}
Rringp sourcep ringp 400
Rringn sourcen ringn 400
Xw_ringp ringp 0 cparasitic c=60f
Xw_ringn ringn 0 cparasitic c=60f

* the logic's drive on the static controls, sampler A at code 32
Vshort short_drive 0 0
Rshort short_drive short 2k
{bits("trim", 32, 6, vdd)}
{bits("trim_b", 32, 6, vdd)}
{bits("trim_c", 32, 6, vdd)}

* sampler A under test, B and C as loads on the injection clocks, the short line and the ring pair, since their
* decisions are never read
{sampler_load()}
Xsa vdd 0 ringp ringn inj_a short {bus("trim", 6)} early_rise sampler
Xsb vdd 0 ringp ringn injb_b short {bus("trim_b", 6)} early_fall sampler_load
Xsc vdd 0 ringn ringp inj_a short {bus("trim_c", 6)} early_cross sampler_load
Xw_early_rise early_rise 0 cparasitic c=10f
Xw_early_fall early_fall 0 cparasitic c=10f
Xw_early_cross early_cross 0 cparasitic c=10f
"""


def edge_deck(vdd, ring):
    """The injection clock's crossing, the delay to the sampler pins, and every node at every step before it."""
    return f"""{sampler_circuit(vdd, ring, f"pulse(0 {vdd} 0.2n 300p 300p 9.7n 20n)")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 trtol=1 noopiter numdgt=12

* injection clock crossing, and the delay from the source to the sampler pins
* the run ends once inj has risen, and not before the input's own crossing
stop when v(inj) > {0.9 * vdd:.4g} when time > {PIN_WINDOW[1]:.4g}
tran {STEP} {FIRST_STOP:.4g}
meas tran clock_cross when v(inj)=v(injb) rise=1
meas tran pin_cross when v(ringp)=v(ringn) cross=1 from={PIN_WINDOW[0]:.4g}
let centre_value = clock_cross*1e9
let delay_ps = (pin_cross - 4n)*1e12
echo "clock_cross_ns = $&centre_value"
echo "pin_delay_ps = $&delay_ps"
wrdata state.txt all
.endc
"""


def read_state(path, before):
    """Every node's voltage at the last step no later than BEFORE (s) in a wrdata file written with 'all'.

    Returns the step's time and {node: voltage}; branch currents and device-internal nodes are left out.
    """
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no state written")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} values for {len(names)} names")
        rows.append(fields)
    if names[0] != "time":
        raise ValueError(f"{path}: the first column is {names[0]}, not time")
    times = [float(fields[0]) for fields in rows]
    earlier = [index for index, time in enumerate(times) if time <= before]
    if not earlier:
        raise ValueError(f"{path}: no step before {before:.4g} s")
    state = {}
    for name, text in zip(names, rows[earlier[-1]]):
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {text}")
        if name != "time" and "#" not in name:
            state[name.lower()] = value
    return times[earlier[-1]], state


def start_lines(state):
    """.ic lines that hold the front end where the edge run left it, and .nodeset lines for the rest."""
    held, guessed = [], []
    for node, value in state.items():
        line = f"v({node})={value:.9g}"
        if node.startswith(FRONT_END) or node in FRONT_END_NETS:
            held.append(line)
        else:
            guessed.append(line)
    if not held:
        raise ValueError("the edge run's state holds no front-end node")
    return "\n".join([f".ic {line}" for line in held] + [f".nodeset {line}" for line in guessed])


def trial_deck(vdd, ring, edge, start, state):
    """Trim and flip searches, every run started from the front end's state at START (s) of the edge run.

    The reference has long finished its edge by then, so it is held at vdd, and the deck's time runs from START.
    """
    clock = edge["clock_cross_ns"] - start * 1e9

    # the search window opens a quarter sine period before the clock, since at ss and -40 C a fixed
    # 0.4 ns took in the previous crossing of the faster sine
    window = 0.25e9 / sine_frequency(ring)
    null_stop = clock + (NULL_RANGE[1] * 1e-12 + 0.5 / sine_frequency(ring) + NULL_SETTLE) * 1e9 - edge["pin_delay_ps"] * 1e-3
    return f"""{sampler_circuit(vdd, ring, vdd)}

* front end where the edge run left it, every other node from there as a first guess
{start_lines(state)}

* latch difference, read by the stop conditions only
Blatch latch_difference 0 V = v(xsa.sa) - v(xsa.sb)

.control
set num_threads=1
option reltol=1e-4 trtol=1 noopiter
save v(xsa.sa) v(xsa.sb) v(latch_difference) v(ringp) v(ringn) v(inj) v(injb) vcharge_p#branch vcharge_n#branch
set window_from = "{(clock - window):.6f}n"
set centre_ns = "{clock:.6f}"
set offset = "{-edge["pin_delay_ps"]:.4f}"

* injector's net charge about its null, with the input rising and falling through the edge, ahead of the
* latch stops since these runs go on after the decision
{null_search("null_rise", 1, null_stop)}
{null_search("null_fall", -1, null_stop)}

* a stop met at the run's last point stays pending and ends the next run at its first point, so the
* conditions leave out the last picosecond
stop when v(latch_difference) > {0.5 * vdd:.4g} when time < {(clock + RESOLVE_TIME * 1e9 - 1e-3):.6f}n
stop when v(latch_difference) < {-0.5 * vdd:.4g} when time < {(clock + RESOLVE_TIME * 1e9 - 1e-3):.6f}n
set tstop = "{(clock + RESOLVE_TIME * 1e9):.6f}n"
alter vcentre dc = $centre_ns
echo "restart_clock_ns = {clock:.6f}"

* offset trim with the inputs shorted, msb first, as the calibration does it
alter vshort dc = {vdd}
set trim_code = 0
foreach weight 32 16 8 4 2 1
  let trial_code = $trim_code + $weight
  set code_text = "$&trial_code"
{trim_code("code_text", vdd)}
  {decision(vdd)}
  meas tran clock_at when v(inj)=v(injb) rise=1
  let clock_ns = clock_at*1e9
  echo "trim_trial = $code_text $&decided"
  echo "trim_clock_ns = $&clock_ns"
  if decided eq 0
    set trim_code = "$code_text"
  end
  destroy all
end
alter vshort dc = 0
echo "trim_code = $trim_code"

* flips before and after the trim, the ring rising and falling through the sampling edge
set raw_code = 32
{trim_code("raw_code", vdd)}
{search("trial_rise_raw", 1, RAW_SPAN, RAW_STEPS, vdd)}
set rise_raw_mid = "$middle"
{search("trial_fall_raw", -1, RAW_SPAN, RAW_STEPS, vdd)}
let guess_value = ($rise_raw_mid + $middle)/2
set centre_guess = "$&guess_value"
{trim_code("trim_code", vdd)}
{search("trial_rise_trimmed", 1, TRIMMED_SPAN, TRIMMED_STEPS, vdd, "$centre_guess")}
{search("trial_fall_trimmed", -1, TRIMMED_SPAN, TRIMMED_STEPS, vdd, "$centre_guess")}
.endc
"""


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    ring = ring_reference(vdd)
    edge = spicerun.run("edge", edge_deck(vdd, ring))
    for key in ("clock_cross_ns", "pin_delay_ps"):
        if key not in edge:
            raise spicerun.SimulationError(f"the edge run printed no {key}")

    # the duty corrector's ramp takes most of a run, so the trials start close to the clock edge
    lead = HISTORY_PERIODS / sine_frequency(ring) + START_MARGIN
    start, state = read_state(spicerun.folder() / "state.txt", edge["clock_cross_ns"] * 1e-9 - lead)
    values = spicerun.run("sampler", trial_deck(vdd, ring, edge, start, state), may_fail=["input_cross"])
    text = (spicerun.folder() / "sampler.log").read_text()
    # the first run has the inputs live, as the edge run had them, since the shorted inputs load the clocks
    # through the hold switches' gates differently
    restart = re.findall(rf"(?m)^null_clock_ns = ({spicerun.NUMBER})", text)
    if not restart:
        raise spicerun.SimulationError("the null search printed no clock crossing")
    moved = abs(float(restart[0]) - (edge["clock_cross_ns"] - start * 1e9)) * 1e3
    if moved > RESTART_TOLERANCE:
        raise spicerun.SimulationError(f"started from the edge run's state, the clock crossed {moved:.3g} ps away from the edge run's crossing")
    if "trim_code" not in values:
        raise spicerun.SimulationError("the trim search printed no code")
    trim = int(values["trim_code"])

    flips = {}
    for name, before in (("rise", 1), ("fall", 0)):
        for stage in ("raw", "trimmed"):
            flips[name, stage] = flip_point(read_trials(text, f"trial_{name}_{stage}"), before).time
    nulls = {name: null_point(read_charges(text, f"null_{name}")) for name in ("rise", "fall")}
    raw = offset_from_null({name: flips[name, "raw"] for name in nulls}, nulls)
    trimmed = offset_from_null({name: flips[name, "trimmed"] for name in nulls}, nulls)

    figures = {
        "ring_f_mhz": ring["frequency"] / 1e6,
        "ring_cross_v": ring["level"],
        "ring_swing_v": ring["swing"],
        "ring_slope_mv_per_ps_600": ring["slope"] * 1e-9,
        "trim_code": trim,
        "flip_rise_raw_ps": flips["rise", "raw"],
        "flip_fall_raw_ps": flips["fall", "raw"],
        "flip_rise_trimmed_ps": flips["rise", "trimmed"],
        "flip_fall_trimmed_ps": flips["fall", "trimmed"],
        "sampling_instant_ps": (flips["rise", "trimmed"] + flips["fall", "trimmed"]) / 2,
        "null_rise_ps": nulls["rise"],
        "null_fall_ps": nulls["fall"],
        "offset_raw_ps": abs(raw),
        "offset_trimmed_ps": abs(trimmed),
        "unresolved_trials": text.count("unresolved decision"),
        "ring_cpu_s": ring["cpu"],
        "edge_cpu_s": edge.cpu_seconds,
        "trials_cpu_s": values.cpu_seconds,
        "cpu_s": ring["cpu"] + edge.cpu_seconds + values.cpu_seconds,
    }
    if abs(trim - 32) >= 4:
        figures["trim_step_ps"] = abs(flips["rise", "trimmed"] - flips["rise", "raw"]) / abs(trim - 32)
    figures["cpu_minutes"] = spicerun.cpu_minutes()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, FileNotFoundError, KeyError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
