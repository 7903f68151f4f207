# ---------------------------------------------------------------------------------------
# bench.py  a whole-circuit bench from its own power-up
# ---------------------------------------------------------------------------------------
"""python3 -m engafe.bench NAME: one run of benches/NAME.sp from its own power-up."""

import os
import re
import subprocess
import sys

from engafe import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POWERUP = os.path.join(ROOT, "benches", "powerup.sp")
POWERUP_MIN_S = 22e-3
BLOCKS = ("stack", "summer", "gain", "buffer", "bias")
NGSPICE_LIMIT_S = 3600
FIRST_STEP = "10u"
RETRY_STEP = "2u"
STARTUP_GUIDES = ("10u", "2u")
UNAIDED = ("startup", "ramp")
TRAN_LINE = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)" + FIRST_STEP + r"\s+uic\s*$", re.MULTILINE)

# the gain stage's range logic and its delay cell: their levels follow RANGE, and the
# power-up runs in high range while some analyses are in low range. The reset logic that
# follows (P, the NOR, S and SB, the fast-settle delay) is at the same level in both ranges
# once fast-settle has ended, and keeps its start values: without them, Newton at fast_hot
# started S and SB both at 0 V, both reset switches half on, and went to NaN.
GAIN_LOGIC = {"ra", "rb", "rd", "rdn", "rdb", "drs", "dra", "drb", "xcdr"}

# A run whose operating point falls back to a transient one is repeated once without the
# bias block's start values, every other start value the same.
TRIGGER_DROPS = ((), ("*",))

# The stability benches break a loop inside a wrapper (benches/include/open.spice), whose
# nets the power-up does not have: each takes the start value of the net it splits.
ALIASES = {
    "loop_gain": {"xdut.god": "xdut.go", "a": "xdut.go", "b": "xdut.go"},
    "loop_cmfb": {"xdut.god": "xdut.go", "go": "xdut.go",
                  "a1": "xdut.cm1", "b1": "xdut.cm1", "a2": "xdut.cm2", "b2": "xdut.cm2",
                  "a3": "xdut.cm3", "b3": "xdut.cm3"},
}

# ngspice log lines that void a run
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"transient op started|no such vector|singular matrix", re.IGNORECASE)


class BenchError(RuntimeError):
    """A run that cannot give its bench's figures."""


# ---- environment ----------------------------------------------------------------------

# signoff runs this once for each corner and mismatch sample, with SIGNOFF_HEADER (models,
# corner, seed) and SIGNOFF_NETLIST (the blocks, the stack extracted where it is drawn)
def environment():
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set: run this through signoff (signoff sim or run)")
        env[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{key}: {env[key]}: no such file")
    if not os.path.isdir(env["SIGNOFF_DIR"]):
        raise BenchError(f"SIGNOFF_DIR: {env['SIGNOFF_DIR']}: no such folder")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    if not os.path.isdir(osdi):
        raise BenchError(f"no IHP SG13G2 kit under PDK_ROOT ({pdk})")
    env["OSDI"] = osdi
    return env


def write_spiceinit(folder, osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{os.path.join(osdi, name)}'")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


# ---- decks ----------------------------------------------------------------------------

def defined_subcircuits(netlist):
    names = set()
    with open(netlist) as fh:
        for line in fh:
            parts = line.split()
            if len(parts) >= 2 and parts[0].lower() == ".subckt":
                names.add(parts[1].lower())
    return names


def compose(deck_path, env, out_path, extra=()):
    """The deck with the run's header and netlist after its title line.

    A block that the netlist does not hold (a configuration that lists the stack alone)
    comes from its schematic in spice/."""
    if not os.path.isfile(deck_path):
        raise BenchError(f"{deck_path}: no such deck")
    with open(deck_path) as fh:
        lines = fh.read().split("\n")
    if not lines or not lines[0].strip():
        raise BenchError(f"{deck_path}: no title line")
    body = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    held = defined_subcircuits(env["SIGNOFF_NETLIST"])
    for block in BLOCKS:
        if block not in held:
            body.append(f".include {os.path.join(ROOT, 'spice', block + '.spice')}")
    body += list(extra)
    body += lines[1:]
    with open(out_path, "w") as fh:
        fh.write("\n".join(body))


def check_log(log_path, what):
    with open(log_path, errors="replace") as fh:
        for line in fh:
            if FATAL.search(line):
                raise BenchError(f"{what}: ngspice: {line.strip()} (see {log_path})")


def run_ngspice(folder, deck, log_name, what):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        try:
            proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=NGSPICE_LIMIT_S, check=False)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what}: ngspice ran past {NGSPICE_LIMIT_S} s") from None
    if proc.returncode != 0:
        raise BenchError(f"{what}: ngspice exited with {proc.returncode} (see {log_path})")
    check_log(log_path, what)
    return log_path


# ---- start values ---------------------------------------------------------------------

def raw_table(path):
    """(plot name, vector names, values as rows of points) of an ngspice ASCII raw file."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no raw file (did ngspice run?)")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = fh.read().split("\n")
    try:
        plot = next(l for l in lines if l.startswith("Plotname:"))[9:].strip()
        nvar = int(next(l for l in lines if l.startswith("No. Variables")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points")).split(":")[1])
        iv = lines.index("Variables:")
        idat = lines.index("Values:")
        names = [lines[iv + 1 + k].split()[1] for k in range(nvar)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice ASCII raw file") from None
    tokens = " ".join(lines[idat + 1:]).split()
    if npts < 1 or len(tokens) != npts * (nvar + 1):
        raise BenchError(f"{path}: {len(tokens)} values, expected {npts * (nvar + 1)}")
    try:
        rows = [[float(x) for x in tokens[k * (nvar + 1) + 1:(k + 1) * (nvar + 1)]]
                for k in range(npts)]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    return plot, names, rows


def read_ascii_raw(path):
    """(names, last point's values) of an ngspice ASCII raw file."""
    _, names, rows = raw_table(path)
    return names, rows[-1]


def block_node(name):
    """The node of a v(...) name if it is a node of the IP in this run's netlist, else None.

    Every node under xdut is kept, those inside the kit's devices too (a MIM's node behind
    its series resistor, a resistor's thermal node) and the extraction's unnamed nets (the
    midpoint of a resistor drawn in two strips): the power-up ran on this run's own
    netlist, so each of them exists, and a node left out starts Newton at 0 V beside a
    terminal at its level (one fast_hot operating point then went to NaN). The gain stage's
    range logic is dropped, as are bench nets and branch currents.
    """
    if not (name.startswith("v(xdut.") and name.endswith(")")):
        return None
    node = name[2:-1]
    parts = node.split(".")
    if len(parts) >= 4 and parts[1] == "xcore" and parts[2] == "xgain" and \
            parts[3] in GAIN_LOGIC:
        return None
    return node


def start_values(raw_path, vdd, aliases=None, drop=()):
    names, values = read_ascii_raw(raw_path)
    table = dict(zip(names, values))
    t_end = table.get("time")
    if t_end is None or t_end < 0.999 * POWERUP_MIN_S:
        raise BenchError(f"power-up stopped at {t_end} s, before {POWERUP_MIN_S} s")
    for net in ("fs", "xgain.fsd", "xgain.s"):
        level = table.get(f"v(xdut.xcore.{net})")
        if level is None or level > 0.1 * vdd:
            raise BenchError(f"fast-settle has not ended at the power-up's end "
                             f"({net.split('.')[-1].upper()} = {level} V)")
    start = {}
    for name, value in zip(names, values):
        node = block_node(name)
        if node is None:
            continue
        if node.startswith("xdut.xcore.xbias.") and ("*" in drop or node[17:] in drop):
            continue
        start[node] = value
    if not start:
        raise BenchError(f"{raw_path}: no node of the IP")
    for alias, node in (aliases or {}).items():
        if node not in start:
            raise BenchError(f"{raw_path}: no node {node} for the bench's net {alias}")
        start[alias] = start[node]
    return [f".nodeset v({node})={value:.6g}" for node, value in start.items()]


def vdd_of(header):
    with open(header) as fh:
        for line in fh:
            hit = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE)
            if hit:
                return float(hit.group(1))
    raise BenchError(f"{header}: no .param vdd")


# ---- power-up -------------------------------------------------------------------------

def power_up(env, folder):
    """Run the power-up; once more with the smaller step if Newton collapses.

    PSP103 as compiled for ngspice has no voltage limiting, and on a long step through a
    regenerative edge (the Schmitt trigger's trip, a CMFB loop slewing) Newton can leave
    for tens of volts and the run stops with "timestep too small". The retry holds the
    step to RETRY_STEP throughout, which costs about three times the time points."""
    raw = os.path.join(folder, "powerup.raw")
    first = os.path.join(folder, "powerup.sp")
    compose(POWERUP, env, first)
    with open(first) as fh:
        deck = fh.read()
    if not TRAN_LINE.search(deck):
        raise BenchError(f"{POWERUP}: no 'tran ... {FIRST_STEP} uic' line")
    for k, step in enumerate((FIRST_STEP, RETRY_STEP)):
        name = "powerup.sp" if k == 0 else "powerup_retry.sp"
        with open(os.path.join(folder, name), "w") as fh:
            fh.write(TRAN_LINE.sub(lambda hit: hit.group(1) + step + " uic", deck))
        if os.path.exists(raw):
            os.remove(raw)
        log = os.path.join(folder, name.replace(".sp", ".log"))
        try:
            run_ngspice(folder, name, os.path.basename(log), "power-up")
            return raw
        except BenchError:
            if k == 1 or not log_says(log, "timestep too small"):
                raise
    raise BenchError("power-up: no run finished")


# ---- one run --------------------------------------------------------------------------

def run_unaided(env, folder, name):
    """A bench with no aid and no start values, from zero charge (startup, ramp); once more
    with the finer guide if Newton collapses."""
    deck = os.path.join(ROOT, "benches", f"{name}.sp")
    for k, guide in enumerate(STARTUP_GUIDES):
        compose(deck, env, os.path.join(folder, "run.sp"), [f".param guide={guide}"])
        try:
            run_ngspice(folder, "run.sp", "run.log", name)
        except BenchError:
            collapsed = log_says(os.path.join(folder, "run.log"), "timestep too small")
            if k + 1 == len(STARTUP_GUIDES) or not collapsed:
                raise
            os.replace(os.path.join(folder, "run.log"), os.path.join(folder, f"run_{guide}.log"))
            continue
        return post.figures(name, folder) + [("guide_us", float(guide.rstrip("u")))]
    raise BenchError(f"{name}: no run finished")


def run(name):
    if name not in post.BENCHES:
        raise BenchError(f"unknown bench {name!r} (known: {', '.join(post.BENCHES)})")
    env = environment()
    folder = env["SIGNOFF_DIR"]
    write_spiceinit(folder, env["OSDI"])
    if name in UNAIDED:
        return run_unaided(env, folder, name)

    raw = power_up(env, folder)
    vdd = vdd_of(env["SIGNOFF_HEADER"])
    compose(os.path.join(ROOT, "benches", f"{name}.sp"), env, os.path.join(folder, "run.sp"))
    k = run_from_start(folder, raw, vdd, "run.sp", name, ALIASES.get(name))
    return post.figures(name, folder) + [("start_set", float(k + 1))]


def run_from_start(folder, raw, vdd, deck, what, aliases=None, first=0):
    """Run a composed deck of the run folder on the power-up's start values, with the
    next start set whenever the operating point falls back to a transient one. Returns
    the index of the set that converged. The log is the deck's name with .log."""
    log = os.path.splitext(deck)[0] + ".log"
    for k in range(first, len(TRIGGER_DROPS)):
        drop = TRIGGER_DROPS[k]
        lines = start_values(raw, vdd, aliases, drop)
        with open(os.path.join(folder, "start.inc"), "w") as fh:
            fh.write("* start values from this run's own power-up (engafe/bench.py), set "
                     f"{k + 1} of {len(TRIGGER_DROPS)}, bias nodes dropped: "
                     f"{', '.join(drop).replace('*', 'all') or 'none'}\n")
            fh.write("\n".join(lines) + "\n")
        try:
            run_ngspice(folder, deck, log, what)
        except BenchError:
            if k + 1 == len(TRIGGER_DROPS) or \
                    not log_says(os.path.join(folder, log), "transient op started"):
                raise
            continue
        return k
    raise BenchError(f"{what}: no start set gave an operating point")


def log_says(log_path, text):
    """True when an ngspice log holds text (case ignored): "timestep too small" for a
    transient that collapsed, "transient op started" for an operating point that fell
    back to a transient one."""
    with open(log_path, errors="replace") as fh:
        return text in fh.read().lower()


# Every failure (an ngspice error, a power-up that stops early or leaves fast-settle on, an
# operating point that falls back to a transient one, a figure that cannot be made) ends
# the run with exit status 1 and no figure.
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m engafe.bench {{{','.join(post.BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except (BenchError, post.PostError) as exc:
        print(f"engafe.bench {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for key, value in figures:
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
