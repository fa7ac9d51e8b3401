import math
import shutil
import subprocess
from pathlib import Path

from measure import sine, transient
from measure.records import MeasureError, read_record, read_values

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {
    "sine": ["model/timephase.sv", "model/sine_tb.sv"],
    "settle": ["model/timephase.sv", "model/settle_tb.sv"],
}
PERIODS = 16


def compile_bench(bench, work):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("iverilog and vvp are needed for the model")
    binary = Path(work) / f"{bench}.vvp"
    sources = [str(ROOT / name) for name in SOURCES[bench]]
    run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return binary


def simulate(binary, parameters, work, plusargs, log_name):
    arguments = ["vvp", "-n", str(binary), f"+timephase_parameters={parameters}"]
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    run = subprocess.run(arguments, cwd=work, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (Path(work) / log_name).write_text(output)
    # vvp returns 0 after some runtime errors, so their messages count as failures too
    if run.returncode != 0 or "FATAL" in output or "ERROR" in output or "$finish called" not in output:
        raise MeasureError(f"model run failed, see {Path(work) / log_name}:\n{output}")
    return output


class Sine:
    def __init__(self, parameters, work):
        self.parameters = Path(parameters).resolve()
        self.work = Path(work)
        self.binary = compile_bench("sine", self.work)
        self.count = 0

    def record(self, frequency, amplitude, code=5, periods=PERIODS, pins=(0, 0)):
        self.count += 1
        name = f"model_sine_{self.count}.txt"
        plusargs = {
            "freq_hz": f"{frequency:.9e}", "amplitude_ua": f"{amplitude:.9e}", "code": code,
            "range_low": pins[0], "range_high": pins[1], "periods": periods, "record": name,
        }
        output = simulate(self.binary, self.parameters, self.work, plusargs, f"model_sine_{self.count}.log")
        values_path = self.work / f"model_sine_{self.count}.values"
        values_path.write_text(output)
        values = read_values(str(values_path), ["io_ua", "iptat_ua"])
        return read_record(str(self.work / name), "time"), values

    def transfer(self, frequency, amplitude, code=5, periods=PERIODS, pins=(0, 0)):
        record, _ = self.record(frequency, amplitude, code, periods, pins)
        return sine.transfer(record, frequency, "i_in", "i_out", None)

    def distortion(self, frequency, amplitude, code=5, harmonics=9, periods=PERIODS, pins=(0, 0)):
        record, _ = self.record(frequency, amplitude, code, periods, pins)
        return sine.distortion(record, frequency, "i_out", harmonics, None)

    def fo(self, guess, amplitude, code=5, tolerance=0.01, tries=8, pins=(0, 0)):
        # secant on log f to the 90 deg crossing, the same crossing the ac testbench reads
        low, high = math.log(guess), math.log(guess * 1.05)
        phase_low = self.transfer(math.exp(low), amplitude, code, pins=pins)[0] - 90.0
        phase_high = self.transfer(math.exp(high), amplitude, code, pins=pins)[0] - 90.0
        for _ in range(tries):
            if abs(phase_high) < tolerance:
                return math.exp(high)
            if phase_high == phase_low:
                break
            low, high, phase_low = high, high - phase_high * (high - low) / (phase_high - phase_low), phase_high
            phase_high = self.transfer(math.exp(high), amplitude, code, pins=pins)[0] - 90.0
        raise MeasureError(f"model phase does not converge on 90 deg near {guess:g} Hz")


def settle(parameters, work, hold_us, tolerance):
    binary = compile_bench("settle", work)
    simulate(binary, Path(parameters).resolve(), work, {"hold_us": hold_us, "prefix": "settle"}, "model_settle.log")
    rows = []
    for step in range(16):
        target = (step + 1) % 16
        record = read_record(str(Path(work) / f"settle_{target}.txt"), "time")
        io = record.vector("io")[-1]
        excursion = float(max(abs(record.vector("i_out"))))
        settled = transient.settling(record, "i3", tolerance, record.scale[0])
        rows.append((step, target, io, excursion, settled))
    return rows
