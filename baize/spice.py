"""Decks, headers and ngspice runs outside sign-off."""

import os
import pathlib
import re
import select
import subprocess
import time

from . import corners, wave

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)")
MEMORY = re.compile(r"^\s*(Stack|Library pages|Total DRAM|Current dynamic|Dynamic memory|Maximum ngspice|Shared ngspice|Text \(code\)|Data = |Total elapsed|Total CPU)", re.I)
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", re.I)


def number(text):
    """A SPICE value such as 47k, 3p or 1.5meg."""
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return pathlib.Path(root)


def header(corner, seed=None):
    """Models, temperature and corner parameters, as sign-off's header gives them."""
    if corner.process not in MODEL_FILES:
        raise SimulationError(f"no ASAP7 model file for process {corner.process!r}")
    models = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner.process]
    lines = [f'.include "{models}"', f".option seed={1 if seed is None else seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    text = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {osdi}"]) + "\n"
    (pathlib.Path(folder) / ".spiceinit").write_text(text)


def run(deck_text, folder, name="run", minutes=30):
    """Run one deck in its own folder with one thread; raise on any error or an analysis that did not end."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{deck}: ngspice failed ({problems[0] if problems else f'exit {done.returncode}'}); see {log}")
    if "Doing analysis at TEMP" not in text:
        raise SimulationError(f"{deck}: ngspice ran no analysis; see {log}")
    return text


def figures(text):
    """Every 'name = number' line of a log, the last value of each name winning."""
    found = {}
    for line in text.splitlines():
        if MEMORY.match(line):
            continue
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


KIT_CELL = re.compile(r"\b(\w+_ASAP7_75t_R)\b")


def kit_cells(names):
    """The kit's own netlists of some standard cells, devices renamed for the OSDI models."""
    path = pdk_root() / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    text = path.read_text()
    found = []
    for name in sorted(names):
        blocks = re.findall(rf"(?ms)^\.subckt (?:PM_)?{name}\b.*?^\.ends\b", text)
        if not blocks:
            raise SimulationError(f"the kit has no cell {name}")
        for block in blocks:
            block = re.sub(r"(?m)^M(\w+)", r"NM\1", block)
            found.append(re.sub(r"(?i) W=\S+", "", block))
    return "\n".join(found) + "\n"


def corner_deck(deck_path, corner_name, seed=None, at=()):
    """A development deck with the corner's header in front, its includes made absolute.

    `at` moves vdd, temp or a corner parameter, each given as NAME=VALUE.
    """
    deck_path = pathlib.Path(deck_path).resolve()
    lines = deck_path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck_path} is empty")
    body = []
    for line in lines[1:]:
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match:
            target = os.path.expandvars(match[1].replace("$ROOT", str(corners.ROOT)))
            line = f'.include "{target if os.path.isabs(target) else (deck_path.parent / target).resolve()}"'
        body.append(line)
    used = {name for line in body if line[:1] in "xX+" for name in KIT_CELL.findall(line)}
    cells = kit_cells(used) if used else ""
    corner = corners.moved(corners.get(corner_name), at)
    return "\n".join([lines[0], header(corner, seed), cells, *body]) + "\n"


def node_voltages(text, names=(), prefixes=()):
    """Node voltages that ngspice's 'print all' gave after an operating point, for the names and the prefixes."""
    state = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0]:
            continue
        if words[0] in names or words[0].startswith(tuple(prefixes)):
            try:
                state[words[0]] = float(words[2])
            except ValueError:
                raise SimulationError(f"unreadable node voltage: {line.strip()}") from None
    return state


BIAS_PORTS = ["vctrl", "vbp", "vbn", "vdd", "0"]


def bias_nodesets(header, library, instance, vctrl, folder):
    """.nodeset lines for a bias generator's outputs and inner nodes, from its own operating point at vctrl.

    instance is the deck's own bias line, `NAME vctrl vbp vbn vdd 0 SUBCKT`, and library the netlist that defines
    SUBCKT.
    """
    words = instance.split()
    if len(words) != 7 or words[1:6] != BIAS_PORTS:
        raise SimulationError(f"{instance!r} is not a bias generator between vctrl, vbp, vbn, vdd and ground")
    lines = ["* bias generator alone", f'.include "{header}"', f'.include "{library}"', "Vsupply vdd 0 {vdd}",
             f"Vctrl vctrl 0 {vctrl:.9g}", instance, ".control", "op", "print all", "quit", ".endc", ".end"]
    state = node_voltages(run("\n".join(lines) + "\n", folder, "bias", minutes=5), ("vbp", "vbn"), (f"{words[0]}.",))
    if "vbp" not in state or "vbn" not in state or len(state) < 3:
        raise SimulationError("the bias generator's operating point gave no vbp, vbn or inner node")
    return [f".nodeset v({node})={value:.9g}" for node, value in state.items()]


# runs paused and resumed

def session_deck(text):
    """A deck without its control section, for a Session, and its one tran line."""
    match = re.search(r"(?s)\n\.control\n(.*?)\n\.endc\n", text)
    if not match:
        raise SimulationError("the deck has no control section")
    analysis = [line for line in match[1].splitlines() if line.startswith("tran ")]
    if len(analysis) != 1:
        raise SimulationError(f"the deck's control section has {len(analysis)} tran lines")
    return text[:match.start()] + "\n.end\n", analysis[0]


PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")


class Session:
    """One ngspice run that pauses, writes its waves and resumes under our control, through a pipe."""

    def __init__(self, circuit, folder, name, minutes):
        self.folder = folder
        self.deadline = time.monotonic() + 60 * minutes
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        (folder / f"{name}.sp").write_text(circuit)
        self.log = folder / f"{name}.log"
        self.text = ""
        self.count = 0
        env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, env=env, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send("set noaskquit")

    def send(self, *commands):
        """Each command, then an echoed mark that shows it has finished; any fatal line fails."""
        self.count += 1
        mark = f"@@done{self.count}@@"
        self.process.stdin.write(("\n".join(commands) + f"\necho {mark}\n").encode())
        self.process.stdin.flush()
        output = self.read(mark)
        self.text += output
        self.log.write_text(self.text)
        # ngspice puts its prompt in front of whatever it prints next
        lines = [PROMPT.sub("", line) for line in output.splitlines()]
        problems = [line.strip() for line in lines if FATAL.search(line)]
        if problems:
            raise SimulationError(f"{self.log}: ngspice failed ({problems[0]})")
        return output

    def read(self, mark):
        received = b""
        descriptor = self.process.stdout.fileno()
        while mark.encode() + b"\n" not in received:
            left = self.deadline - time.monotonic()
            if left <= 0 or not select.select([descriptor], [], [], left)[0]:
                raise SimulationError(f"{self.log}: ngspice ran past its minutes")
            chunk = os.read(descriptor, 1 << 16)
            if not chunk:
                self.text += received.decode(errors="replace")
                self.log.write_text(self.text)
                raise SimulationError(f"{self.log}: ngspice ended before '{mark}'")
            received += chunk
        return received.decode(errors="replace")

    def waves(self, names):
        self.send("wrdata waves.txt " + " ".join(names))
        return wave.read(self.folder / "waves.txt", names)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
            self.process.wait()
