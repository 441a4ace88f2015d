import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicerun  # noqa: E402

PERIOD = 20e-9
FIRST_RISE = 11e-9
# codes change 8 ns after each falling reference edge, once both injection edges of the period are done
CHANGE = 28e-9
EDGE = 20e-12

# corners whose step and monotonicity rows need every code; elsewhere the range alone is judged
FULL_SWEEP = {"typical": (1.2, 27), "slow": (1.14, 125), "fast": (1.26, -40)}

# the first periods after the start read up to 36 ps long at the slow corner, so the first code runs this many
# extra periods before the measured ones
WARMUP = 2

# loads on the injection clocks: "pins" (default) has the samplers' clock-pin devices and the injector on the stopped
# ring, "samplers" the whole core with the samplers' clock pins, "cells" the three samplers and the whole core
# at typical the clock-pin loads moved no high time by more than the bench's own spread, at a quarter of the CPU
LOAD = os.environ.get("FRONTEND_LOAD", "pins")
LOADS = ("pins", "samplers", "cells")

SAMPLER_PINS = """* sampler cell: the clock inverters MG1 to MG4 and the sampling switches MSP, MSN, MDP and MDN
.subckt sampler_clock_pins vdd vss inp inn clk
XMG1P gs clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMG1N gs clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMG2P gd gs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMG2N gd gs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMG3P rb gs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMG3N rb gs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMG4P rst rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMG4N rst rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMSP hp gs inp vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMSN hn gs inn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMDP dp gd inp vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMDN dn gd inn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends sampler_clock_pins
"""

CORE_PINS = """* dco_core cell: the ring transistors MPp1 to MXNp1 and the injector paths MNSa1 to CIb
.subckt core_clock_pins vring vss p1 n1 p2 n2 p3 n3 inj injb inj_en inj_enb
XMPp1 p2 p1 vring vring sg13_lv_pmos w=18u l=0.13u ng=6 m=1
XMNp1 p2 p1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMPn1 n2 n1 vring vring sg13_lv_pmos w=18u l=0.13u ng=6 m=1
XMNn1 n2 n1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMXPn2 n2 p2 vring vring sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMXNn2 n2 p2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMXPp2 p2 n2 vring vring sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMXNp2 p2 n2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMPp2 p3 p2 vring vring sg13_lv_pmos w=18u l=0.13u ng=6 m=1
XMNp2 p3 p2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMPn2 n3 n2 vring vring sg13_lv_pmos w=18u l=0.13u ng=6 m=1
XMNn2 n3 n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMXPn3 n3 p3 vring vring sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMXNn3 n3 p3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMXPp3 p3 n3 vring vring sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMXNp3 p3 n3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMPp3 p1 p3 vring vring sg13_lv_pmos w=18u l=0.13u ng=6 m=1
XMNp3 p1 p3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMPn3 n1 n3 vring vring sg13_lv_pmos w=18u l=0.13u ng=6 m=1
XMNn3 n1 n3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XMXPn1 n1 p1 vring vring sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMXNn1 n1 p1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMXPp1 p1 n1 vring vring sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMXNp1 p1 n1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMNSa1 p1 inj_en head_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNIa1 head_a inj mid_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNIa2 mid_a injb tail_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNSa2 tail_a inj_en n1 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNHa p1 inj_enb mid_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNTa1 p1 inj_enb head_a vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XMNTa2 p1 inj_enb tail_a vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XCIa mid_a vss cap_cmim w=5.7u l=5.7u m=1
XMNSb1 n1 inj_en head_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNIb1 head_b inj mid_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNIb2 mid_b injb tail_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNSb2 tail_b inj_en p1 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNHb n1 inj_enb mid_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMNTb1 n1 inj_enb head_b vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XMNTb2 n1 inj_enb tail_b vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XCIb mid_b vss cap_cmim w=5.7u l=5.7u m=1
.ends core_clock_pins
"""


def code_order(full):
    """(shorten, lengthen) for each reference period, code 0 at index 63 of a full sweep."""
    if full:
        return [(code, 0) for code in range(63, 0, -1)] + [(0, 0)] + [(0, code) for code in range(1, 64)]
    return [(63, 0), (0, 0), (0, 63)]


def bit_source(name, codes, bit, vdd):
    points = [(0.0, vdd * (codes[0] >> bit & 1))]
    for index in range(1, len(codes)):
        level = vdd * (codes[index] >> bit & 1)
        if level != points[-1][1]:
            change = CHANGE + (index - 1) * PERIOD
            points += [(change, points[-1][1]), (change + EDGE, level)]
    pairs = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
    return f"V{name}{bit} {name}_source{bit} 0 PWL({pairs})\nR{name}{bit} {name}_source{bit} {name}[{bit}] 2k"


def loads(vdd):
    """The injector and the three samplers on the injection clocks, wired as in the top."""
    if LOAD not in LOADS:
        raise ValueError(f"FRONTEND_LOAD={LOAD} is none of {', '.join(LOADS)}")
    wires = """* next stages as wired in the top: the injector, and the three samplers' clock pins
Xw_inj inj 0 cparasitic c=9f
Xw_injb injb 0 cparasitic c=9f
Xr_inj_a inj inj_a Rparasitic r=4
Xr_injb_b injb injb_b Rparasitic r=4
Xr_inj_c inj inj_c Rparasitic r=4
Xw_inj_a inj_a 0 cparasitic c=3f
Xw_injb_b injb_b 0 cparasitic c=3f
Xw_inj_c inj_c 0 cparasitic c=3f
Ven inj_en 0 {vdd}

* loads on their own supply, so that the power is the front end's alone
Vloads vdd_loads 0 {vdd}"""
    levels = f"""* sampler inputs 20 mV apart, so that every decision resolves at once
Vlevel_p level_p 0 {vdd / 3 + 0.01:.4f}
Vlevel_n level_n 0 {vdd / 3 - 0.01:.4f}"""

    # the ring is held stopped, which moves the injection clocks' crossing by under a picosecond
    if LOAD == "pins":
        # p1 and n1 stay on the ring's devices, because grounding them moved the crossing skew by 0.13 ps at fast
        injector = "Vring vring 0 0\nXcore vring 0 p1 n1 p2 n2 p3 n3 inj injb inj_en 0 core_clock_pins"
    else:
        injector = "Vring vring 0 0\nXcore vring 0 p1 n1 p2 n2 p3 n3 inj injb inj_en vdd_loads dco_core"

    if LOAD == "cells":
        samplers = """Vtrim trim_mid 0 {vdd}
Xsa vdd_loads 0 level_p level_n inj_a 0 trim_mid 0 0 0 0 0 early_rise sampler
Xsb vdd_loads 0 level_p level_n injb_b 0 trim_mid 0 0 0 0 0 early_fall sampler
Xsc vdd_loads 0 level_p level_n inj_c 0 trim_mid 0 0 0 0 0 early_cross sampler""".format(vdd=vdd)
    else:
        samplers = """Xsa vdd_loads 0 level_p level_n inj_a sampler_clock_pins
Xsb vdd_loads 0 level_p level_n injb_b sampler_clock_pins
Xsc vdd_loads 0 level_p level_n inj_c sampler_clock_pins"""

    fixtures = (SAMPLER_PINS if LOAD != "cells" else "") + (CORE_PINS if LOAD == "pins" else "")
    return "\n\n".join(part for part in (fixtures.rstrip(), wires.format(vdd=vdd), injector, levels, samplers) if part)


def deck(vdd, order):
    shorten = [pair[0] for pair in order]
    lengthen = [pair[1] for pair in order]
    stop = FIRST_RISE + len(order) * PERIOD
    sources = "\n".join([bit_source("lengthen", lengthen, bit, vdd) for bit in range(6)]
                        + [bit_source("shorten", shorten, bit, vdd) for bit in range(6)])
    return f"""{spicerun.includes()}

Vsupply vdd 0 {vdd}

* reference, 300 ps edges behind 500 ohm, 10 ns high at the source's mid level
* it starts high, so the first measured rising edge at 11 ns follows a full falling edge
Vreference source 0 pulse({vdd} 0 1n 300p 300p 9.7n 20n)
Rreference source ref_in 500

* codes through the logic's drive
{sources}

Xdcc vdd 0 ref_in lengthen[5] lengthen[4] lengthen[3] lengthen[2] lengthen[1] lengthen[0]
+ shorten[5] shorten[4] shorten[3] shorten[2] shorten[1] shorten[0] ref_dc dcc
Xw_ref_dc ref_dc 0 cparasitic c=3f
Xs2d vdd 0 ref_dc inj injb clk_logic s2d
Xw_clk_logic clk_logic 0 cparasitic c=15f
Xclock_load clk_logic 0 cparasitic c=10f

{loads(vdd)}
.control
set num_threads=1
option reltol=1e-4 trtol=1
save v(inj) v(injb) v(vdd) i(vsupply)
* the slow duty corrector allows long steps between edges; 500 ps keeps the step errors under 0.1 ps
tran 500p {stop:.6g}
let half = {vdd / 2:.4f}

* supply power over the period at code 0
let supply_power = -v(vdd)*i(vsupply)
let code_zero = {order.index((0, 0))}
let power_from = {FIRST_RISE - 1e-9:.4g} + code_zero*{PERIOD:.4g}
let power_to = power_from + {PERIOD:.4g}
meas tran power_avg avg supply_power from=$&power_from to=$&power_to
let power_uw = power_avg*1e6
print power_uw

* high time of inj between its vdd/2 crossings, and its crossing error against injb, period by period
* inj starts high, so the falling edge of period k is its (k + 2)th
* trig and targ keep the differences exact, since a measured time keeps seven digits
let k = 0
while k lt {len(order)}
  let edge = k + 1
  let next_edge = k + 2
  meas tran high TRIG v(inj) VAL=$&half RISE=$&edge TARG v(inj) VAL=$&half FALL=$&next_edge
  meas tran rise_error TRIG v(inj) VAL=$&half RISE=$&edge TARG v(injb) VAL=$&half FALL=$&edge
  meas tran fall_error TRIG v(inj) VAL=$&half FALL=$&next_edge TARG v(injb) VAL=$&half RISE=$&next_edge
  let high_ps = (high - {PERIOD / 2:.4g})*1e12
  let cross_ps = max(abs(rise_error), abs(fall_error))*1e12
  echo "period $&k high $&high_ps cross $&cross_ps"
  let k = k + 1
end
.endc
"""


def full_sweep():
    corner = spicerun.corner()
    nominal = FULL_SWEEP.get(corner["name"])
    return nominal is not None and abs(corner["vdd"] - nominal[0]) < 1e-6 and abs(corner["temp"] - nominal[1]) < 1e-6


def main():
    vdd = spicerun.corner()["vdd"]
    full = full_sweep()
    order = code_order(full)
    values = spicerun.run("frontend", deck(vdd, order[:1] * WARMUP + order))
    text = (spicerun.folder() / "frontend.log").read_text()
    rows = re.findall(rf"(?m)^period\s+(\d+)\s+high\s+({spicerun.NUMBER})\s+cross\s+({spicerun.NUMBER})\s*$", text)
    if [int(row[0]) for row in rows] != list(range(WARMUP + len(order))):
        raise spicerun.SimulationError(f"{len(rows)} of {WARMUP + len(order)} periods measured")
    rows = rows[WARMUP:]
    high = [float(row[1]) + PERIOD / 2 * 1e12 for row in rows]
    crossing = [float(row[2]) for row in rows]

    zero = order.index((0, 0))
    figures = {
        "dcc_shorten_ps": high[zero] - min(high[:zero]),
        "dcc_lengthen_ps": max(high[zero + 1:]) - high[zero],
        "inj_high_code0_ps": high[zero],
        "inj_cross_skew_ps": max(crossing),
        "power_uw": values["power_uw"],
        "codes_run": len(order),
    }
    if full:
        steps = [later - earlier for earlier, later in zip(high, high[1:])]
        figures["dcc_step_max_ps"] = max(abs(step) for step in steps)
        figures["dcc_step_min_ps"] = min(steps)
    figures["cpu_minutes"] = spicerun.cpu_minutes()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
