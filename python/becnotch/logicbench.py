# ------------------------------------------------------------------------------
# logicbench.py -- cal_ctrl benches: self-check, reset test, calibration
# ------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

from becnotch import blocks

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "cal_ctrl.sv"]
MODEL = [ROOT / "model" / name for name in
         ("becnotch_model.sv", "integrator1_model.sv", "resonator_model.sv", "comparator_model.sv")]
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Trim steps through the top level, in LSB, and the LSB in mV, from the
# trim_top bench at tt on the extracted integrator in CI, as the results
# table of the project records them. Weights 1 to 8 are the steps of codes 17,
# 18, 20 and 24 above code 16, weight 16 that of code 16 above code 0, so
# code 16 carries no trim.
TRIM_LSB_MV = 0.975
TRIM_WEIGHTS = (1.060, 2.014, 3.988, 8.016, 15.923)
TRIM_HALF = -0.565


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(command, cwd=None, log=None):
    result = subprocess.run([str(part) for part in command], cwd=cwd,
                            capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def figure(text, name):
    """The one whole number printed as 'name = N'; missing, repeated or not whole is an error."""
    value = blocks.figures(text).get(name)
    if value is None or value != int(value):
        raise RuntimeError(f"'{name}' not printed as one whole number")
    return int(value)


def simulate(sources, top, folder, plusargs=(), defines=()):
    image = Path(folder) / f"{top}.vvp"
    run(["iverilog", "-g2012", "-I", ROOT / "tb", *[f"-D{item}" for item in defines],
         "-o", image, *sources, "-s", top])
    return run(["vvp", "-n", image, *plusargs], cwd=folder, log=Path(folder) / f"{top}.log")


# ---------------------------------------------------------------- gate netlist
def synthesize(folder):
    """cal_ctrl mapped to sky130_fd_sc_hd, for the reset test on gates."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = pdk / "lib" / LIBERTY
    netlist = Path(folder) / "cal_ctrl_gates.v"
    script = (f"read_slang {RTL[0]} --top cal_ctrl; synth -top cal_ctrl -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
              f"write_verilog -noattr {netlist}")
    run(["yosys", "-q", "-p", script], log=Path(folder) / "yosys.log")
    if "sky130_fd_sc_hd__" not in netlist.read_text():
        raise RuntimeError(f"{netlist} holds no kit cells")
    return [pdk / "verilog" / name for name in CELL_MODELS] + [netlist]


# ---------------------------------------------------------------- benches
def bench_logic(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    text = simulate(RTL + MODEL + [ROOT / "tb" / "tb_cal_ctrl.sv"], "tb_cal_ctrl", folder)
    say("cases", figure(text, "cases"))
    say("failures", figure(text, "failures"))

    unknown = 0
    rtl_folder = folder / "rtl"
    rtl_folder.mkdir(exist_ok=True)
    text = simulate(RTL + [ROOT / "tb" / "tb_reset.sv"], "tb_reset", rtl_folder)
    unknown += figure(text, "unknown_outputs")
    say("unknown_outputs_rtl", figure(text, "unknown_outputs"))

    gate_folder = folder / "gates"
    gate_folder.mkdir(exist_ok=True)
    gates = synthesize(gate_folder)
    text = simulate(gates + [ROOT / "tb" / "tb_reset.sv"], "tb_reset", gate_folder,
                    defines=("FUNCTIONAL", "UNIT_DELAY=#1"))
    unknown += figure(text, "unknown_outputs")
    say("unknown_outputs_gates", figure(text, "unknown_outputs"))
    say("unknown_outputs", unknown)


def transistor_offset(corner, folder):
    """Figures of the offset bench for this corner and mismatch sample."""
    # The offset bench's own cell includes go, and so does its probe of the
    # ota1 tail, a net that only signoff's mapping finds in the extracted cell.
    deck = blocks.bench_body("offset.sp", corner.netlist).splitlines()
    kept = [line.replace(" xdut.xota.tail", "") for line in deck
            if "tailvsd" not in line and "tailmin" not in line]
    printed = blocks.figures(blocks.run_text(corner, "offset.sp", "\n".join(kept), Path(folder)))
    if "offset_mv" not in printed:
        raise RuntimeError("the offset bench printed no offset_mv")
    return printed


def bench_calibration(corner, folder):
    """The offset bench, then the cal_ctrl search on the model seeded with its offset."""
    folder = Path(folder)
    printed = transistor_offset(corner, folder / "offset")
    for name, value in printed.items():
        say(name, value)
    offset_mv = printed["offset_mv"]

    model = {"offset_in": offset_mv * 1e-3, "trim_lsb": TRIM_LSB_MV * 1e-3,
             "trim_half_w": TRIM_HALF, "trim_zero": TRIM_WEIGHTS[4]}
    model.update({f"trim_w{index}": weight for index, weight in enumerate(TRIM_WEIGHTS)})
    plusargs = [f"+{key}={value!r}" for key, value in model.items()]
    run_folder = folder / "search"
    run_folder.mkdir(parents=True, exist_ok=True)
    text = simulate(RTL + MODEL + [ROOT / "tb" / "tb_calibration.sv"], "tb_calibration",
                    run_folder, plusargs)
    if figure(text, "done") != 1 or figure(text, "cal_short") != 0 or figure(text, "trim_half") != 0:
        raise RuntimeError("the search did not finish")
    code = figure(text, "code")

    trim_mv = TRIM_LSB_MV * (sum(weight for index, weight in enumerate(TRIM_WEIGHTS)
                                 if code >> index & 1) - TRIM_WEIGHTS[4])
    residual = offset_mv + trim_mv
    say("offset_before_mv", offset_mv)
    say("code", code)
    say("offset_after_signed_mv", residual)
    say("offset_after_mv", abs(residual))


def main(argv=None):
    parser = argparse.ArgumentParser(description="cal_ctrl benches of becnotch")
    parser.add_argument("bench", choices=("logic", "calibration"))
    args = parser.parse_args(argv)
    if args.bench == "logic":
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
        bench_logic(folder)
    else:
        corner = blocks.Corner()
        bench_calibration(corner, corner.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
