"""Bench runner: one ngspice deck or bench script inside the sign-off run folder."""

import importlib.util
import os
import pathlib
import re
import resource
import subprocess
import sys

from kasdeg.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"(^\s*error\b|\berror:|\bfailed\b|timestep too small|could not find|"
                   r"unknown (sub)?circuit|no such vector|cannot open)", re.IGNORECASE)
# warnings from gmin or source stepping that a later method recovered from; OSDI debug output can
# land on the same line, so the warning is matched anywhere in it
RECOVERED = re.compile(r"warning:.*(stepping failed|singular matrix)", re.IGNORECASE)
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.IGNORECASE)
# Newton's path to the operating point of the whole oscillator is fragile (the bias cell's HBT at
# some corners and supply offsets), so a deck whose operating point fails runs again with a 1 Tohm
# shunt on every node, which moves no figure by a measurable amount, and then from the last
# operating point that a deck of the same run wrote with wrnodev (OP_NODES), as nodesets
OP_NODES = "op_nodes.ic"
OP_GUESS = "op_guess.spice"
OP_RETRIES = [".option rshunt=1e12", ".option rshunt=1e12 gmin=1e-10", f".include {OP_GUESS}"]


class BenchError(RuntimeError):
    pass


class Run:
    """A run folder with the corner's header, the cell netlists and the kit set up for ngspice."""

    def __init__(self, folder, header=None, netlist=None):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.vddh = float(os.environ.get("SIGNOFF_VDDH", "2.5"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.seed = os.environ.get("SIGNOFF_SEED") or "1"
        header = header or os.environ.get("SIGNOFF_HEADER")
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and cell netlist")
        for path in (header, netlist):
            if not pathlib.Path(path).is_file():
                raise BenchError(f"missing {path}")
        self._link("header.spice", header)
        self._link("cells.spice", netlist)
        self._link("stdcells.spice", STDCELLS)
        self._link("netlist", ROOT / "netlist")
        self._link("rtl", ROOT / "build/rtl")
        self._link("benches", ROOT / "benches")
        self._write_spiceinit()
        self.cpu_seconds = {}
        self.op_retries = {}
        self.extracted = False

    def _link(self, name, target):
        link = self.folder / name
        target = pathlib.Path(target).resolve()
        if link.resolve() == target:
            return
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)

    def _write_spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def simulate(self, deck, params=None, name=None):
        """Run benches/DECK with its .param lines overridden; return the log text."""
        source = (ROOT / "benches" / deck).read_text()
        for key, value in (params or {}).items():
            pattern = re.compile(rf"^(\.param\b.*?\s{key}\s*=\s*)(\S+)", re.MULTILINE)
            if len(pattern.findall(source)) != 1:
                raise BenchError(f"{deck} must have exactly one .param {key}")
            source = pattern.sub(lambda match: match.group(1) + str(value), source)
        stem = name or pathlib.Path(deck).stem
        path = self.folder / f"{stem}.sp"
        log = self.folder / f"{stem}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        retries = OP_RETRIES if re.search(r"^\.control\b", source, re.MULTILINE) else []
        if not (self.folder / OP_GUESS).is_file():
            retries = [option for option in retries if OP_GUESS not in option]
        (self.folder / OP_NODES).unlink(missing_ok=True)
        for attempt, option in enumerate([None, *retries]):
            if attempt:
                log.rename(self.folder / f"{stem}.op{attempt}.log")
            text = source if option is None else re.sub(r"^\.control\b", option + "\n.control", source,
                                                         count=1, flags=re.MULTILINE)
            path.write_text(text)
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            log.write_text(result.stdout)
            if not OP_FAILED.search(result.stdout):
                break
        self.op_retries[stem] = attempt
        written = self.folder / OP_NODES
        if written.is_file() and not OP_FAILED.search(result.stdout):
            guesses = [".nodeset" + line[3:] for line in written.read_text().splitlines()
                       if line.startswith(".ic v(") and "#" not in line]
            (self.folder / OP_GUESS).write_text("\n".join(guesses) + "\n")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[stem] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        bad = [line for line in result.stdout.splitlines() if ERROR.search(line) and not RECOVERED.search(line)]
        if result.returncode != 0 or bad:
            raise BenchError(f"{path.name}: ngspice exit {result.returncode}; " + "; ".join(bad[:5]))
        return result.stdout


def figures(log):
    """Every 'name = number' line that a deck printed, in order."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled figure: {line.strip()}") from None
    return found


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "--extracted"):
        print("usage: python3 -m kasdeg.bench BENCH [--extracted]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/bench" / bench)
    try:
        run = Run(folder)
        # the drawn cell's extraction carries its own tank wiring
        run.extracted = len(argv) == 3
        script = ROOT / "benches" / f"{bench}.py"
        if script.exists():
            spec = importlib.util.spec_from_file_location(f"bench_{bench}", script)
            module = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(module)
            result = module.main(run)
        else:
            result = figures(run.simulate(f"{bench}.sp"))
        if not result:
            raise BenchError(f"{bench} printed no figure")
    except (BenchError, MeasureError) as error:
        print(f"bench {bench} failed: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        for item in (value if isinstance(value, (list, tuple)) else [value]):
            print(f"{key} = {item:.6g}")
    return 0


if __name__ == "__main__":
    # run the imported module's main, so benches raise the same BenchError that it catches
    from kasdeg import bench
    sys.exit(bench.main(sys.argv))
