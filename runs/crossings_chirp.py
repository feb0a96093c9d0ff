import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("f_start_mhz", "t_cross_us", "dfdt_mhz_us", "f_end_mhz", "i_off_ua")

# Each crossing is a transistor corner, a temperature, a supply and the passive corner.
CROSSINGS = (
    ("ss", -30, 1.2, "low"), ("ss", -30, 1.8, "low"), ("ff", -30, 1.8, "low"),
    ("ss", 125, 1.8, "low"), ("ff", 125, 1.2, "high"), ("ff", 125, 1.8, "high"),
    ("ff", -30, 1.8, "high"), ("ss", 125, 1.8, "high"), ("ss", -30, 1.2, "high"),
)

# The kit's combined library pairs ss and ff with typical passives and the passive corners with tt,
# so each crossing gets a section of its own built from the same files.
SECTION = """\
.lib {name}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_{fet}.spice
.include {kit}/continuous/parameters_res_{passive}.spice
.include {kit}/continuous/parameters_cap_{passive}.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{fet}.spice
.include {kit}/corners/{fet}/specialized_cells.spice
.include {kit}/rescap/res_{passive}__cap_{passive}.spice
.include {kit}/rescap/res_{passive}__cap_{passive}__lin.spice
.endl {name}
"""


def run(folder, crossing, library):
    fet, temp, vdd, passive = crossing
    name = f"{fet}_{passive}_{temp}_{vdd}"
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    title, _, body = (ROOT / "benches/chirp.sp").read_text().partition("\n")
    head = [f".lib {library} {fet}_{passive}", f".temp {temp}", f".param vdd={vdd}",
            f".include {ROOT / 'build/spice/chirp_gen.spice'}", f".include {ROOT / 'signoff/crystal.spice'}",
            ".option klu"]
    (work / "chirp.sp").write_text("\n".join([title, *head, body]))
    process = subprocess.Popen(["ngspice", "-b", "chirp.sp"], cwd=work,
                               stdout=open(work / "chirp.log", "w"), stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    if status:
        raise SystemExit(f"{name}: ngspice failed, log {work / 'chirp.log'}")
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", (work / "chirp.log").read_text()))
    return crossing, {figure: found.get(figure) for figure in FIGURES}, usage.ru_utime + usage.ru_stime


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings-chirp").resolve()
    jobs = int(sys.argv[2]) if len(sys.argv) > 2 else len(os.sched_getaffinity(0))
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "crossings.lib.spice"
    library.write_text("\n".join(SECTION.format(name=f"{fet}_{passive}", kit=kit, fet=fet, passive=passive)
                                 for fet in ("ss", "ff") for passive in ("low", "high")))

    print("| corner | res, cap | temp | vdd | f_start | t_cross | dfdt | f_end | i_off (uA) | CPU (s) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    with ThreadPoolExecutor(jobs) as pool:
        for (fet, temp, vdd, passive), figures, cpu in pool.map(lambda c: run(folder, c, library), CROSSINGS):
            cells = [f"{float(figures[name]):.4g}" if figures[name] else "-" for name in FIGURES]
            print(f"| {fet} | {passive} | {temp} | {vdd} | " + " | ".join(cells) + f" | {cpu:.1f} |")


if __name__ == "__main__":
    main()
