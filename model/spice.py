"""ngspice runs for the model"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
FAILURES = ("timestep too small", "error:", "no convergence", "fatal", "aborted")


class SimulationError(RuntimeError):
    """An ngspice run that stopped, or that left out a figure."""


def subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


class Simulator:
    """Runs decks on the corner's header and the sign-off netlist, in one folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.leaves = subcircuits(self.netlist)
        self.folder.mkdir(parents=True, exist_ok=True)

        # load the kit's compiled models, one thread a run
        init = self.folder / "spiceinit"
        init.mkdir(exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        models = sorted(OSDI.glob("*.osdi"))
        if not models:
            raise SimulationError(f"no compiled models in {OSDI}")
        lines += [f"osdi {model}" for model in models]
        (init / ".spiceinit").write_text("\n".join(lines) + "\n")
        self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))

    def levels(self, path, seen=None, swap=None):
        """The text of a netlist file with the sign-off netlist's leaves left out of its includes.

        swap maps an included file to the one that takes its place.
        """
        seen = set() if seen is None else seen
        swap = {Path(key).resolve(): Path(value).resolve() for key, value in (swap or {}).items()}
        path = Path(path).resolve()
        if path in seen:
            return ""
        seen.add(path)
        lines = []
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                child = (path.parent / words[1]).resolve()
                child = swap.get(child, child)
                if not child.is_file():
                    raise SimulationError(f"{path} includes {words[1]}, which is missing")
                names = subcircuits(child)
                if names and names <= self.leaves:
                    continue
                lines.append(self.levels(child, seen, swap))
                continue
            if words and words[0].lower() == ".end":
                continue
            lines.append(line)
        return "\n".join(lines)

    def circuit(self, deck):
        """The circuit part of a bench deck, above its .control block, with its own levels."""
        text = self.levels(ROOT / deck)
        return text.split("\n.control", 1)[0]

    def run(self, name, title, body, control, expect=(), may_fail=(), header=None):
        """Run one deck and return the figures that it printed as name = number.

        may_fail names the measures that a search expects to miss; the deck gives them a mark first.
        header, where given, takes the place of the corner's header.
        """
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        # Every operating point here falls back to gmin stepping, so the direct attempt is skipped;
        # the transistor read and the load deck then take about 10 s less each, with the same figures.
        deck.write_text(f"* {title}\n.include {header or self.header}\n.include {self.netlist}\n.option noopiter\n{body}\n"
                        f".control\n{control}\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        allowed = {f"error: measure  {measure.lower()}  " for measure in may_fail}
        lowered = "\n".join(line for line in (result.stdout + result.stderr).lower().splitlines()
                             if not any(line.startswith(mark) for mark in allowed))
        for failure in FAILURES:
            if failure in lowered:
                raise SimulationError(f"{name}: ngspice reported '{failure}', see {log}")

        # accept a singular operating point only where gmin stepping then found one
        if lowered.count("singular matrix") > lowered.count("dynamic gmin stepping completed"):
            raise SimulationError(f"{name}: ngspice reported a singular matrix that it did not resolve, see {log}")
        found = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        missing = [key for key in expect if key.lower() not in found]
        if missing:
            raise SimulationError(f"{name}: no value for {', '.join(missing)}, see {log}")
        return found
