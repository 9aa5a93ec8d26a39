import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tia.limits.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float
    cpd: float
    cload: float

    def at(self, vdd):
        return replace(self, name=f"{self.name}@{vdd:g}V", vdd=vdd)

    def header(self):
        return "\n".join([
            f".lib cornerHBT.lib hbt_{self.hbt}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".lib cornerMOShv.lib mos_{self.process}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g} cpd={self.cpd:g} cload={self.cload:g}",
        ])


def load_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no specification file at {path}")
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: not readable as TOML ({error})") from error
    if not limits.get("corner") or not limits.get("spec"):
        raise SimulationError(f"{path}: no [[corner]] or [[spec]] tables")
    return limits


def corners(path=LIMITS):
    found = []
    for entry in load_limits(path)["corner"]:
        try:
            typical = entry["process"] == "tt"
            params = entry["params"]
            found.append(Corner(
                name=entry["name"], process=entry["process"],
                hbt=entry.get("hbt", "typ" if typical else None),
                res=entry.get("res", "typ" if typical else None),
                cap=entry.get("cap", "typ" if typical else None),
                vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                cpd=float(params["cpd"]), cload=float(params["cload"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"corner {entry.get('name', '?')}: incomplete ({error})") from error
        if None in (found[-1].hbt, found[-1].res, found[-1].cap):
            raise SimulationError(f"corner {entry['name']}: hbt, res or cap corner missing")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SimulationError(f"no corner named {name}")


def spec(name, path=LIMITS):
    for row in load_limits(path)["spec"]:
        if row["name"] == name:
            return row
    raise SimulationError(f"no specification row named {name}")


def run(deck, folder=None, timeout=600):
    """Runs one deck in batch mode, one thread, and returns its printed `name = value` figures."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    owned = folder is None
    work = Path(tempfile.mkdtemp(prefix="ngspice-")) if owned else Path(folder)
    work.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(init, work / ".spiceinit")
        with open(work / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")
        (work / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"ngspice ran past {timeout} s") from error
        output = result.stdout + result.stderr
        (work / "deck.out").write_text(output)
        # A singular matrix warning is followed by gmin and source stepping, and only an
        # analysis that still fails after them is fatal.
        fatal = [line for line in output.splitlines()
                 if re.search(r"\berror\b|could not find|singular matrix|timestep too small|aborted", line, re.I)
                 and "no error" not in line.lower() and not line.lstrip().lower().startswith("warning:")]
        if result.returncode != 0 or fatal:
            raise SimulationError(f"ngspice failed: {(fatal or output.splitlines()[-5:])[:5]}")
        figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
        if not figures:
            raise SimulationError("ngspice printed no figures")
        return figures
    finally:
        if owned:
            shutil.rmtree(work, ignore_errors=True)
