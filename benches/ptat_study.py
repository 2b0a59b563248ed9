#!/usr/bin/env python3
# ==============================================================================
# ptat_study.py
# First-cut PTAT front end swept over temperature
# ==============================================================================
# Outside CI. A hand-sized first cut of the front end around the amplifier's
# netlist, swept from -40 to 125 C at the five corners of ptat.limits.toml,
# for the choice of the sense nodes and the current before the sizing step
# exists. Bases at the supply, emitters sunk by NMOS sources that one
# amplifier output drives through cascodes, the rppd resistor in the
# eight-emitter branch.
import argparse
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import BUILD, circuit, measure  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / measure.KIT / "libs.tech" / "ngspice" / "models"
# (mos, hbt, res, vdd, trimmed code of the amplifier's sign-off run for the process)
CORNERS = {
    "tt":              ("tt", "typ", "typ", 1.20, 24),
    "ss_wcs":          ("ss", "wcs", "wcs", 1.14, 22),
    "ff_bcs":          ("ff", "bcs", "bcs", 1.26, 27),
    "hbt_wcs_res_bcs": ("tt", "wcs", "bcs", 1.20, 24),
    "hbt_bcs_res_wcs": ("tt", "bcs", "wcs", 1.20, 24),
}
TEMPS = list(range(-40, 126, 15)) + [27]

# ------------------------------------------------------------------------------
# First cut
# ------------------------------------------------------------------------------
EMITTERS   = 8
R1_LENGTH  = 40.0     # um of rppd at 1 um width, about 10.6 kohm
R2_UNITS   = 10       # R2 is ten R1 units in series
SINK_W     = 2.0
SINK_L     = 2.0
CASCODE    = 0.55     # V on the cascodes' gates; an ideal source in this study
COMP       = 2e-12    # F on each amplifier output


def deck(name, netlist, folder):
    mos, hbt, res, vdd, code = CORNERS[name]
    bits = [(code >> bit) & 1 for bit in range(circuit.BITS)]
    unit = f"w=1u l={R1_LENGTH}u m=1 b=0"
    lines = [
        f"* ptat first cut at {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".include {netlist}",
        ".option reltol=1e-6 klu",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vocm vocm 0 {measure.VOCM}",
        f"Iref 0 ibias {measure.IBIAS}",
        *[f"Vtrim{bit} trim{bit} 0 {value * vdd}" for bit, value in enumerate(bits)],
        "* branches",
        "Xq1 vdd vdd e1 vss npn13G2 Nx=1",
        *[f"Xq8_{index} vdd vdd b8 vss npn13G2 Nx=1" for index in range(EMITTERS)],
        f"Xr1 b8 e8 vss rppd {unit}",
        f"Vcascode cascode 0 {CASCODE}",
        f"Xc1 e1 cascode s1 vss sg13_lv_nmos w={SINK_W}u l={SINK_L}u ng=1",
        f"Xc2 e8 cascode s2 vss sg13_lv_nmos w={SINK_W}u l={SINK_L}u ng=1",
        f"Xm1 s1 gate vss vss sg13_lv_nmos w={SINK_W}u l={SINK_L}u ng=1",
        f"Xm2 s2 gate vss vss sg13_lv_nmos w={SINK_W}u l={SINK_L}u ng=1",
        "* output branch",
        *[f"Xr2_{index} {'vdd' if index == 0 else f'r2_{index}'} {'out' if index == R2_UNITS - 1 else f'r2_{index + 1}'} vss rppd {unit}"
          for index in range(R2_UNITS)],
        f"Xc3 out cascode s3 vss sg13_lv_nmos w={SINK_W}u l={SINK_L}u ng=1",
        f"Xm3 s3 gate vss vss sg13_lv_nmos w={SINK_W}u l={SINK_L}u ng=1",
        "* amplifier: outn closes the loop, outp carries an equal dummy load",
        "Xamp e1 e8 dummy gate vocm ibias " + " ".join(f"trim{bit}" for bit in range(circuit.BITS)) + " vdd vss amplifier",
        f"Cgate gate 0 {COMP}",
        f"Cdummy dummy 0 {COMP}",
        ".nodeset v(gate)=0.4 v(e1)=0.42 v(e8)=0.42 v(b8)=0.46 v(s1)=0.2 v(s2)=0.2 v(s3)=0.2 v(out)=0.73",
        ".control",
        f"dc temp {min(TEMPS)} 125 1",
        "let ptat = v(vdd) - v(out)",
        "let supply = -i(vdd)",
        "let vr1 = v(b8) - v(e8)",
        f"wrdata {name}.dat ptat supply v(e1) v(gate) v(dummy) vr1",
        "echo bench done",
        ".endc",
        ".end",
    ]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(job):
    name, netlist, folder = job
    path = deck(name, netlist, folder)
    environment = dict(os.environ, PDK=measure.KIT, SPICE_USERINIT_DIR=str(measure.kit_init(folder)))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=1800)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice did not finish in 1800 s") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    # The first point may need ngspice's transient operating point, which a
    # study accepts and reports; any other failure stops it.
    failure = measure.FAILURES.search(log.replace("Transient op", "transient start"))
    if done.returncode or "bench done" not in log or failure:
        raise RuntimeError(f"{name}: ngspice failed; see {folder}")
    data = Path(folder) / f"{name}.dat"
    if not data.is_file():
        raise RuntimeError(f"{name}: ngspice wrote no {data.name}; see {folder}")
    rows = [list(map(float, line.split())) for line in data.read_text().splitlines() if line.strip()]
    # wrdata repeats the sweep in each pair of columns
    label = name + (" (transient op)" if "Transient op finished" in log else "")
    return label, [(row[0], row[1], row[3], row[5], row[7], row[9], row[11]) for row in rows], log


def trimmed_error(temps, values):
    """The one-point-trimmed thermometer's reading less the true temperature,
    at the temperature where it is largest."""
    reference = dict(zip(temps, values))[27.0]
    errors = [value / reference * 300.15 - (temp + 273.15) for temp, value in zip(temps, values)]
    return max(errors, key=abs)


def summary(name, rows):
    temps = [row[0] for row in rows]
    ptat = [row[1] for row in rows]
    ratio = [row[1] / row[6] for row in rows]
    # the loop's own VBE difference across R1, and the output's ratio to it
    return (f"{name:<32} ptat_27c_mv={dict(zip(temps, ptat))[27.0] * 1e3:.2f} "
            f"error_c={trimmed_error(temps, ptat):+.2f} dvbe_error_c={trimmed_error(temps, [row[6] for row in rows]):+.2f} "
            f"ratio={ratio[0]:.4f}..{ratio[-1]:.4f} "
            f"supply_max_ua={max(row[2] for row in rows) * 1e6:.1f} "
            f"e1={min(row[3] for row in rows):.3f}..{max(row[3] for row in rows):.3f} V "
            f"gate={min(row[4] for row in rows):.3f}..{max(row[4] for row in rows):.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="First-cut PTAT front end over temperature.")
    parser.add_argument("--netlist", default=str(BUILD / "extracted" / "amplifier.spice"))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(name, str(Path(args.netlist).resolve()), str(folder / name)) for name in CORNERS]
    for job in jobs:
        Path(job[2]).mkdir(parents=True, exist_ok=True)
    failed = 0
    with ProcessPoolExecutor(args.workers) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        for future in futures:
            try:
                name, rows, _ = future.result()
            except RuntimeError as error:
                print(error)
                failed += 1
                continue
            print(summary(name, rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
