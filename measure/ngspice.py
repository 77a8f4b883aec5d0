import math
import os
import re
import subprocess
from pathlib import Path

from . import netlist

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|singular matrix|Too (few|many) parameters for subcircuit|cannot open|not found", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment {', '.join(missing)}")
    header, cells, folder = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"cannot read {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, cells, folder


def spice_environment(folder):
    """ngspice's start-up file: the one provided, or one written here with one thread and the kit's OSDI models."""
    env = dict(os.environ)
    if env.get("SPICE_USERINIT_DIR") and (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        return env
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    osdi = Path(env.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def start(deck_text, name, folder, env):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()
    log = open(folder / f"{name}.log", "w")
    # line-buffered, so the notes on stderr stay in order with the analyses on stdout
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return name, process, log


def finish(run, folder):
    name, process, log = run
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    problems = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if code != 0 or problems:
        lines = [line.strip() for line in text.split("\n") if ERRORS.search(line)][:3]
        raise BenchError(f"ngspice failed on {name}.sp (exit {code}): {' | '.join(lines) or 'see ' + name + '.log'}")
    if "transient op" in text.lower():
        print(f"note: {name} reached its operating point only by the transient fallback")
    return text


def top_subckt(root, name="mote_quad"):
    """The top level from ip/NAME.sp, which benches include beside the listed cells."""
    path = root / "ip" / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"cannot read the top {path}")
    return netlist.subckt(path.read_text(), name)


def board_parts(root):
    path = root / "benches" / "board.sp"
    if not path.is_file():
        raise BenchError(f"cannot read the bench parts {path}")
    return path


def print_figures(figures):
    """'name = value' lines for signoff; a figure that is not a finite number fails the bench."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
