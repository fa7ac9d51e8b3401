import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ac, paths
from measure.records import MeasureError, read_values
from model.icarus import Sine

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
IB2 = 1.3e-6
STEP_PS = 100.0
AMPLITUDE_UA = 0.02

# rppd temperature coefficients of the kit, about the corner's own temperature
R_TC1 = 170e-6
R_TC2 = 0.4e-6

PREAMBLE = """{title}
.include {header}
.include {netlist}
.include {root}/cells/follower.spice
.option method=gear reltol=1e-4
"""

PTAT = """
vsupply vdd 0 dc {{vdd}}
xdut vdd 0 iptat ipull ptat_source
.nodeset v(xdut.gate)={{vdd-0.5}} v(xdut.base)=0.6 v(load)=0.6

* next stage, the gain cell's q3g array and the clamp's compare device
vmeas iptat load 0
xq3a load load 0 0 npn13G2
xq3b load load 0 0 npn13G2
xq3c load load 0 0 npn13G2
xq3d load load 0 0 npn13G2
xq3e load load 0 0 npn13G2
xq3f load load 0 0 npn13G2
xq3g load load 0 0 npn13G2
xq3h load load 0 0 npn13G2
xmcompare ipull sense 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vsense sense 0 0.35

.control
op
let iptat_a = i(vmeas)
echo "iptat_a = $&iptat_a" > ptat.txt
.endc
.end
"""

DAC = """
.include {root}/benches/static_code.spice
vsupply vdd 0 dc {{vdd}}
xdut vdd 0 ibias code3 code2 code1 code0 ib1 ib2 isense bias_dac
ihost ibias 0 dc 1.3u
rhost ibias 0 10meg
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k

* next stage, the gain cell's b1 diode, q2g collector level and clamp sense diode
vib1 ib1 b1 0
vib2 ib2 c2 0
xq1a b1 b1 0 0 npn13G2
xq1b b1 b1 0 0 npn13G2
xq1c b1 b1 0 0 npn13G2
xq1d b1 b1 0 0 npn13G2
xq2a c2 c2 0 0 npn13G2
xq2b c2 c2 0 0 npn13G2
xq2c c2 c2 0 0 npn13G2
xq2d c2 c2 0 0 npn13G2
xmsense isense isense 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

.control
echo "* dac ratios" > dac.txt
foreach code 0 1 2 4 8
  alterparam code=$code
  reset
  op
  let ratio = i(vib1)/i(vib2)
  echo "ratio_code{{$code}} = $&ratio" >> dac.txt
end
.endc
.end
"""

# cascoded source and the next stage's follower, around every core this bench runs
SOURCE_AND_LOAD = """rsource in 0 100meg
csource in 0 30f
vmeas out load 0
iload vdd load dc 1.3u
xload load vdd vdd 0 follower
"""

GAIN = """
.param code=5 ratio={{0.5 + 0.1*code}}
vsupply vdd 0 dc {{vdd}}
xdut vdd 0 ib1 ib2 iptat io isense ipull gain_cell

* bench currents in place of the dac and the ptat source, at the measured i_ptat
iib1 vdd ib1 dc {{{ib2}*ratio}}
iib2 vdd ib2 dc {ib2}
iiptat vdd iptat dc {iptat}
iisense vdd isense dc {isense}
iipull vdd ipull dc 40n

* next stage, the allpass core with its source and load
vio corebias io 0
xcore vdd 0 in out corebias 0 0 allpass_core
""" + SOURCE_AND_LOAD + """
.control
echo "* gain cell" > gain.txt
foreach code 0 5 15
  alterparam code=$code
  reset
  op
  let io_a = i(vio)
  echo "io_code{{$code}} = $&io_a" >> gain.txt
end
.endc
.end
"""

CORE = """
.param range_low=0 range_high=0
vsupply vdd 0 dc {{vdd}}
xdut vdd 0 in out bias range_low range_high allpass_core
ibias bias 0 dc {io}
vrange_low range_low 0 {{vdd*range_low}}
vrange_high range_high 0 {{vdd*range_high}}

iin 0 in dc 0 ac 1
""" + SOURCE_AND_LOAD + """
.control
save i(vmeas) v(xdut.x)
set wr_singlescale
set wr_vecnames
echo "* core in each range" > core.txt

set range_names = ( nominal low high )
set low_pins = ( 0 1 0 )
set high_pins = ( 0 0 1 )
foreach index 1 2 3
  set range = $range_names[$index]
  alterparam range_low=$low_pins[$index]
  alterparam range_high=$high_pins[$index]
  reset
  op
  let vx = v(xdut.x)
  echo "core_vx_$range = $&vx" >> core.txt
  ac dec 200 10k 200meg
  wrdata core_ac_{{$range}}.txt i(vmeas)
end
.endc
.end
"""

# range_low and range_high in each range
RANGES = {"nominal": (0, 0), "low": (1, 0), "high": (0, 1)}


def ngspice(work, name, text):
    (work / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / f"{name}.log").write_text(output)
    if run.returncode != 0 or "error" in output.lower():
        raise MeasureError(f"ngspice failed on {name}, see {work / name}.log")


def deck(title, body, environment, root, **values):
    preamble = PREAMBLE.format(title=title, header=environment["header"], netlist=environment["netlist"], root=root)
    return preamble + body.format(root=root, **values)


def whole_circuit(root, environment, pins=(0, 0)):
    # the ac testbench as it stands, with its includes made absolute and its range pins set
    lines = []
    controls = 0
    for line in (root / "benches" / "ac.sp").read_text().splitlines()[1:]:
        if line.lower().startswith(".include "):
            line = f".include {root / line.split(None, 1)[1].strip()}"
        lines.append(line)
        if line.strip().lower() == ".control":
            controls += 1
            lines += [f"alterparam range_low={pins[0]}", f"alterparam range_high={pins[1]}", "reset"]
    if controls != 1:
        raise MeasureError(f"benches/ac.sp has {controls} .control lines, the range pins need exactly one")
    title = "timephase whole circuit, ac at code 5, for the model"
    return "\n".join([title, f".include {environment['header']}", f".include {environment['netlist']}"] + lines) + "\n"


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    vt = BOLTZMANN * (temperature + 273.15) / CHARGE

    # ptat source
    ngspice(work, "ptat", deck("ptat source alone, for the model", PTAT, environment, root))
    iptat = read_values(str(work / "ptat.txt"), ["iptat_a"])["iptat_a"]
    if not 0.3e-6 < iptat < 5e-6:
        raise MeasureError(f"i_ptat of {iptat:g} A, the ptat source is not up")
    r_ptat = vt * math.log(8.0) / iptat

    # dac bit weights
    ngspice(work, "dac", deck("bias dac alone, for the model", DAC, environment, root))
    names = [f"ratio_code{code}" for code in (0, 1, 2, 4, 8)]
    ratios = read_values(str(work / "dac.txt"), names)
    dac_base = ratios["ratio_code0"]
    bits = [ratios[f"ratio_code{1 << bit}"] - dac_base for bit in range(4)]
    if not all(0.05 * (1 << bit) < weight < 0.15 * (1 << bit) for bit, weight in enumerate(bits)):
        raise MeasureError(f"dac bit weights {bits} are far from 0.1, 0.2, 0.4 and 0.8")

    def dac_ratio(code):
        return dac_base + sum(bits[bit] for bit in range(4) if code >> bit & 1)

    # gain cell, loaded by the core
    ngspice(work, "gain", deck(
        "gain cell alone, for the model", GAIN, environment, root,
        iptat=f"{iptat:.9g}", ib2=f"{IB2:.9g}", isense=f"{0.1 * IB2:.9g}",
    ))
    currents = read_values(str(work / "gain.txt"), ["io_code0", "io_code5", "io_code15"])
    gain_errors = {code: currents[f"io_code{code}"] / (iptat * (0.5 + 0.1 * code)) - 1.0 for code in (0, 5, 15)}
    if any(abs(error) > 0.3 for error in gain_errors.values()):
        raise MeasureError(f"gain cell errors {gain_errors} are not those of a working cell")

    # allpass core alone at the code 5 bias, in each range
    io5 = iptat * dac_ratio(5) * (1.0 + gain_errors[5])
    ngspice(work, "core", deck("allpass core alone in three ranges, for the model", CORE, environment, root,
                               io=f"{io5:.9g}"))
    levels = read_values(str(work / "core.txt"), [f"core_vx_{name}" for name in RANGES])
    for name in RANGES:
        if not 0.5 < levels[f"core_vx_{name}"] < 1.0:
            raise MeasureError(f"integrator node at {levels[f'core_vx_{name}']:g} V in the {name} range, "
                               "the core bias is not up")
    fits = {name: paths.fit(str(work / f"core_ac_{name}.txt")) for name in RANGES}
    core = fits["nominal"]
    c_eff = {name: io5 / (2.0 * math.pi * fit["pole_hz"] * vt) for name, fit in fits.items()}
    pole_ratios = {name: fits[name]["pole_hz"] / core["pole_hz"] for name in ("low", "high")}
    if not 0.45 < pole_ratios["low"] < 0.8 or not 1.25 < pole_ratios["high"] < 2.0:
        raise MeasureError(f"range pole ratios {pole_ratios} are far from 0.625 and 1.6, the sections do not switch")

    # parameter file
    parameters = {
        "step_ps": STEP_PS, "temp_c": temperature,
        "r_ptat_ohm": r_ptat, "r_tref_c": temperature, "r_tc1": R_TC1, "r_tc2": R_TC2,
        "dac_base": dac_base, "dac_bit0": bits[0], "dac_bit1": bits[1], "dac_bit2": bits[2], "dac_bit3": bits[3],
        "gain_error_code0": gain_errors[0], "gain_error_code5": gain_errors[5], "gain_error_code15": gain_errors[15],
    }
    for name, fit in fits.items():
        suffix = "" if name == "nominal" else f"_{name}"
        parameters.update({
            f"c_eff{suffix}_pf": c_eff[name] * 1e12, f"k_direct{suffix}": fit["k_direct"],
            f"k_feed{suffix}": fit["k_feed"], f"tau_direct{suffix}_ns": fit["tau"] * 1e9,
        })
    parameter_path = work / "timephase.par"
    text = f"# written by benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}\n"
    text += "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()) + "end\n"
    parameter_path.write_text(text)

    # the model at its own f_o and 2 f_o, in each range
    model = Sine(parameter_path, work)
    fo_model, phase_model, gain_model = {}, {}, {}
    for name, pins in RANGES.items():
        fo_model[name] = model.fo(fits[name]["pole_hz"], AMPLITUDE_UA, pins=pins)
        phase_model[name], gain_model[name] = model.transfer(2.0 * fo_model[name], AMPLITUDE_UA, pins=pins)

    # the whole transistor circuit, each range in a folder of its own since the testbench names its files
    circuit = {}
    for name, pins in RANGES.items():
        folder = work if name == "nominal" else work / f"whole_{name}"
        folder.mkdir(exist_ok=True)
        ngspice(folder, "whole", whole_circuit(root, environment, pins))
        circuit[name] = ac.allpass(str(folder / "ac.txt"))
        io_circuit = read_values(str(folder / "op.txt"), ["io_ua"])["io_ua"]
        if io_circuit < 0.3:
            raise MeasureError(f"integrator bias of {io_circuit:g} uA in the whole circuit, {name} range, not up")

    figures = [
        ("iptat_ua", iptat * 1e6), ("r_ptat_kohm", r_ptat * 1e-3),
        ("dac_base", dac_base), ("dac_bit0", bits[0]), ("dac_bit1", bits[1]), ("dac_bit2", bits[2]), ("dac_bit3", bits[3]),
        ("gain_error_code0_pct", 100.0 * gain_errors[0]), ("gain_error_code5_pct", 100.0 * gain_errors[5]),
        ("gain_error_code15_pct", 100.0 * gain_errors[15]),
        ("io_ua", io5 * 1e6), ("c_eff_pf", c_eff["nominal"] * 1e12), ("k_direct", core["k_direct"]),
        ("k_feed", core["k_feed"]), ("tau_direct_ns", core["tau"] * 1e9),
        ("core_fit_error_pct", 100.0 * core["worst_error"]),
        ("fo_mhz", fo_model["nominal"] / 1e6), ("phase_2fo_deg", phase_model["nominal"]),
        ("gain_2fo_db", gain_model["nominal"]),
        ("circuit_fo_mhz", circuit["nominal"]["fo"] / 1e6),
        ("fo_error_pct", 100.0 * (fo_model["nominal"] / circuit["nominal"]["fo"] - 1.0)),
        ("circuit_phase_2fo_deg", circuit["nominal"]["phase_2fo_deg"]),
        ("phase_error_deg", abs(phase_model["nominal"] - circuit["nominal"]["phase_2fo_deg"])),
    ]
    for name in ("low", "high"):
        figures += [
            (f"c_eff_{name}_pf", c_eff[name] * 1e12), (f"pole_ratio_{name}", pole_ratios[name]),
            (f"core_fit_error_{name}_pct", 100.0 * fits[name]["worst_error"]),
            (f"fo_{name}_mhz", fo_model[name] / 1e6), (f"circuit_fo_{name}_mhz", circuit[name]["fo"] / 1e6),
            (f"fo_error_{name}_pct", 100.0 * (fo_model[name] / circuit[name]["fo"] - 1.0)),
            (f"phase_error_{name}_deg", abs(phase_model[name] - circuit[name]["phase_2fo_deg"])),
        ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
