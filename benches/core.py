import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.pdr import furthest  # noqa: E402
from model import fit  # noqa: E402

TARGET_HZ = 600e6
BETA_LOW, BETA_HIGH = 0.3, 0.7

# every cell but the core comes from its schematic, since only the core is drawn
NEIGHBOURS = ("bias", "dcc", "s2d", "dco_bank", "dco_dac", "sampler", "prescaler", "outbuf")

# The wire loads of spice/dco.spice hold the core's own wiring, which the extracted core
# already carries, so only the wires outside the core are kept here: the bank columns, the
# runs to the samplers and the output buffer, and the header's feed to the vring strap.
DCO = """\
.subckt dco vdd vss iref pd inj injb inj_en p1 n1 p2 n2 p3 n3
+ band[4] band[3] band[2] band[1] band[0]
+ fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] startup
Xcore vring vss p1 n1 p2 n2 p3 n3 inj injb inj_en vdd dco_core
Xbank vdd vss p2 n2 p3 n3 band[4] band[3] band[2] band[1] band[0] dco_bank
Xdac vdd vring iref pd fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ startup vss dco_dac

* bank columns, and 20 um more on p2 and n2 to the output buffer and sampler c
Xw_p3 p3 vss cparasitic c=12f
Xw_n3 n3 vss cparasitic c=12f
Xw_p2 p2 vss cparasitic c=14f
Xw_n2 n2 vss cparasitic c=14f

* 20 um to the two samplers beside the injector
Xw_p1 p1 vss cparasitic c=10f
Xw_n1 n1 vss cparasitic c=10f

* header drains and leg switches up to the strap
Xw_vring vring vss cparasitic c=20f
.ends dco
"""


def includes(*parents):
    wrapper = fit.spicerun.folder() / "core_dco.spice"
    wrapper.write_text(DCO)
    files = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    files += [str(fit.ROOT / "build" / "netlist" / f"{cell}.spice") for cell in NEIGHBOURS]
    for name in files:
        if not pathlib.Path(name).is_file():
            raise FileNotFoundError(f"{name}: not found (make netlist builds the neighbouring cells)")
    return "\n".join(f'.include "{name}"' for name in files + [str(wrapper)])


def main():
    # the fixture of model/fit.py, with this wrapper in place of spice/dco.spice
    fit.spicerun.includes = includes

    code = fit.find_code(TARGET_HZ)
    response = fit.realignment(code.band, code.fine, code.hz)
    for edge, points in (("rise", response.points), ("fall", response.points_fall)):
        for offset, correction in sorted(points):
            print(f"core {edge}: offset {offset * 1e12:8.2f} ps, correction {correction * 1e12:8.2f} ps")

    figures = {
        "beta_600": furthest([response.beta_rise, response.beta_fall], BETA_LOW, BETA_HIGH),
        "beta_600_rise": response.beta_rise,
        "beta_600_fall": response.beta_fall,
        "band_600": code.band,
        "fine_600": code.fine,
        "f_600_mhz": code.hz / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, fit.spicerun.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"core: {error}", file=sys.stderr)
        sys.exit(1)
