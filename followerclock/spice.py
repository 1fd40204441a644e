import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KIT = "ihp-sg13g2"

CORNER_LIBS = {
    "hbt": ("cornerHBT.lib", "hbt_{}"),
    "res": ("cornerRES.lib", "res_{}"),
    "cap": ("cornerCAP.lib", "cap_{}"),
    "mos": ("cornerMOSlv.lib", "mos_{}"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice reports most faults on a line of their own but keeps the return code at 0.
# The transient op fallback is fatal too, because it reports success on a node with no
# DC solution and leaves a value like -1e15 behind.
FATAL = re.compile(
    r"error|failed|aborted|no such vector|not available|timestep too small|no convergence"
    r"|singular matrix|transient op",
    re.IGNORECASE,
)

# The VBIC self-heating limiter prints the NaN notice from an early Newton iteration at
# 125 C, gmin stepping may fail before source stepping converges, and a singular matrix
# warned of during stepping is solved by the later steps. None of them is fatal: a run
# that never converges says so, and its figures are missing.
HARMLESS = re.compile(r"temperature limiting function received NaN|gmin stepping failed"
                      r"|^\s*warning: singular matrix", re.IGNORECASE)


# Iteration counts bound every run, whatever the machine's speed: itl1 for an operating point, itl2 for
# each DC sweep point and each gmin or source step, itl4 for each time point. One gmin and one source
# step select ngspice's adaptive stepping, which gives up after a bounded number of tries
COUNTS = dict(itl1=100, itl2=50, itl4=100, gminsteps=1, srcsteps=1)

# far above the longest run of the project, so that it only stops a hung ngspice
GUARD = 120.0


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"
    # the MOS section only for a run with MOS devices: it takes most of the start-up of a run
    mos: str | None = None
    temp: float = 27.0
    vdd: float = 3.6
    seed: int | None = None

    @property
    def label(self):
        label = f"hbt_{self.hbt}-res_{self.res}-cap_{self.cap}" + (f"-mos_{self.mos}" if self.mos else "")
        label += f"-t{self.temp:g}-vdd{self.vdd:g}"
        return label if self.seed is None else f"{label}-seed{self.seed}"


def find_kit(pdk_root=None, kit=KIT):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set and no pdk_root was given")
    path = Path(root) / kit
    if not path.is_dir():
        raise SpiceError(f"kit {kit} not found under {root}")
    return path


def models_dir(pdk_root=None, kit=KIT):
    return find_kit(pdk_root, kit) / "libs.tech" / "ngspice" / "models"


def osdi_files(pdk_root=None, kit=KIT):
    folder = find_kit(pdk_root, kit) / "libs.tech" / "ngspice" / "osdi"
    files = sorted(folder.glob("*.osdi"))
    if not files:
        raise SpiceError(f"no OSDI models in {folder}")
    return files


def _check_section(path, section):
    if not path.is_file():
        raise SpiceError(f"model file missing: {path}")
    text = path.read_text(errors="replace")
    if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"no section {section} in {path}")

    # the section's own includes must be there too
    for name in re.findall(r"^\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
        if not (path.parent / name).is_file():
            raise SpiceError(f"model file missing: {path.parent / name}")


def header(corner=Corner(), pdk_root=None, kit=KIT, iterations=None):
    models = models_dir(pdk_root, kit)
    lines = []
    for key, (filename, pattern) in CORNER_LIBS.items():
        if getattr(corner, key) is None:
            continue
        path = models / filename
        section = pattern.format(getattr(corner, key))
        _check_section(path, section)
        lines.append(f".lib {path} {section}")
    if corner.seed is not None:
        lines.append(f".option seed={int(corner.seed)}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    lines.append(counts(iterations))
    return "\n".join(lines) + "\n"


def counts(iterations=None):
    limits = dict(COUNTS)
    if iterations is not None:
        limits.update(itl1=int(iterations), itl2=int(iterations), itl4=int(iterations))
    return ".options " + " ".join(f"{name}={value}" for name, value in limits.items())


def spiceinit(pdk_root=None, kit=KIT):
    lines = ["set num_threads=1"]
    lines += [f"osdi '{path}'" for path in osdi_files(pdk_root, kit)]
    return "\n".join(lines) + "\n"


def compose(bench_text, corner=Corner(), pdk_root=None, kit=KIT, iterations=None):
    title, _, body = bench_text.partition("\n")
    if not title.strip() or title.lstrip().startswith((".", "*", "+")):
        raise SpiceError("bench must start with a title line")
    return title + "\n" + header(corner, pdk_root, kit, iterations) + body


def parse(text, expect=()):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise SpiceError(f"garbled value for {name}: {token!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"non-finite value for {name}: {token!r}")
        if name in figures and figures[name] != value:
            raise SpiceError(f"{name} printed twice with different values")
        figures[name] = value

    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError("figures missing from ngspice output: " + ", ".join(missing))
    if not figures:
        raise SpiceError("ngspice printed no figures")
    return figures


def check_log(text):
    for line in text.splitlines():
        if FATAL.search(line) and not HARMLESS.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")


def run_folder(bench, corner, tag=None, build=BUILD):
    name = Path(bench).stem + "-" + (tag or corner.label)
    return Path(build) / "spice" / name


def run(bench, corner=Corner(), *, expect=(), tag=None, iterations=None, timeout=GUARD,
        pdk_root=None, kit=KIT, build=BUILD, with_output=False):
    bench = Path(bench)
    if not bench.is_file():
        raise SpiceError(f"bench not found: {bench}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")

    folder = run_folder(bench, corner, tag, build)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root, kit))
    (folder / "run.sp").write_text(compose(bench.read_text(), corner, pdk_root, kit, iterations))
    figures, output = execute(folder, expect, timeout, ngspice=ngspice, name=bench.name)
    # a bench whose lines are read by a script of its own also hands back what ngspice printed
    return (figures, output) if with_output else figures


def execute(folder, expect=(), timeout=GUARD, ngspice="ngspice", name="run.sp"):
    """Run the run.sp that a folder holds, one thread, and give its printed figures and its output."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            [ngspice, "-b", "run.sp"], cwd=folder, env=environment,
            capture_output=True, text=True, errors="replace", timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {Path(folder).name} within {timeout:g} s") from None

    (Path(folder) / "run.out").write_text(result.stdout)
    (Path(folder) / "run.err").write_text(result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SpiceError(f"ngspice exited with {result.returncode} on {name}: " + " | ".join(tail))
    check_log(result.stdout + "\n" + result.stderr)
    return parse(result.stdout, expect), result.stdout
