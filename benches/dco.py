import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BANDS = 32
FINE_TOP = 1023
SETTLE_PERIODS = 3
MEASURE_PERIODS = 6
STEPS_PER_PERIOD = 50
INJECT_PERIOD = 20e-9

# first guess of the period (s) from band and fine, refined as runs come in
guess = {"base": 1.1e-9, "per_band": 0.09e-9}


def predicted_period(band, fine):
    return (guess["base"] + guess["per_band"] * band) * (1.0 - 0.13 * fine / FINE_TOP)


def learn(band, fine, period):
    if fine == 0 and band == 0:
        guess["base"] = period
    elif fine == 0 and band > 0:
        guess["per_band"] = max((period - guess["base"]) / band, 0.0)


def bits(name, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if value >> bit & 1 else 0
        lines.append(f'V{name}{bit} {name}_drive{bit} 0 {level}')
        lines.append(f'R{name}{bit} {name}_drive{bit} {name}[{bit}] 2k')
    return "\n".join(lines)


def bus(name, width):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(width)))


def deck(band, fine, tstop, step, inj_en=0, inject=False):
    vdd = spicerun.corner()["vdd"]
    if inject:
        inj = f"PULSE(0 {vdd} {tstop - 0.6 * INJECT_PERIOD:.4g} 20p 20p {INJECT_PERIOD / 2 - 20e-12:.4g} {INJECT_PERIOD:.4g})"
        injb = f"PULSE({vdd} 0 {tstop - 0.6 * INJECT_PERIOD:.4g} 20p 20p {INJECT_PERIOD / 2 - 20e-12:.4g} {INJECT_PERIOD:.4g})"
    else:
        inj, injb = "0", f"{vdd}"
    return f"""{spicerun.includes("spice/dco.spice")}

* supplies and bias
Vdco vdd_dco 0 {vdd}
Vload vdd 0 {vdd}
Iref iref 0 20u
Vpd pd 0 0
Vstartup startup 0 0
Ven inj_en_drive 0 {vdd if inj_en else 0}
Ren inj_en_drive inj_en 2k
Vinj inj 0 {inj}
Vinjb injb 0 {injb}
Xw_inj inj 0 cparasitic c=120f
Xw_injb injb 0 cparasitic c=120f
{bits("band", band, 5, vdd)}
{bits("fine", fine, 10, vdd)}

Xdut vdd_dco 0 iref pd inj injb inj_en p1 n1 p2 n2 p3 n3 {bus("band", 5)} {bus("fine", 10)} startup dco

* samplers a and b on the injected pair, clocks held low
Vtrim trim_high 0 {vdd}
Xsa vdd 0 p1 n1 0 0 trim_high 0 0 0 0 0 early_a sampler
Xsb vdd 0 p1 n1 0 0 trim_high 0 0 0 0 0 early_b sampler
Xw_early_a early_a 0 cparasitic c=10f
Xw_early_b early_b 0 cparasitic c=10f

* output buffer with the serializer pin and the prescaler wire
Xob vdd 0 p2 n2 clk_out clk_div outbuf
Xload clk_out 0 cap_cmim w=11.3u l=11.3u
Xw_clk_div clk_div 0 cparasitic c=10f

.ic v(p1)=0 v(n1)={0.7 * vdd:.3f} v(p2)={0.7 * vdd:.3f} v(n2)=0
.control
set num_threads=1
save v(p1) v(n1) v(xdut.vring) v(xdut.xdac.leg9) i(vdco)
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
wrdata crossing.txt v(p1)-v(n1)
let settle = {tstop * 0.3:.4g}
meas tran vring_avg avg v(xdut.vring) from=settle to={tstop:.4g}
meas tran leg_avg avg v(xdut.xdac.leg9) from=settle to={tstop:.4g}
meas tran idco avg i(vdco) from=settle to={tstop:.4g}
meas tran swing_max max v(p1) from=settle to={tstop:.4g}
meas tran swing_min min v(p1) from=settle to={tstop:.4g}
let header_vdss = @n.xdut.xdac.xmh.nsg13_lv_pmos[vdss]
let leg_vdss = @n.xdut.xdac.xml9.nsg13_lv_pmos[vdss]
print header_vdss leg_vdss
.endc
"""


def crossings(path):
    """Times where p1 rises through n1, interpolated."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    times, values = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    found = []
    for index in range(1, len(times)):
        if values[index - 1] < 0 <= values[index]:
            share = -values[index - 1] / (values[index] - values[index - 1])
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def frequency(band, fine, inj_en=0, inject=False, periods=MEASURE_PERIODS):
    """Run the DCO at one code and return its figures (MHz, V, mW); raises SimulationError on a failed run."""
    period = predicted_period(band, fine)
    tstop = (SETTLE_PERIODS + periods + 1.5) * period * 1.1 + 1e-9
    if inject or inj_en:
        tstop = max(tstop, 1.3 * INJECT_PERIOD)
    step = period / STEPS_PER_PERIOD
    name = f"dco_b{band}_f{fine}" + ("_inj" if inject else "") + ("_en" if inj_en else "")
    for attempt in range(2):
        values = spicerun.run(name, deck(band, fine, tstop, step, inj_en, inject))
        edges = [time for time in crossings(spicerun.folder() / "crossing.txt") if time > 0.5e-9]
        if len(edges) >= SETTLE_PERIODS + periods // 2:
            break
        tstop *= 2
    else:
        raise spicerun.SimulationError(f"{name}: the ring made only {len(edges)} cycles")
    edges = edges[SETTLE_PERIODS:]
    measured = (edges[-1] - edges[0]) / (len(edges) - 1)
    learn(band, fine, measured)
    vdd = spicerun.corner()["vdd"]
    return {
        "f_mhz": 1e-6 / measured,
        "vring": values["vring_avg"],
        "swing": values["swing_max"] - values["swing_min"],
        "power_mw": -values["idco"] * vdd * 1e3,
        "margin_v": min(vdd - values["vring_avg"] - values["header_vdss"],
                        vdd - values["leg_avg"] - values["leg_vdss"] if fine >> 9 else 1.0),
    }


def sweep():
    """Every band at both ends of the fine range."""
    table = {}
    for band in [0, BANDS - 1] + list(range(1, BANDS - 1)):
        for fine in (0, FINE_TOP):
            table[band, fine] = frequency(band, fine)
    return table


def code_for(target_mhz, table):
    """Band whose fine range holds the target nearest its middle, and the fine code by interpolation."""
    best = None
    for band in range(BANDS):
        low, high = table[band, 0]["f_mhz"], table[band, FINE_TOP]["f_mhz"]
        if low <= target_mhz <= high:
            distance = abs((target_mhz - low) / (high - low) - 0.5)
            if best is None or distance < best[0]:
                best = (distance, band, round(FINE_TOP * (target_mhz - low) / (high - low)))
    if best is None:
        raise ValueError(f"{target_mhz} MHz lies outside every band")
    return best[1], best[2]


def main():
    table = sweep()
    low = [table[band, 0]["f_mhz"] for band in range(BANDS)]
    high = [table[band, FINE_TOP]["f_mhz"] for band in range(BANDS)]
    fine_range = [100 * (high[band] / low[band] - 1) for band in range(BANDS)]

    # band k+1 is the slower one, so its top must reach above the bottom of band k
    overlap = [100 * (high[band + 1] - low[band]) / max(high[band] - low[band], high[band + 1] - low[band + 1])
               for band in range(BANDS - 1)]
    step = [100 * (low[band] / low[band + 1] - 1) for band in range(BANDS - 1)]

    band, fine = code_for(600.0, table)
    below = frequency(band, max(fine - 32, 0))
    above = frequency(band, min(fine + 32, FINE_TOP))
    kdco = 1e3 * (above["f_mhz"] - below["f_mhz"]) / (min(fine + 32, FINE_TOP) - max(fine - 32, 0))
    centre = frequency(band, fine)
    disabled = frequency(band, fine, inj_en=0, inject=True)
    enabled = frequency(band, fine, inj_en=1)

    for band_index in range(BANDS):
        print(f"band {band_index:2d}: {low[band_index]:7.1f} to {high[band_index]:7.1f} MHz, "
              f"fine range {fine_range[band_index]:5.1f}%")
    figures = {
        "f_min_mhz": low[BANDS - 1],
        "f_max_mhz": high[0],
        "overlap_min_pct": min(overlap),
        "fine_range_min_pct": min(fine_range),
        "band_step_max_pct": max(step),
        "bank_ratio": low[0] / low[BANDS - 1],
        "header_margin_v": min(entry["margin_v"] for entry in table.values()),
        "code_600_band": band,
        "code_600_fine": fine,
        "f_600_mhz": centre["f_mhz"],
        "kdco_khz_per_code": kdco,
        "power_mw": centre["power_mw"],
        "vring_600_v": centre["vring"],
        "swing_600_v": centre["swing"],
        "inj_shift_pct": abs(100 * (disabled["f_mhz"] / enabled["f_mhz"] - 1)),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
